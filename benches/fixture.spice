* ----------------------------------------------------------------------------
* fixture.spice    sensor, reference and ADC sampler around the amplifier
* ----------------------------------------------------------------------------

.subckt fixture VDD VSS SENSOR INP REFSRC REF FASTSRC FAST MIDSRC MID CHOPSRC CHOP CLKSRC CLKBSRC OUT HOLD

* sensor and reference
Rsensor  SENSOR  INP   20k
Rref     REFSRC  REF   1k

* range pins, CHOP and sampler gates, each through its driver's resistance
Rfast    FASTSRC FAST  1k
Rmid     MIDSRC  MID   1k
Rchop    CHOPSRC CHOP  1k
Rclk     CLKSRC  CLK   1k
Rclkb    CLKBSRC CLKB  1k

* ADC input
Xsampler OUT HOLD CLK CLKB VDD VSS adc_sampler

.ends fixture
