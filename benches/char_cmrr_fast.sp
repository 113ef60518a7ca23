navy_slice common-mode rejection, fast range
* ----------------------------------------------------------------------------
* char_cmrr_fast.sp    common-mode rejection at 100 Hz, fast range
* ----------------------------------------------------------------------------

.param range=1 mid=0
.csparam supply_min=8.9e-6
.include benches/char_cmrr.cir
.end
