* ----------------------------------------------------------------------------
* model_offset.cir    input offset in both CHOP states, for the model fit
* ----------------------------------------------------------------------------

.include benches/dut.cir
.csparam vdd_supply={vdd}

Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.6
Vfast    fastsrc  0  0
Vmid     midsrc   0  0

* OUT = REF + 4 (INP - REF + Vos) at INP = REF, so Vos = (HOLD - REF) / 4.
* Each range is taken with CHOP low, then high. The supply current shows
* that the bias started, because a failed operating point is not reported,
* so every range is held to the slow range's half budget; the power rows
* judge each range's own current.
.control
set num_threads=1

* slow range
op
let vos = (v(hold) - 0.6) / 4 * 1000
let supply = -i(vdd)
echo "offset_slow_low_mv = $&vos"
if supply lt 1.9e-6
  echo "error: slow range, CHOP low: supply current below the slow range's half budget, bias not running"
end
alter vchop dc=$&const.vdd_supply
op
let vos = (v(hold) - 0.6) / 4 * 1000
let supply = -i(vdd)
echo "offset_slow_high_mv = $&vos"
if supply lt 1.9e-6
  echo "error: slow range, CHOP high: supply current below the slow range's half budget, bias not running"
end

* medium range
alter vmid dc=$&const.vdd_supply
alter vchop dc=0
op
let vos = (v(hold) - 0.6) / 4 * 1000
let supply = -i(vdd)
echo "offset_mid_low_mv = $&vos"
if supply lt 1.9e-6
  echo "error: medium range, CHOP low: supply current below the slow range's half budget, bias not running"
end
alter vchop dc=$&const.vdd_supply
op
let vos = (v(hold) - 0.6) / 4 * 1000
let supply = -i(vdd)
echo "offset_mid_high_mv = $&vos"
if supply lt 1.9e-6
  echo "error: medium range, CHOP high: supply current below the slow range's half budget, bias not running"
end

* fast range
alter vmid dc=0
alter vfast dc=$&const.vdd_supply
alter vchop dc=0
op
let vos = (v(hold) - 0.6) / 4 * 1000
let supply = -i(vdd)
echo "offset_fast_low_mv = $&vos"
if supply lt 1.9e-6
  echo "error: fast range, CHOP low: supply current below the slow range's half budget, bias not running"
end
alter vchop dc=$&const.vdd_supply
op
let vos = (v(hold) - 0.6) / 4 * 1000
let supply = -i(vdd)
echo "offset_fast_high_mv = $&vos"
if supply lt 1.9e-6
  echo "error: fast range, CHOP high: supply current below the slow range's half budget, bias not running"
end
.endc
