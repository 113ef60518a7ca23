navy_slice loop gain, medium range
* ----------------------------------------------------------------------------
* loop_mid.sp    loop phase margin by Tian's method, medium range
* ----------------------------------------------------------------------------

.param range=0 mid=1
.csparam supply_min=4.7e-6
.include benches/loop.cir
.end
