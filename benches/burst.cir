* ----------------------------------------------------------------------------
* burst.cir    navy_slice sampled by the clocked ADC sampler
* ----------------------------------------------------------------------------

.include cells/ota_core.spice
.include cells/navy_amp.spice
.include cells/navy_slice.spice
.include benches/adc_sampler.spice
.include benches/fixture.spice

* The sensor level (sensor_level), its noise source Vnoise in series up to
* SENSOR, FAST, CHOP and both sampler clocks are PWL sources that the burst
* scripts write into the run folder and include beside this deck, because
* their levels and noise come from a seeded generator.
Vdd      vdd      0  {vdd}
Vref     refsrc   0  0.6
Vmid     midsrc   0  0

Xdut     vdd 0 inp ref out fast mid chop navy_slice
Xfix     vdd 0 sensor inp refsrc ref fastsrc fast midsrc mid chopsrc chop clksrc clkbsrc out hold fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* noise transfer to HOLD at the first level, sampler in track
ac dec 20 1 1g
wrdata transfer.dat v(hold)
noise v(hold) vnoise dec 20 1 1g
setplot noise1
wrdata noise.dat onoise_spectrum

* burst
* The PWL corners of the noise and the clock edges are breakpoints, so
* t_max only needs to match the coarsest noise step.
save v(hold) i(vdd)
tran $&t_grid $&t_stop 0 $&t_max
meas tran supply_end avg i(vdd) from=$&t_check to=$&t_stop

* held values on the t_grid raster, on which every hold ends
linearize v(hold)
wrdata burst.dat v(hold)
.endc
