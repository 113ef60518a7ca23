navy_slice input-referred noise density, slow range
* ----------------------------------------------------------------------------
* char_noise_slow.sp    input-referred noise density at 1 kHz, slow range
* ----------------------------------------------------------------------------

.param range=0 mid=0
.csparam supply_min=1.9e-6
.include benches/char_noise.cir
.end
