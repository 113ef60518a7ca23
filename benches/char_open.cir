* ----------------------------------------------------------------------------
* char_open.cir    open-loop gain with the feedback closed at DC only
* ----------------------------------------------------------------------------

.include cells/ota_core.spice
.include cells/navy_amp.spice
.include benches/adc_sampler.spice
.include benches/fixture.spice

* navy_slice as in its own netlist, except that INN is fed from FB through
* a low-pass filter
Xamp     vdd 0 inp inn out fast mid chop navy_amp
Xfb      out fb ref 0 fb_string
Cw_fb    fb   0 5f
Cw_out   out  0 20f

* DC feedback
* 1 GOhm and 1 F put the filter's corner near 0.16 nHz, so from 10 mHz up
* the loop is open and INN is grounded for AC, while the operating point is
* the closed-loop one and OUT still drives the string and the sampler.
Rdc      fb       inn  1g
Cac      inn      0    1

* sources, sampler held in track
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  dc 0.6 ac 1
Vref     refsrc   0  0.6
Vfast    fastsrc  0  {vdd*range}
Vmid     midsrc   0  {vdd*mid}
Vclk     clksrc   0  {vdd}
Vclkb    clkbsrc  0  0
Vchop    chopsrc  0  0
Xfix     vdd 0 sensor inp refsrc ref fastsrc fast midsrc mid chopsrc chop clksrc clkbsrc out hold fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = -i(vdd)
ac dec 10 10m 100meg
wrdata open.dat v(out) v(inp)

* no bias, no gain: the data file is removed
if op1.supply lt supply_min
  echo "error: supply current below $&supply_min A, bias not running"
  shell rm -f open.dat
end
.endc
