navy_slice quiescent power, medium range
* ----------------------------------------------------------------------------
* power_mid.sp    quiescent power with bias and string, medium range
* ----------------------------------------------------------------------------

.param range=0 mid=1
.csparam supply_min=4.7e-6 vdd_supply={vdd}
.include benches/power.cir
.end
