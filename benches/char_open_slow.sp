navy_slice open-loop gain, slow range
* ----------------------------------------------------------------------------
* char_open_slow.sp    open-loop gain at the terminals, slow range
* ----------------------------------------------------------------------------

.param range=0 mid=0
.csparam supply_min=1.9e-6
.include benches/char_open.cir
.end
