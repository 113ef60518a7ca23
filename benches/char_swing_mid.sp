navy_slice output swing, medium range
* ----------------------------------------------------------------------------
* char_swing_mid.sp    output range of the incremental gain, medium range
* ----------------------------------------------------------------------------

.param range=0 mid=1
.csparam supply_min=4.7e-6
.include benches/char_swing.cir
.end
