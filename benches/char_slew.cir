* ----------------------------------------------------------------------------
* char_slew.cir    full-range output step up and back down
* ----------------------------------------------------------------------------

.include benches/dut.cir

* The sensor steps up and back with 10 ns edges through its own 20 kOhm, so
* OUT goes from 0.35 V to 0.85 V and back.
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  pwl(0 0.5375 {t_rise} 0.5375 {t_rise+10n} 0.6625 {t_fall} 0.6625 {t_fall+10n} 0.5375)
Vfast    fastsrc  0  {vdd*range}
Vmid     midsrc   0  {vdd*mid}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran $&t_print $&t_stop 0 $&t_max
wrdata slew.dat v(out)
.endc
