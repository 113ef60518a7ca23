ota_core open-loop DC gain, slow range
* ----------------------------------------------------------------------------
* core_gain.sp    open-loop gain of the core alone, unity feedback
* ----------------------------------------------------------------------------

.include cells/bias_ref.spice
.include cells/bias_dist.spice
.include cells/ota_core.spice
.include benches/adc_sampler.spice

* real bias, slow range
Xref     vdd 0 iref bias_ref
Xdist    vdd 0 iref 0 0 0 vbp vbn vcp vcn enm enmb enf enfb ch chb bias_dist

* Unity feedback from OUT to INN, broken by Tian's probe, so the DC loop
* gain is the core's open-loop gain.
Xcore    vdd 0 inp inn drive vbp vbn vcp vcn enm enmb enf enfb ch chb ota_core
Vprobe   drive    out  dc 0 ac 1
Iprobe   0        out  dc 0 ac 0
Rfb      out      inn  1k

* sensor at REF, sampler held in track on OUT
Vdd      vdd      0    {vdd}
Vsensor  sensor   0    0.6
Rsensor  sensor   inp  20k
Xsampler out hold vdd 0 vdd 0 adc_sampler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = -i(vdd)
ac dec 20 1 100meg
wrdata loop_voltage.dat v(drive) v(out) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
wrdata loop_current.dat v(drive) v(out) i(vprobe)

* no bias, no loop: the figures are withheld
if op1.supply lt 1.9e-6
  echo "error: supply current below 1.9 uA, bias not running"
  shell rm -f loop_voltage.dat loop_current.dat
end
.endc
.end
