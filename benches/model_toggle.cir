* ----------------------------------------------------------------------------
* model_toggle.cir    supply current through a range toggle, for the model fit
* ----------------------------------------------------------------------------

.include benches/dut.cir

* FAST rises at t_up and falls at t_down, 10 ns edges; OUT sits at 0.85 V.
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.6625
Vfast    fastsrc  0  pwl(0 0 {t_up} 0 {t_up+10n} {vdd} {t_down} {vdd} {t_down+10n} 0)
Vmid     midsrc   0  0

.control
set wr_singlescale
set wr_vecnames
save v(hold) i(vdd)
tran 20n $&t_stop 0 100n
wrdata toggle.dat v(hold) i(vdd)
.endc
