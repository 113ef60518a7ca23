bias_dist bias lines and enable edges in the slow, medium and fast decode
* ----------------------------------------------------------------------------
* bias_dist.sp    line levels, range moves and enable edge times
* ----------------------------------------------------------------------------

.include cells/bias_ref.spice
.include cells/bias_dist.spice

Xref     vdd 0 iref bias_ref
Vmeter   iref load dc 0
Xdist    vdd 0 load fast mid chop vbp vbn vcp vcn enm enmb enf enfb ch chb bias_dist

* ----------------------------------------------------------------------------
* Switch gates of ota_core
* ----------------------------------------------------------------------------
* Each enable drives the gates of its group's drain switches, counted from
* fc_stage and cs_stage. Sources and drains sit on the rail that turns each
* channel fully on, which is more gate charge than the core's switches see,
* and 0.1 pF a line stands in for the straps and trunks.

* ENM: 12 sink switches, 3 driver and 3 replica switches
xlenm_s   0  enm   0  0  sky130_fd_pr__nfet_01v8 w=3     l=0.15 m=12
xlenm_d   0  enm   0  0  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 m=6
* ENF: 16 sink switches, 4 driver and 4 replica switches
xlenf_s   0  enf   0  0  sky130_fd_pr__nfet_01v8 w=3     l=0.15 m=16
xlenf_d   0  enf   0  0  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 m=8
* ENMB: 6 tail, 9 source and 3 replica switches, 6 mirror switches
xlenmb_u  vdd enmb vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5  m=18
xlenmb_m  vdd enmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5  m=6
* ENFB: 8 tail, 12 source and 4 replica switches, 8 mirror switches
xlenfb_u  vdd enfb vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5  m=24
xlenfb_m  vdd enfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5  m=8
* CH and CHB: the chopper's gate, drain and sink switches, and its mirror
* switches
xlch_g    0  ch    0  0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xlch_d    0  ch    0  0  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4
xlch_m    vdd ch  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2
xlchb_g   0  chb   0  0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xlchb_d   0  chb   0  0  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4
xlchb_m   vdd chb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2

Cwenm     enm   0  0.1p
Cwenmb    enmb  0  0.1p
Cwenf     enf   0  0.1p
Cwenfb    enfb  0  0.1p
Cwch      ch    0  0.1p
Cwchb     chb   0  0.1p

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* supply ramp, then slow, medium and fast for 30 us each; FAST falls at
* 100 us, CHOP flips at 105 us and 110 us, and MID falls at 115 us, so that
* every enable makes both edges. MID rises 0.1 us ahead of FAST's fall, so
* ENM does not glitch.
Vdd      vdd  0  pwl(0 0 10u {vdd})
Vmid     mid  0  pwl(0 0 40u 0 40.01u {vdd} 70u {vdd} 70.01u 0 99.9u 0 99.91u {vdd} 115u {vdd} 115.01u 0)
Vfast    fast 0  pwl(0 0 70u 0 70.01u {vdd} 100u {vdd} 100.01u 0)
Vchop    chop 0  pwl(0 0 105u 0 105.01u {vdd} 110u {vdd} 110.01u 0)
.csparam vdd_supply = {vdd}

.control
set num_threads=1
save v(vbn) v(vbp) v(vcn) v(vcp) v(enm) v(enmb) v(enf) v(enfb) v(ch) v(chb) i(vmeter)
tran 20n 120u 0 100n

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

* edge times, 10 % to 90 %, each edge once after power-up
let edge_lo = 0.1 * $&const.vdd_supply
let edge_hi = 0.9 * $&const.vdd_supply
let edge_worst = 0
let edges_found = 1
foreach enable enm enmb enf enfb ch chb
  let {$enable}_up = -1
  let {$enable}_down = -1
  meas tran {$enable}_up trig v({$enable}) val=$&edge_lo td=20u rise=1 targ v({$enable}) val=$&edge_hi td=20u rise=1
  meas tran {$enable}_down trig v({$enable}) val=$&edge_hi td=20u fall=1 targ v({$enable}) val=$&edge_lo td=20u fall=1
  foreach edge up down
    let edge_time = {$enable}_{$edge}
    if edge_time le 0
      let edges_found = 0
      echo "error: no $edge edge on $enable"
    end
    if edge_time gt edge_worst
      let edge_worst = edge_time
    end
  end
end
let enable_edge_ns = edge_worst * 1e9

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
      if edges_found
        echo "enable_edge_ns = $&enable_edge_ns"
      end
    else
      echo "error: the decode does not follow FAST and MID"
    end
  end
end
.endc
.end
