navy_slice closed-loop gain, fast range
* ----------------------------------------------------------------------------
* gain_fast.sp    closed-loop DC gain, fast range
* ----------------------------------------------------------------------------

.param range=1 mid=0
.csparam supply_min=8.9e-6
.include benches/gain.cir
.end
