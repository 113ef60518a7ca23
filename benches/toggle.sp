navy_slice range toggle
* ----------------------------------------------------------------------------
* toggle.sp    recovery after FAST rises and after it falls
* ----------------------------------------------------------------------------

.include benches/dut.cir

* FAST rises at 10 us and falls at 160 us, 10 ns edges
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.6625
Vfast    fastsrc  0  pwl(0 0 10u 0 10.01u {vdd} 160u {vdd} 160.01u 0)
Vmid     midsrc   0  0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hold) i(vdd) v(out)
tran 20n 310u 0 100n
wrdata toggle.dat v(hold) i(vdd) v(out)
.endc
.end
