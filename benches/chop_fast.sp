navy_slice CHOP flips, fast range
* ----------------------------------------------------------------------------
* chop_fast.sp    settling after CHOP flips, fast range
* ----------------------------------------------------------------------------

.param range=1 t_rise=5u t_fall=15u
.csparam t_print=2n t_stop=25u t_max=5n
.include benches/chop.cir
.end
