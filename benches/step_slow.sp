navy_slice output step, slow range
* ----------------------------------------------------------------------------
* step_slow.sp    settling of a 0.5 V output step, slow range
* ----------------------------------------------------------------------------

.param range=0 mid=0 t_step=5u
.csparam t_step=5u t_print=10n t_stop=100u t_max=25n
.include benches/step.cir
.end
