navy_slice closed-loop gain, slow range
* ----------------------------------------------------------------------------
* gain_slow.sp    closed-loop DC gain, slow range
* ----------------------------------------------------------------------------

.param range=0 mid=0
.csparam supply_min=1.9e-6
.include benches/gain.cir
.end
