* ----------------------------------------------------------------------------
* step.cir    output step from 0.35 V to 0.85 V
* ----------------------------------------------------------------------------

.include benches/dut.cir

* The sensor steps with a 10 ns edge through its own 20 kOhm.
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  pwl(0 0.5375 {t_step} 0.5375 {t_step+10n} 0.6625)
Vfast    fastsrc  0  {vdd*range}
Vmid     midsrc   0  {vdd*mid}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hold) i(vdd) v(out)
tran $&t_print $&t_stop 0 $&t_max
wrdata step.dat v(hold) i(vdd) v(out)
.endc
