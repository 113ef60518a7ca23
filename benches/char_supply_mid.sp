navy_slice supply current, medium range
* ----------------------------------------------------------------------------
* char_supply_mid.sp    quiescent supply current, medium range
* ----------------------------------------------------------------------------

.param range=0 mid=1
.csparam supply_min=4.7e-6
.include benches/char_supply.cir
.end
