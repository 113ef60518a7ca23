bias_ref reference current after a supply ramp
* ----------------------------------------------------------------------------
* bias_ref.sp    IREF into the VBN generators, 10 us supply ramp from 0
* ----------------------------------------------------------------------------

.include cells/bias_ref.spice
.include cells/bias_dist.spice

* The load is bias_dist itself, slow range, so IREF sees the four VBN
* generator units and their always-on switches.
Xref     vdd 0 iref bias_ref
Vmeter   iref load dc 0
Xdist    vdd 0 load 0 0 0 vbp vbn vcp vcn enm enmb enf enfb ch chb bias_dist
Vdd      vdd 0 pwl(0 0 10u {vdd})

.control
set num_threads=1
save i(vmeter)

* Read from a transient, because an operating point that fails quietly
* becomes a transient one and can leave the self-biased loop at zero.
tran 20n 40u 0 100n
let iref = 0
meas tran iref avg i(vmeter) from=39u to=40u
let iref_ua = iref * 1e6
if iref gt 0
  echo "iref_ua = $&iref_ua"
else
  echo "error: no current into IREF, reference not started"
end
.endc
.end
