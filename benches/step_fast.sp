navy_slice output step, fast range
* ----------------------------------------------------------------------------
* step_fast.sp    settling of a 0.5 V output step, fast range
* ----------------------------------------------------------------------------

.param range=1 mid=0 t_step=2u
.csparam t_step=2u t_print=2n t_stop=20u t_max=5n
.include benches/step.cir
.end
