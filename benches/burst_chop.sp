navy_slice ADC burst, slow range, CHOP flipped between conversions
* ----------------------------------------------------------------------------
* burst_chop.sp    1000 samples at 80 us, slow range, chopped
* ----------------------------------------------------------------------------

.include benches/burst.cir
.end
