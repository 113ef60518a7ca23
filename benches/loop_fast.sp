navy_slice loop gain, fast range
* ----------------------------------------------------------------------------
* loop_fast.sp    loop phase margin by Tian's method, fast range
* ----------------------------------------------------------------------------

.param range=1 mid=0
.csparam supply_min=8.9e-6
.include benches/loop.cir
.end
