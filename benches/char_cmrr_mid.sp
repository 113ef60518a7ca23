navy_slice common-mode rejection, medium range
* ----------------------------------------------------------------------------
* char_cmrr_mid.sp    common-mode rejection at 100 Hz, medium range
* ----------------------------------------------------------------------------

.param range=0 mid=1
.csparam supply_min=4.7e-6
.include benches/char_cmrr.cir
.end
