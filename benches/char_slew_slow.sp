navy_slice slew rate, slow range
* ----------------------------------------------------------------------------
* char_slew_slow.sp    rising and falling slew rate of OUT, slow range
* ----------------------------------------------------------------------------

.param range=0 mid=0 t_rise=5u t_fall=45u
.csparam t_print=10n t_stop=85u t_max=10n
.include benches/char_slew.cir
.end
