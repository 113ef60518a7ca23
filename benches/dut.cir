* ----------------------------------------------------------------------------
* dut.cir    navy_slice in its fixture, sampler held in track
* ----------------------------------------------------------------------------

.include cells/ota_core.spice
.include cells/navy_amp.spice
.include cells/navy_slice.spice
.include benches/adc_sampler.spice
.include benches/fixture.spice

* reference, CHOP and sampler gates
* The sampler is held in track by static levels, so operating points, AC,
* noise and settling see the whole 2 pF and no clock edge.
Vref    refsrc   0  0.6
Vclk    clksrc   0  {vdd}
Vclkb   clkbsrc  0  0
Vchop   chopsrc  0  0

Xdut    vdd 0 inp ref out fast mid chop navy_slice
Xfix    vdd 0 sensor inp refsrc ref fastsrc fast midsrc mid chopsrc chop clksrc clkbsrc out hold fixture
