* ----------------------------------------------------------------------------
* ramp.cir    output recovery after a 10 us supply ramp
* ----------------------------------------------------------------------------

.include benches/dut.cir

* The range pin comes from logic on the same supply, so it ramps with VDD.
Vdd      vdd      0  pwl(0 0 10u {vdd})
Vsensor  sensor   0  0.6625
Vfast    fastsrc  0  pwl(0 0 10u {vdd*range})
Vmid     midsrc   0  pwl(0 0 10u {vdd*mid})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hold) i(vdd)
tran 20n 200u 0 100n
wrdata ramp.dat v(hold) i(vdd)
.endc
