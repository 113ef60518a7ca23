* ----------------------------------------------------------------------------
* model_toggle.cir    supply current through range changes, for the model fit
* ----------------------------------------------------------------------------

.include benches/dut.cir

* MID rises at t_mid (slow to medium), FAST at t_up (medium to fast), and
* both fall at t_down (fast to slow), 10 ns edges; OUT sits at 0.85 V.
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.6625
Vfast    fastsrc  0  pwl(0 0 {t_up} 0 {t_up+10n} {vdd} {t_down} {vdd} {t_down+10n} 0)
Vmid     midsrc   0  pwl(0 0 {t_mid} 0 {t_mid+10n} {vdd} {t_down} {vdd} {t_down+10n} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hold) v(out) i(vdd)
tran 20n $&t_stop 0 100n
wrdata toggle.dat v(hold) v(out) i(vdd)
.endc
