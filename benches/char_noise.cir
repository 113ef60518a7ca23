* ----------------------------------------------------------------------------
* char_noise.cir    input-referred noise density
* ----------------------------------------------------------------------------

.include benches/dut.cir

Vdd      vdd      0  {vdd}
Vsensor  sensor   0  dc 0.6 ac 1
Vfast    fastsrc  0  {vdd*range}
Vmid     midsrc   0  {vdd*mid}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = -i(vdd)

* referred to the sensor source, so the 20 kOhm and the string are included
noise v(hold) vsensor dec 20 100 10k
setplot noise1
wrdata noise.dat inoise_spectrum

* no bias, no figure: the data file is removed
if op1.supply lt supply_min
  echo "error: supply current below $&supply_min A, bias not running"
  shell rm -f noise.dat
end
.endc
