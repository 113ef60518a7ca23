navy_slice input offset
* ----------------------------------------------------------------------------
* offset.sp    input offset before trim, from the output at INP = REF
* ----------------------------------------------------------------------------

.include benches/dut.cir
.csparam vdd_supply={vdd}

* The slow range runs on slice 0 alone, so its offset is the larger one and
* is the figure. The fast range follows as a second operating point.
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.6
Vfast    fastsrc  0  0
Vmid     midsrc   0  0

.control
set num_threads=1

* OUT = REF + 4 (INP - REF + Vos), and no string current flows at INP = REF
op
let supply_slow = -i(vdd)
let vos_mv      = (v(hold) - 0.6) / 4 * 1000
alter vfast dc=$&const.vdd_supply
op
let supply_fast = -i(vdd)
let vos_fast_mv = (v(hold) - 0.6) / 4 * 1000

if (op1.supply_slow ge 1.9e-6) and (supply_fast ge 8.9e-6)
  echo "vos_mv = $&op1.vos_mv"
  echo "vos_fast_mv = $&vos_fast_mv"
else
  echo "error: supply current below its half budget, bias not running"
end
.endc
.end
