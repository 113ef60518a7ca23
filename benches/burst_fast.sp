navy_slice ADC burst, fast range
* ----------------------------------------------------------------------------
* burst_fast.sp    1000 samples at 10 us, fast range
* ----------------------------------------------------------------------------

.include benches/burst.cir
.end
