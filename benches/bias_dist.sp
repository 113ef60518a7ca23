bias_dist bias lines in the slow, medium and fast decode
* ----------------------------------------------------------------------------
* bias_dist.sp    line levels and their moves between the three ranges
* ----------------------------------------------------------------------------

.include cells/bias_ref.spice
.include cells/bias_dist.spice

Xref     vdd 0 iref bias_ref
Vmeter   iref load dc 0
Xdist    vdd 0 load fast mid 0 vbp vbn vcp vcn enm enmb enf enfb ch chb bias_dist

* supply ramp, then slow, medium and fast for 30 us each
Vdd      vdd  0  pwl(0 0 10u {vdd})
Vmid     mid  0  pwl(0 0 40u 0 40.01u {vdd} 70u {vdd} 70.01u 0)
Vfast    fast 0  pwl(0 0 70u 0 70.01u {vdd})
.csparam vdd_supply = {vdd}

.control
set num_threads=1
save v(vbn) v(vbp) v(vcn) v(vcp) v(enm) v(enf) i(vmeter)
tran 20n 100u 0 100n

* A failed measure keeps no value, so every one starts below any level
* that it can read and is checked before use.
let vbn_slow = -1
let vbp_slow = -1
let vcn_slow = -1
let vcp_slow = -1
let vbn_mid  = -1
let vbp_mid  = -1
let vcn_mid  = -1
let vcp_mid  = -1
let vbn_fast = -1
let vbp_fast = -1
let vcn_fast = -1
let vcp_fast = -1
let enm_slow = -1
let enf_slow = -1
let enm_mid  = -1
let enf_mid  = -1
let enm_fast = -1
let enf_fast = -1
let iref     = -1

meas tran vbn_slow avg v(vbn) from=39u to=40u
meas tran vbp_slow avg v(vbp) from=39u to=40u
meas tran vcn_slow avg v(vcn) from=39u to=40u
meas tran vcp_slow avg v(vcp) from=39u to=40u
meas tran enm_slow avg v(enm) from=39u to=40u
meas tran enf_slow avg v(enf) from=39u to=40u
meas tran iref     avg i(vmeter) from=39u to=40u

meas tran vbn_mid  avg v(vbn) from=69u to=70u
meas tran vbp_mid  avg v(vbp) from=69u to=70u
meas tran vcn_mid  avg v(vcn) from=69u to=70u
meas tran vcp_mid  avg v(vcp) from=69u to=70u
meas tran enm_mid  avg v(enm) from=69u to=70u
meas tran enf_mid  avg v(enf) from=69u to=70u

meas tran vbn_fast avg v(vbn) from=99u to=100u
meas tran vbp_fast avg v(vbp) from=99u to=100u
meas tran vcn_fast avg v(vcn) from=99u to=100u
meas tran vcp_fast avg v(vcp) from=99u to=100u
meas tran enm_fast avg v(enm) from=99u to=100u
meas tran enf_fast avg v(enf) from=99u to=100u

let high = 0.9 * $&const.vdd_supply
let low  = 0.1 * $&const.vdd_supply
let lowest = vbn_slow
foreach level vbp_slow vcn_slow vcp_slow vbn_mid vbp_mid vcn_mid vcp_mid vbn_fast vbp_fast vcn_fast vcp_fast
  if $level lt lowest
    let lowest = $level
  end
end

* largest move of any line between any two of the three ranges
let move = 0
foreach line vbn vbp vcn vcp
  let step = abs({$line}_slow - {$line}_mid)
  if step gt move
    let move = step
  end
  let step = abs({$line}_slow - {$line}_fast)
  if step gt move
    let move = step
  end
  let step = abs({$line}_mid - {$line}_fast)
  if step gt move
    let move = step
  end
end

let decoded = (enm_slow lt low) & (enf_slow lt low) & (enm_mid gt high) & (enf_mid lt low) & (enm_fast gt high) & (enf_fast gt high)
let iref_ua = iref * 1e6
let line_move_mv = move * 1e3
if iref lt 0.1e-6
  echo "error: no current into IREF, reference not started"
else
  if lowest le 0
    echo "error: a line measure failed or a line sits at VSS"
  else
    if decoded
      echo "line_move_mv = $&line_move_mv"
      echo "iref_ua = $&iref_ua"
      echo "vbn_v = $&vbn_slow"
      echo "vbp_v = $&vbp_slow"
      echo "vcn_v = $&vcn_slow"
      echo "vcp_v = $&vcp_slow"
    else
      echo "error: the decode does not follow FAST and MID"
    end
  end
end
.endc
.end
