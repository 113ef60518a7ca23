navy_slice supply rejection, medium range
* ----------------------------------------------------------------------------
* char_psrr_mid.sp    supply rejection by frequency, medium range
* ----------------------------------------------------------------------------

.param range=0 mid=1
.csparam supply_min=4.7e-6
.include benches/char_psrr.cir
.end
