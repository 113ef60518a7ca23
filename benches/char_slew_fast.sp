navy_slice slew rate, fast range
* ----------------------------------------------------------------------------
* char_slew_fast.sp    rising and falling slew rate of OUT, fast range
* ----------------------------------------------------------------------------

.param range=1 mid=0 t_rise=2u t_fall=8u
.csparam t_print=2n t_stop=14u t_max=2n
.include benches/char_slew.cir
.end
