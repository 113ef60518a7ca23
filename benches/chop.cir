* ----------------------------------------------------------------------------
* chop.cir    OUT after CHOP rises and falls, OUT at 0.85 V
* ----------------------------------------------------------------------------

.include cells/ota_core.spice
.include cells/navy_amp.spice
.include cells/navy_slice.spice
.include benches/adc_sampler.spice
.include benches/fixture.spice

* CHOP rises at t_rise and falls at t_fall with 10 ns edges. OUT moves by
* eight times the die's chopped offset, so a nominal die shows no step and
* the rows run on mismatch samples too.
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.6625
Vref     refsrc   0  0.6
Vfast    fastsrc  0  {vdd*range}
Vmid     midsrc   0  0
Vchop    chopsrc  0  pwl(0 0 {t_rise} 0 {t_rise+10n} {vdd} {t_fall} {vdd} {t_fall+10n} 0)
Vclk     clksrc   0  {vdd}
Vclkb    clkbsrc  0  0

Xdut     vdd 0 inp ref out fast mid chop navy_slice
Xfix     vdd 0 sensor inp refsrc ref fastsrc fast midsrc mid chopsrc chop clksrc clkbsrc out hold fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hold) i(vdd)
tran $&t_print $&t_stop 0 $&t_max
wrdata chop.dat v(hold) i(vdd)
.endc
