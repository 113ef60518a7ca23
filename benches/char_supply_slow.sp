navy_slice supply current, slow range
* ----------------------------------------------------------------------------
* char_supply_slow.sp    quiescent supply current, slow range
* ----------------------------------------------------------------------------

.param range=0 mid=0
.csparam supply_min=1.9e-6
.include benches/char_supply.cir
.end
