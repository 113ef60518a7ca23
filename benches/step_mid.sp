navy_slice output step, medium range
* ----------------------------------------------------------------------------
* step_mid.sp    settling of a 0.5 V output step, medium range
* ----------------------------------------------------------------------------

.param range=0 mid=1 t_step=2u
.csparam t_step=2u t_print=5n t_stop=40u t_max=10n
.include benches/step.cir
.end
