* ----------------------------------------------------------------------------
* model_open_loop.cir    open-loop gain, output impedance, noise and C_in
* ----------------------------------------------------------------------------

.include cells/navy_amp.spice
.include benches/adc_sampler.spice
.include benches/fixture.spice

Vdd      vdd      0  {vdd}
Vfast    fastsrc  0  {vdd*range}
Vmid     midsrc   0  {vdd*mid}
Rfast    fastsrc  fast  1k
Rmid     midsrc   mid   1k
Vclk     clksrc   0  {vdd}
Vclkb    clkbsrc  0  0
Vchop    chopsrc  0  0
Rclk     clksrc   clk   1k
Rclkb    clkbsrc  clkb  1k

* ----------------------------------------------------------------------------
* Open loop
* ----------------------------------------------------------------------------
* INN follows FB at DC through the inductor and is AC-grounded by the
* capacitor, so the string and the sampler load OUT as in closed loop.
Xol      vdd 0 inp_ol inn_ol out_ol fast mid chop navy_amp
Vin      inp_ol   0  dc 0.6 ac 1
Iout     0 out_ol    dc 0 ac 0
Vload    out_ol   load_ol  0
Xfb_ol   load_ol  fb_ol  ref_ol  0  fb_string
Cwfb_ol  fb_ol    0  5f
Cwout_ol out_ol   0  20f
Lservo   fb_ol    inn_ol  1g
Cservo   inn_ol   0  1
Vref_ol  refsrc_ol 0  0.6
Rref_ol  refsrc_ol ref_ol  1k
Xsam_ol  load_ol hold_ol clk clkb vdd 0 adc_sampler

* ----------------------------------------------------------------------------
* Closed loop, current into INN
* ----------------------------------------------------------------------------
Vdd_cl   vdd_cl   0  {vdd}
Xcl      vdd_cl 0 inp_cl inn_cl out_cl fast_cl mid_cl chop navy_amp
Vcin     fb_cl    inn_cl  0
Xfb_cl   out_cl   fb_cl  ref_cl  0  fb_string
Cwfb_cl  fb_cl    0  5f
Cwout_cl out_cl   0  20f
Vsensor  sensor_cl 0  dc 0.6 ac 0
Vref_cl  refsrc_cl 0  0.6
Xfix_cl  vdd_cl 0 sensor_cl inp_cl refsrc_cl ref_cl fastsrc fast_cl midsrc mid_cl chopsrc chop clksrc clkbsrc out_cl hold_cl fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = -i(vdd)
echo "supply_a = $&supply"

* gain and load current
ac dec 20 1 100meg
wrdata gain.dat v(out_ol) v(inp_ol) v(inn_ol) i(vload)

* output impedance
alter vin acmag=0
alter iout acmag=1
ac dec 20 1 100meg
wrdata zout.dat v(out_ol)

* input admittance at INN in closed loop
alter iout acmag=0
alter vsensor acmag=1
ac dec 20 100 3meg
wrdata admittance.dat v(inn_cl) v(inp_cl) i(vcin)

* input-referred noise of the open loop
alter vsensor acmag=0
alter vin acmag=1
noise v(out_ol) vin dec 20 1 1meg
setplot previous
wrdata noise.dat inoise_spectrum
.endc
