navy_slice output swing, slow range
* ----------------------------------------------------------------------------
* char_swing_slow.sp    output range of the incremental gain, slow range
* ----------------------------------------------------------------------------

.param range=0 mid=0
.csparam supply_min=1.9e-6
.include benches/char_swing.cir
.end
