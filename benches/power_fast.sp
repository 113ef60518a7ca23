navy_slice quiescent power, fast range
* ----------------------------------------------------------------------------
* power_fast.sp    quiescent power with bias and string, fast range
* ----------------------------------------------------------------------------

.param range=1 mid=0
.csparam supply_min=8.9e-6 vdd_supply={vdd}
.include benches/power.cir
.end
