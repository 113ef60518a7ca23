navy_slice input-referred noise density, fast range
* ----------------------------------------------------------------------------
* char_noise_fast.sp    input-referred noise density at 1 kHz, fast range
* ----------------------------------------------------------------------------

.param range=1 mid=0
.csparam supply_min=8.9e-6
.include benches/char_noise.cir
.end
