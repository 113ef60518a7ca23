navy_slice driver level in each range
* ----------------------------------------------------------------------------
* drive_level.sp    OUT1 in the slow, medium and fast ranges
* ----------------------------------------------------------------------------

.include benches/dut.cir

* slow until 40 us, medium until 70 us, fast until 100 us
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.6625
Vfast    fastsrc  0  pwl(0 0 70u 0 70.01u {vdd})
Vmid     midsrc   0  pwl(0 0 40u 0 40.01u {vdd})

.control
set num_threads=1
save v(xdut.xamp.xcore.out1) i(vdd)
tran 50n 100u 0 200n

* A failed meas keeps the value it had, so each starts at zero.
let out1_slow = 0
let out1_mid  = 0
let out1_fast = 0
let i_slow    = 0
let i_mid     = 0
let i_fast    = 0
meas tran out1_slow avg v(xdut.xamp.xcore.out1) from=35u to=40u
meas tran out1_mid  avg v(xdut.xamp.xcore.out1) from=65u to=70u
meas tran out1_fast avg v(xdut.xamp.xcore.out1) from=95u to=100u
meas tran i_slow    avg i(vdd)                  from=35u to=40u
meas tran i_mid     avg i(vdd)                  from=65u to=70u
meas tran i_fast    avg i(vdd)                  from=95u to=100u

* each range must draw half its budget, so a dead bias prints nothing
if (-i_slow ge 1.9e-6) and (-i_mid ge 4.7e-6) and (-i_fast ge 8.9e-6)
  let top    = max(max(out1_slow, out1_mid), out1_fast)
  let bottom = min(min(out1_slow, out1_mid), out1_fast)
  let out1_slow_mv   = out1_slow * 1e3
  let out1_mid_mv    = out1_mid * 1e3
  let out1_fast_mv   = out1_fast * 1e3
  let out1_spread_mv = (top - bottom) * 1e3
  echo "out1_slow_mv = $&out1_slow_mv"
  echo "out1_mid_mv = $&out1_mid_mv"
  echo "out1_fast_mv = $&out1_fast_mv"
  echo "out1_spread_mv = $&out1_spread_mv"
else
  echo "error: supply current below half a range's budget, bias not running"
end
.endc
.end
