* ----------------------------------------------------------------------------
* char_swing.cir    closed-loop transfer across and beyond the output range
* ----------------------------------------------------------------------------

.include benches/dut.cir

* INP ramps from 0.62 V down to 0.44 V and then up to 1 V, asking for OUT
* from -0.04 V to 2.2 V, so both ends of the swing are crossed from inside.
* A DC sweep needs gmin stepping at every point here and costs about 0.4 s
* a point, so a slow ramp stands in for it. At 0.19 V/ms the lag of OUT is
* well under 1 mV in the slow range.
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  pwl(0 0.62 10u 0.62 1m 0.44 4m 1.0)
Vfast    fastsrc  0  {vdd*range}
Vmid     midsrc   0  {vdd*mid}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inp) i(vdd)
op
let supply = -i(vdd)
tran 1u 4m 0 2u
wrdata swing.dat v(out) v(inp)

* the bias must run at the start, where OUT sits near REF
if op1.supply lt supply_min
  echo "error: supply current below $&supply_min A, bias not running"
  shell rm -f swing.dat
end
.endc
