navy_slice input-referred noise, slow range
* ----------------------------------------------------------------------------
* noise_slow.sp    input-referred noise 10 Hz to 10 kHz, slow range
* ----------------------------------------------------------------------------

.include benches/dut.cir

Vdd      vdd      0  {vdd}
Vsensor  sensor   0  dc 0.6 ac 1
Vfast    fastsrc  0  0
Vmid     midsrc   0  0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias check at the operating point that .noise linearises
op
let supply = -i(vdd)

* referred to the sensor source, so the 20 kOhm and the string are included
noise v(hold) vsensor dec 50 10 10k
setplot noise1
wrdata noise.dat inoise_spectrum
setplot noise2
let vn_ngspice_uvrms = inoise_total * 1e6

if op1.supply ge 1.9e-6
  echo "vn_ngspice_uvrms = $&vn_ngspice_uvrms"
else
  echo "error: supply current below 1.9 uA, bias not running"
end
.endc
.end
