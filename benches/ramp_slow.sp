navy_slice supply ramp, slow range
* ----------------------------------------------------------------------------
* ramp_slow.sp    recovery after a 10 us supply ramp, slow range
* ----------------------------------------------------------------------------

.param range=0 mid=0
.include benches/ramp.cir
.end
