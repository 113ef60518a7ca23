navy_slice CHOP flips, slow range
* ----------------------------------------------------------------------------
* chop_slow.sp    settling after CHOP flips, slow range
* ----------------------------------------------------------------------------

.param range=0 t_rise=10u t_fall=60u
.csparam t_print=10n t_stop=110u t_max=25n
.include benches/chop.cir
.end
