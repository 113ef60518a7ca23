navy_slice supply rejection, fast range
* ----------------------------------------------------------------------------
* char_psrr_fast.sp    supply rejection by frequency, fast range
* ----------------------------------------------------------------------------

.param range=1 mid=0
.csparam supply_min=8.9e-6
.include benches/char_psrr.cir
.end
