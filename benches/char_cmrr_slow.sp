navy_slice common-mode rejection, slow range
* ----------------------------------------------------------------------------
* char_cmrr_slow.sp    common-mode rejection at 100 Hz, slow range
* ----------------------------------------------------------------------------

.param range=0 mid=0
.csparam supply_min=1.9e-6
.include benches/char_cmrr.cir
.end
