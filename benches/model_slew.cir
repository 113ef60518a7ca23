* ----------------------------------------------------------------------------
* model_slew.cir    full-range step up and back down, for the model fit
* ----------------------------------------------------------------------------

.include benches/dut.cir

* The sensor steps up at t_up and back down at t_down, 10 ns edges.
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  pwl(0 0.5375 {t_up} 0.5375 {t_up+10n} 0.6625 {t_down} 0.6625 {t_down+10n} 0.5375)
Vfast    fastsrc  0  {vdd*range}
Vmid     midsrc   0  {vdd*mid}

.control
set wr_singlescale
set wr_vecnames
save v(hold) i(vdd)
tran $&t_print $&t_stop 0 $&t_max
wrdata slew.dat v(hold) i(vdd)
.endc
