fb_beta: feedback factor flatness and noise of fb_string
* ----------------------------------------------------------------------------
* fb_beta.sp    feedback factor flatness and noise of fb_string
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Drive and load
* ----------------------------------------------------------------------------
* OUT is driven stiffly, as the amplifier output is. cin_gate stands in for
* the gate capacitance of the amplifier's FB input. The string's VSS returns
* through vvss, whose AC current gives the capacitance that the string hangs
* on OUT.
vout     out      0    dc 0.85 ac 1
vref_src ref_src  0    dc 0.6
rref     ref_src  ref  1k
cin_gate fb       0    0.15p
vvss     vss      0    dc 0

xdut out fb ref vss fb_string

* Kelvin temperature for the expected thermal noise
btemp    kelvin   0    v=temper+273.15

.control
set num_threads=1
save v(out) v(fb) v(ref) v(kelvin) i(vout) i(vvss)

* ----------------------------------------------------------------------------
* DC ratio and leg resistances
* ----------------------------------------------------------------------------
op
let current  = -i(vout)
let beta_dc  = (v(fb)-v(ref))/(v(out)-v(ref))
let rtop     = (v(out)-v(fb))/current
let rbot     = (v(fb)-v(ref))/current
let kelvin   = v(kelvin)
let rtop_kohm = rtop/1e3
let rbot_kohm = rbot/1e3

* ----------------------------------------------------------------------------
* Flatness from 10 Hz to 3 MHz
* ----------------------------------------------------------------------------
ac dec 50 10 3meg
let beta  = (v(fb)-v(ref))/(v(out)-v(ref))
let ratio = beta/op1.beta_dc
let beta_flat_pct  = vecmax(abs(ratio - 1))*100
let beta_phase_deg = vecmax(abs(ph(ratio)))*180/pi
let f_first = real(frequency[0])
let f_last  = real(frequency[length(frequency)-1])
if (f_first > 10.001) or (f_last < 2.999e6)
  echo "fb_beta: AC sweep does not cover 10 Hz to 3 MHz"
  quit 1
end

* ----------------------------------------------------------------------------
* Capacitance from OUT to VSS
* ----------------------------------------------------------------------------
* Read at the first point from 100 kHz, where the wells and plates are
* purely capacitive. The schematic has no junctions and reads zero. The
* output load budget (architecture, section 3.2) allows about 3 pF for the
* sampler, the string and the wiring together.
let point = 0
while real(frequency[point]) lt 1e5
  let point = point + 1
end
let f_cap = real(frequency[point])
let out_vss_pf = imag(i(vvss)[point])/(2*pi*f_cap)*1e12
let load_budget_pf = 3
if (f_cap gt 1.1e5) or (out_vss_pf lt 0)
  echo "fb_beta: capacitance from OUT to VSS not read at 100 kHz"
  quit 1
end

* ----------------------------------------------------------------------------
* Thermal noise at FB
* ----------------------------------------------------------------------------
* The 1 kOhm source adds under 0.1 % at FB and is left out of the
* expectation. The save list is cleared first because .noise refuses to run
* with one.
delete all
noise v(fb) vout dec 10 100 10k
setplot noise1
let vn_fb = onoise_spectrum[10]
let f_noise = real(frequency[10])
let rpar = op1.rtop*op1.rbot/(op1.rtop+op1.rbot)
let vn_expect = sqrt(4*1.380649e-23*op1.kelvin*rpar)
let vn_fb_nv     = vn_fb*1e9
let vn_expect_nv = vn_expect*1e9
let vn_ratio     = vn_fb/vn_expect

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "beta_dc = $&op1.beta_dc"
echo "beta_flat_pct = $&ac1.beta_flat_pct"
echo "beta_phase_deg = $&ac1.beta_phase_deg"
echo "rtop_kohm = $&op1.rtop_kohm"
echo "rbot_kohm = $&op1.rbot_kohm"
echo "out_vss_pf = $&ac1.out_vss_pf"
echo "load_budget_pf = $&ac1.load_budget_pf"
echo "noise_freq_hz = $&f_noise"
echo "vn_fb_nv = $&vn_fb_nv"
echo "vn_kt_nv = $&vn_expect_nv"
echo "vn_ratio = $&vn_ratio"
.endc
.end
