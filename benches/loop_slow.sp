navy_slice loop gain, slow range
* ----------------------------------------------------------------------------
* loop_slow.sp    loop phase margin by Tian's method, slow range
* ----------------------------------------------------------------------------

.param range=0 mid=0
.csparam supply_min=1.9e-6
.include benches/loop.cir
.end
