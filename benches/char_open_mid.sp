navy_slice open-loop gain, medium range
* ----------------------------------------------------------------------------
* char_open_mid.sp    open-loop gain at the terminals, medium range
* ----------------------------------------------------------------------------

.param range=0 mid=1
.csparam supply_min=4.7e-6
.include benches/char_open.cir
.end
