navy_slice open-loop gain, fast range
* ----------------------------------------------------------------------------
* char_open_fast.sp    open-loop gain at the terminals, fast range
* ----------------------------------------------------------------------------

.param range=1 mid=0
.csparam supply_min=8.9e-6
.include benches/char_open.cir
.end
