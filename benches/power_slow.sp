navy_slice quiescent power, slow range
* ----------------------------------------------------------------------------
* power_slow.sp    quiescent power with bias and string, slow range
* ----------------------------------------------------------------------------

.param range=0 mid=0
.csparam supply_min=1.9e-6 vdd_supply={vdd}
.include benches/power.cir
.end
