navy_slice slew rate, medium range
* ----------------------------------------------------------------------------
* char_slew_mid.sp    rising and falling slew rate of OUT, medium range
* ----------------------------------------------------------------------------

.param range=0 mid=1 t_rise=2u t_fall=12u
.csparam t_print=5n t_stop=22u t_max=5n
.include benches/char_slew.cir
.end
