* ----------------------------------------------------------------------------
* model_charge.cir    gain of 2, toggled one enable group at a time
* ----------------------------------------------------------------------------

.include cells/navy_amp.spice
.include benches/adc_sampler.spice
.include benches/fixture.spice

* navy_amp closed at a gain of 2 by plain resistors, OUT at 0.85 V, loaded
* by the string and the sampler in track as in the gain-of-4 fixture.
* A unity-gain follower rings at slow_cold and is a poor source for a fit
* that the gain-of-4 loop then uses. MID rises at t_mid_on (group M on),
* FAST at t_fast_on (group F on), FAST falls at t_fast_off (F off) and MID
* at t_mid_off (M off); then both rise at t_both_on and fall at t_both_off,
* so that the two groups switch together. 10 ns edges.
Vdd      vdd      0  {vdd}
Vsensor  sensor   0  0.725
Vref     refsrc   0  0.6
Vclk     clksrc   0  {vdd}
Vclkb    clkbsrc  0  0
Vchop    chopsrc  0  0
Vfast    fastsrc  0  pwl(0 0 {t_fast_on} 0 {t_fast_on+10n} {vdd} {t_fast_off} {vdd} {t_fast_off+10n} 0
+                        {t_both_on} 0 {t_both_on+10n} {vdd} {t_both_off} {vdd} {t_both_off+10n} 0)
Vmid     midsrc   0  pwl(0 0 {t_mid_on} 0 {t_mid_on+10n} {vdd} {t_mid_off} {vdd} {t_mid_off+10n} 0
+                        {t_both_on} 0 {t_both_on+10n} {vdd} {t_both_off} {vdd} {t_both_off+10n} 0)

Xamp     vdd 0 inp inn out fast mid chop navy_amp
Rtop     out      inn  400k
Rbot     inn      ref  400k
Xfb      out fb ref 0 fb_string
Xfix     vdd 0 sensor inp refsrc ref fastsrc fast midsrc mid chopsrc chop clksrc clkbsrc out hold fixture

* OUT1 of the core, or X of the compiled model, whose internal nodes are
* named after the instance
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if $&model gt 0
  save v(out) v(n.xamp.namp#x) i(vdd)
  tran 20n $&t_stop 0 100n
  let out1 = v(n.xamp.namp#x)
else
  save v(out) v(xamp.xcore.out1) i(vdd)
  tran 20n $&t_stop 0 100n
  let out1 = v(xamp.xcore.out1)
end
wrdata charge.dat v(out) out1 i(vdd)
.endc
