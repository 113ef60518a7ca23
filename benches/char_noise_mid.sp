navy_slice input-referred noise density, medium range
* ----------------------------------------------------------------------------
* char_noise_mid.sp    input-referred noise density at 1 kHz, medium range
* ----------------------------------------------------------------------------

.param range=0 mid=1
.csparam supply_min=4.7e-6
.include benches/char_noise.cir
.end
