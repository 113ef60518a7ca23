navy_slice output swing, fast range
* ----------------------------------------------------------------------------
* char_swing_fast.sp    output range of the incremental gain, fast range
* ----------------------------------------------------------------------------

.param range=1 mid=0
.csparam supply_min=8.9e-6
.include benches/char_swing.cir
.end
