* ----------------------------------------------------------------------------
* gain.cir    closed-loop DC gain from two input levels
* ----------------------------------------------------------------------------

.include benches/dut.cir

Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.5375
Vfast    fastsrc  0  {vdd*range}
Vmid     midsrc   0  {vdd*mid}

.control
set num_threads=1

* both ends of the input range
dc vsensor 0.5375 0.6625 0.125
let gain     = (v(hold)[1] - v(hold)[0]) / 0.125
let supply   = -i(vdd)
* the tail unit itself, without its drain switch (labelled in the layout)
let tail_vsd = v(vdd)[1] - v(xdut.xamp.xcore.tail_unit)[1]

* A reference that never started still gives OUT = REF, so no figure is
* printed unless both points draw at least half the planned current.
if (supply[0] ge supply_min) and (supply[1] ge supply_min)
  echo "gain = $&gain"
  echo "tail_vsd = $&tail_vsd"
else
  echo "error: supply current below $&supply_min A, bias not running"
end
.endc
