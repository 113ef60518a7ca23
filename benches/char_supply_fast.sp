navy_slice supply current, fast range
* ----------------------------------------------------------------------------
* char_supply_fast.sp    quiescent supply current, fast range
* ----------------------------------------------------------------------------

.param range=1 mid=0
.csparam supply_min=8.9e-6
.include benches/char_supply.cir
.end
