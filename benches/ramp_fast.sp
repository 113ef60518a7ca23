navy_slice supply ramp, fast range
* ----------------------------------------------------------------------------
* ramp_fast.sp    recovery after a 10 us supply ramp, fast range
* ----------------------------------------------------------------------------

.param range=1 mid=0
.include benches/ramp.cir
.end
