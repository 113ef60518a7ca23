navy_slice supply rejection, slow range
* ----------------------------------------------------------------------------
* char_psrr_slow.sp    supply rejection by frequency, slow range
* ----------------------------------------------------------------------------

.param range=0 mid=0
.csparam supply_min=1.9e-6
.include benches/char_psrr.cir
.end
