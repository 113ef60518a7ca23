navy_slice main function
* ----------------------------------------------------------------------------
* function.sp    sampled gain from power-up through all three ranges
* ----------------------------------------------------------------------------

.include cells/ota_core.spice
.include cells/navy_amp.spice
.include cells/navy_slice.spice
.include benches/adc_sampler.spice
.include benches/fixture.spice

* timeline
*   0 to 1 ms        VDD ramps up, slow range
*   1.0 to 1.3 ms    slow range, input 0.5375, 0.6, 0.6625 V, 100 us each
*   1.3 ms           MID rises
*   1.3 to 1.5 ms    medium range, input 0.5375 (100 us), 0.6, 0.6625 V (50 us)
*   1.5 ms           FAST rises, MID stays high
*   1.5 to 1.7 ms    fast range, input 0.5375 (100 us), 0.6, 0.6625 V (50 us)
* The sampler holds for 2 us in every 10 us from 1.008 ms on, and each
* level is read in the middle of the last hold of its window. Levels move
* 0.5 us after a hold ends, so no input edge meets a clock edge.
Vdd      vdd      0  pwl(0 0 1m {vdd})
Vref     refsrc   0  0.6
Vfast    fastsrc  0  pwl(0 0 1.5005m 0 1.50051m {vdd})
Vmid     midsrc   0  pwl(0 0 1.3005m 0 1.30051m {vdd})
Vsensor  sensor   0  pwl(0 0.5375
+                        1.1005m 0.5375 1.10051m 0.6    1.2005m 0.6    1.20051m 0.6625
+                        1.3005m 0.6625 1.30051m 0.5375 1.4005m 0.5375 1.40051m 0.6
+                        1.4505m 0.6    1.45051m 0.6625 1.5005m 0.6625 1.50051m 0.5375
+                        1.6005m 0.5375 1.60051m 0.6    1.6505m 0.6    1.65051m 0.6625)
Vclk     clksrc   0  pulse({vdd} 0 1.008m 5n 5n 2u 10u)
Vclkb    clkbsrc  0  pulse(0 {vdd} 1.008m 5n 5n 2u 10u)
Vchop    chopsrc  0  0

Xdut     vdd 0 inp ref out fast mid chop navy_slice
Xfix     vdd 0 sensor inp refsrc ref fastsrc fast midsrc mid chopsrc chop clksrc clkbsrc out hold fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hold) i(vdd)
tran 50n 1.7m 0 200n

* held samples
meas tran slow_low    find v(hold) at=1.099m
meas tran slow_centre find v(hold) at=1.199m
meas tran slow_high   find v(hold) at=1.299m
meas tran mid_low     find v(hold) at=1.399m
meas tran mid_centre  find v(hold) at=1.449m
meas tran mid_high    find v(hold) at=1.499m
meas tran fast_low    find v(hold) at=1.599m
meas tran fast_centre find v(hold) at=1.649m
meas tran fast_high   find v(hold) at=1.699m
meas tran supply_end avg i(vdd) from=1.65m to=1.7m

setplot new
let index     = vector(3)
let vin_slow  = vector(3)
let vin_slow[0] = 0.5375
let vin_slow[1] = 0.6
let vin_slow[2] = 0.6625
let vin_mid   = vin_slow
let vin_fast  = vin_slow
let vout_slow = vector(3)
let vout_slow[0] = tran1.slow_low
let vout_slow[1] = tran1.slow_centre
let vout_slow[2] = tran1.slow_high
let vout_mid  = vector(3)
let vout_mid[0] = tran1.mid_low
let vout_mid[1] = tran1.mid_centre
let vout_mid[2] = tran1.mid_high
let vout_fast = vector(3)
let vout_fast[0] = tran1.fast_low
let vout_fast[1] = tran1.fast_centre
let vout_fast[2] = tran1.fast_high
setscale index

* A dead or unstarted amplifier writes no samples, so the fit fails.
if -tran1.supply_end ge 8.9e-6
  wrdata samples.dat vin_slow vout_slow vin_mid vout_mid vin_fast vout_fast
else
  echo "error: supply current below 8.9 uA at the end of the record"
end
.endc
.end
