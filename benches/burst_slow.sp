navy_slice ADC burst, slow range
* ----------------------------------------------------------------------------
* burst_slow.sp    1000 samples at 80 us, slow range
* ----------------------------------------------------------------------------

.include benches/burst.cir
.end
