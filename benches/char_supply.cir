* ----------------------------------------------------------------------------
* char_supply.cir    supply current from an idle transient
* ----------------------------------------------------------------------------

.include benches/dut.cir

Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.6
Vfast    fastsrc  0  {vdd*range}
Vmid     midsrc   0  {vdd*mid}

.control
set num_threads=1
save i(vdd) v(hold)

* Taken from a transient, because an operating point that fails quietly
* turns into a transient one and can leave the reference off.
let iavg = 0
tran 50n 60u 0 200n
meas tran iavg avg i(vdd) from=20u to=60u
let supply    = -iavg
let supply_ua = supply * 1e6
if supply ge supply_min
  echo "supply_ua = $&supply_ua"
else
  echo "error: supply current below $&supply_min A, bias not running"
end
.endc
