navy_slice ADC burst with a range toggle
* ----------------------------------------------------------------------------
* burst_toggle.sp    500 samples slow at 80 us, 500 fast at 10 us
* ----------------------------------------------------------------------------

.include benches/burst.cir
.end
