navy_slice range changes through slow, medium and fast
* ----------------------------------------------------------------------------
* toggle_ranges.sp    recovery after each change between the three ranges
* ----------------------------------------------------------------------------

.include benches/dut.cir

* range sequence, 10 ns pin edges
*   time (us)    FAST  MID   range
*     0            0     0   slow
*    20            0     1   medium
*    60, 60.1      1     0   fast
*   100            0     0   slow
*   140            1     0   fast
*   180, 180.1     0     1   medium
*   220            0     0   slow
*   260                      end
* Where both pins change, the pin that turns slices off moves 100 ns ahead
* of the other, so the amplifier passes briefly through the slow range. Its
* settling time counts from the second edge.
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.6625
Vfast    fastsrc  0  pwl(0 0 60.1u 0 60.11u {vdd} 100u {vdd} 100.01u 0
+                        140u 0 140.01u {vdd} 180u {vdd} 180.01u 0)
Vmid     midsrc   0  pwl(0 0 20u 0 20.01u {vdd} 60u {vdd} 60.01u 0
+                        180.1u 0 180.11u {vdd} 220u {vdd} 220.01u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hold) i(vdd) v(out)
tran 20n 260u 0 100n
wrdata toggle_ranges.dat v(hold) i(vdd) v(out)
.endc
.end
