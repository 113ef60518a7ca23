navy_slice input offset
* ----------------------------------------------------------------------------
* offset.sp    input offset in both CHOP states, slow and fast range
* ----------------------------------------------------------------------------

.include benches/dut.cir
.csparam vdd_supply={vdd}

Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.6
Vfast    fastsrc  0  0
Vmid     midsrc   0  0

.control
set num_threads=1

* OUT = REF + 4 (INP - REF + Vos), and no string current flows at INP = REF.
* The slow range runs on slice 0 alone, so its offset is the figure.
op
let supply_slow = -i(vdd)
let vos_low_mv  = (v(hold) - 0.6) / 4 * 1000
alter vchop dc=$&const.vdd_supply
op
let vos_high_mv = (v(hold) - 0.6) / 4 * 1000

* fast range, both states
alter vfast dc=$&const.vdd_supply
op
let supply_fast      = -i(vdd)
let vos_fast_high_mv = (v(hold) - 0.6) / 4 * 1000
alter vchop dc=0
op
let vos_fast_low_mv  = (v(hold) - 0.6) / 4 * 1000

* The IP delivers the worse state; the chip's pair average leaves the
* half sum.
let vos_mv = op2.vos_high_mv
if abs(op1.vos_low_mv) gt abs(op2.vos_high_mv)
  let vos_mv = op1.vos_low_mv
end
let vos_chop_mv = (op1.vos_low_mv + op2.vos_high_mv) / 2
let vos_fast_mv = op3.vos_fast_high_mv
if abs(vos_fast_low_mv) gt abs(op3.vos_fast_high_mv)
  let vos_fast_mv = vos_fast_low_mv
end
let vos_fast_chop_mv = (vos_fast_low_mv + op3.vos_fast_high_mv) / 2

if (op1.supply_slow ge 1.9e-6) and (op3.supply_fast ge 8.9e-6)
  echo "vos_mv = $&vos_mv"
  echo "vos_low_mv = $&op1.vos_low_mv"
  echo "vos_high_mv = $&op2.vos_high_mv"
  echo "vos_chop_mv = $&vos_chop_mv"
  echo "vos_fast_mv = $&vos_fast_mv"
  echo "vos_fast_low_mv = $&vos_fast_low_mv"
  echo "vos_fast_high_mv = $&op3.vos_fast_high_mv"
  echo "vos_fast_chop_mv = $&vos_fast_chop_mv"
else
  echo "error: supply current below its half budget, bias not running"
end
.endc
.end
