* ----------------------------------------------------------------------------
* loop.cir    loop gain by Tian's method, probe at OUT
* ----------------------------------------------------------------------------

.include cells/ota_core.spice
.include cells/navy_amp.spice
.include benches/adc_sampler.spice
.include benches/fixture.spice

* navy_slice as in its own netlist, with the probe between the amplifier
* output (drive) and everything it drives (out)
Xamp     vdd 0 inp fb drive fast mid chop navy_amp
Xfb      out fb ref 0 fb_string
Cw_fb    fb   0 5f
Cw_out   out  0 20f

* probe
* The probe's positive side is the amplifier output. Run 1 drives 1 V in
* the probe, run 2 injects 1 A into the network side.
Vprobe   drive    out  dc 0 ac 1
Iprobe   0        out  dc 0 ac 0

* sources, sampler held in track
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.6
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
let sampler_track = (v(xfix.clk) gt 0.5 * v(vdd)) and (v(xfix.clkb) lt 0.5 * v(vdd))
echo "sampler_track = $&sampler_track"

* voltage run, then current run
ac dec 20 1 100meg
wrdata loop_voltage.dat v(drive) v(out) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
wrdata loop_current.dat v(drive) v(out) i(vprobe)

* Tian's figures come from the post script. A reference that never started
* leaves no loop to measure, so the data files are removed then.
if op1.supply lt supply_min
  echo "error: supply current below $&supply_min A, bias not running"
  shell rm -f loop_voltage.dat loop_current.dat
end
.endc
