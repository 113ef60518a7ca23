# navy-slice

navy-slice is a micropower non-inverting amplifier with a gain of 4 for
SKY130. It carries a resistive gas or humidity sensor (20 kOhm) into the
sampling switch and 2 pF capacitor of a SAR ADC, at 1.62 V to 1.98 V and
0 C to 85 C. Its three speed ranges share one technique: every current
source of both stages is split into 8 equal unit slices of 250 nA. The slow
range runs on slice 0 alone, the medium range on slices 0 to 3, and the fast
range, eight times quicker than the slow one, on all eight. Each
transconductance scales with the slices while the compensation and feedback
capacitors stay fixed, so the phase margin and the operating points hold in
every range. Every unit keeps its gate on its bias line and is switched by a
series device at its drain, so the amplifier keeps running through a range
change. Four choppers in the first stage, set by the pin CHOP, flip the
sign of its offset between conversions, and the chip averages each pair of
samples taken in the two states.

    OUT = REF + 4 (INP - REF),   REF = 0.6 V,   OUT from 0.35 V to 0.85 V

## 1 Block diagram

The IP is built from the blocks below, one hand-written SPICE subcircuit a
file in `cells/`.

```
                         VDD
                          |
      +-----------+  IREF  +--------------------------+   FAST, MID (static CMOS)
      | bias_ref  |------->| bias_dist                |<-----------------------
      | beta mult.|        | unit generators, decode, |<----------------------- CHOP
      +-----------+        | CHOP buffer              |
                           +--------------------------+
                              | VBP VBN VCP VCN ENM ENMB ENF ENFB CH CHB
                              v
             +-----------------------------------------------+
  INP ------>| ota_core                                       |
             |  fc_stage: PMOS-input folded cascode, choppers |
  FB ------->|  cs_stage: NMOS driver, Cc with tracking Rz    |-----+----> OUT
             |  tail, sinks, mirror and source in 8 slices    |     |
             +-----------------------------------------------+     |
                 ^                                                 |
                 |         +-----------------------------------+   |
                 +---------| fb_string  12 x 150 kOhm  (1 MIM) |---+
                           |            4 x 150 kOhm  (3 MIM) |
                           +-----------------------------------+
                                             |
  REF ---------------------------------------+
```

| cell | contents |
|---|---|
| `bias_ref` | beta-multiplier constant-gm reference (K = 8, res_high_po R_S), start-up latch, four PMOS copies of 250 nA |
| `bias_dist` | unit-density generators of VBP, VBN, VCP and VCN, the static CMOS decode of FAST and MID into the enables of slices 1 to 3 (ENM, ENMB) and 4 to 7 (ENF, ENFB), charge dummies and MOS capacitors that keep VBP and VBN still through a range change, and two inverters that make the chopper phases CH and CHB from CHOP |
| `fc_stage` | PMOS-input folded cascode, four finger groups of 90/0.25 a side, tail, sinks and mirror in 8 slices, each unit with a drain switch; four choppers of four switches at the pair's gates, the pair's drains, the sinks' drains and the mirror's drains |
| `cs_stage` | NMOS common-source driver and PMOS source, both in 8 slices with drain switches, so OUT1 keeps one level in every range; a charge dummy beside each switched driver unit; 1.5 pF MIM Cc with a triode-NMOS Rz biased from a sliced replica of the driver; an output clamp that holds OUT1 about 0.41 V below its rest level |
| `fb_string` | 16 res_high_po units of 150 kOhm, 12 over 4, interdigitated, with 1 and 3 MIM units across the legs, a p-tap ring on VSS |
| `ota_core` | `fc_stage` and `cs_stage` |
| `navy_amp` | bias_ref, bias_dist and ota_core, the amplifier that the model stands for |
| `navy_slice` | top level, navy_amp and fb_string |

ota_core, fb_string, bias_ref and bias_dist are drawn, each by its own
script in `layout/`, and the macro places them (section 4).

## 2 Pins

The pins of `navy_slice` are listed in the table below.

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 V to 1.98 V | supply |
| VSS | supply | 0 V | ground and substrate |
| INP | input | 0.5375 V to 0.6625 V | sensor, through 20 kOhm |
| REF | input | 0.6 V | reference, through 1 kOhm, bottom of the feedback string |
| OUT | output | 0.35 V to 0.85 V | to the ADC sampling switch and 2 pF |
| FAST | input | CMOS, static | 1 selects the fast range (8 slices) |
| MID | input | CMOS, static | with FAST = 0, 1 selects the medium range (4 slices); both low select the slow range (1 slice) |
| CHOP | input | CMOS, changed between conversions | 0 selects the straight state and 1 the crossed one. The chip averages each pair of samples taken in the two states |

## 3 Results

Every figure in the tables below comes from the sign-off run,
`signoff run signoff/navy_slice.toml` as `make test` starts it, in the
clean-clone run of `bash .ci/run` at commit 131857b. In every bench the
four blocks (ota_core, fb_string, bias_ref and bias_dist) are Magic's
extractions of their layouts (capacitance only), and only the fixture and
the two levels that join the blocks (navy_amp and navy_slice, which hold no
device) are netlists of their own. The run folder of each bench shows this:
`build/signoff/navy_slice/spec/BENCH/CORNER/cells.spice` holds the four
blocks, each "extracted by Magic", and signoff labels the figures
"configured". The model rows compare the Verilog-A model, fitted in the
same run, with those transistors. Each figure is the worst over the four
corners (tt, slow_cold, slow_hot and fast_hot), and the gain and offset
rows are the mean and 3 sigma of 30 fixed-seed mismatch samples at each
corner.

The last column gives the same row in the clean-clone CI run of commit
8e7537d, before the output stage was sliced, with the same four blocks
extracted.

| row | limit | figure | corner | 8e7537d |
|---|---|---|---|---|
| gain_fast | 3.98 to 4.02 V/V | 3.9862 | fast_hot, 3 sigma | 3.9852 |
| gain_slow | 3.98 to 4.02 V/V | 3.9860 | fast_hot, 3 sigma | 3.9850 |
| pm_fast | 55 deg min | 77.3 deg | fast_hot | 65.3 deg |
| pm_slow | 55 deg min | 80.9 deg | fast_hot | 74.1 deg |
| settle_fast | 5 us max | 3.29 us | slow_cold | 3.03 us |
| settle_slow | 40 us max | 12.3 us | slow_cold | 12.8 us |
| noise_slow | 40 uVrms max | 25.5 uVrms | slow_hot | 25.5 uVrms |
| power_fast | 40 uW max | 33.0 uW | tt only | 33.0 uW |
| power_slow | 10 uW max | 8.11 uW | tt only | 8.08 uW |
| ramp_fast | 100 us max | 20.4 us | slow_cold | 10.5 us |
| ramp_slow | 100 us max | 26.0 us | slow_cold | 18.3 us |
| toggle_up | 100 us max | 2.99 us | slow_cold | 3.52 us |
| toggle_down | 100 us max | 7.59 us | slow_cold | 9.77 us |
| function_tt | 0.5 % max | 0.162 % | tt | 0.157 % |
| function | 0.5 % max | 0.192 % | fast_hot | 0.191 % |
| model_fast | 15 % max | 7.84 % | fast_hot | 5.60 % |
| model_slow | 15 % max | 6.54 % | slow_cold | 13.1 % |
| offset (stretch), worse CHOP state | 4.5 mV max | 4.22 mV | tt, 3 sigma, slow range | 4.75 mV, missed |
| psrr_fast (stretch) | 40 dB min | 56.9 dB | slow_cold | 57.0 dB |

The function rows take the worst of the three ranges, sampled one after
the other from power-up (slow, then medium, then fast). Every row of the
specification is met, the offset stretch row included. The larger Miller
capacitor raised every phase margin, and the change from the fast to the
slow range at OUT 0.85 V now settles in 7.6 us instead of 9.8 us. The MOS
capacitance on the bias lines doubles the time that the lines need to come
up, so the supply-ramp rows read 20.4 us and 26.0 us against their 100 us.

The offset row takes the worse of the two CHOP states on every sample,
the offset that the IP delivers. The chip averages each pair of samples
taken in the two states, which leaves the chopped residual of the own row
`vos_chop_mv` below.

The same run also judges the project's own rows, which guard the findings
of the project's design review and bound the medium range, the range
changes and the chopper. They are listed in the table below, with the same
run in the last column. The level and supply rows belong to the ramp,
toggle, toggle_ranges and CHOP records: when either trips, the settling
time is withheld, so a dead or unstarted circuit fails on a measured
figure instead of settling at REF.

| row | bound | worst figure | corner | 8e7537d |
|---|---|---|---|---|
| toggle_excursion (toggle.excursion_mv) | 50 mV max | 129 mV, missed | fast_hot | not built (338 mV at fast_hot in a rerun of its toggle record with OUT written) |
| toggle_ranges_excursion | 50 mV max | 129 mV, missed | fast_hot | not built |
| step_overshoot_fast (step_fast.overshoot_mv) | 100 mV max | 32.1 mV | fast_hot | not built |
| drive_level_spread (drive_level.out1_spread_mv) | 10 mV max | 6.59 mV | slow_cold | not built |
| model_toggle (model.error_toggle_pct) | 25 % max | 34.3 %, missed | slow_cold | not built |
| vos_chop_mv (offset.vos_chop_mv) | 0.5 mV max, 3 sigma | 0.210 mV | tt, 30 samples | 0.215 mV |
| chop_settle_slow (chop_slow.worst_us) | 40 us max | 4.01 us | slow_cold | 3.56 us |
| chop_settle_slow_mismatch | 40 us max | 3.74 us | tt, sample 10 of 10 | 3.61 us |
| chop_settle_fast (chop_fast.worst_us) | 5 us max | 1.53 us | slow_cold | 1.46 us |
| chop_settle_fast_mismatch | 5 us max | 1.30 us | tt, sample 2 of 10 | 1.65 us |
| chop_slow_level, chop_fast_level | 50 mV max | 0.66 mV, 0.84 mV | fast_hot, slow_cold | 0.95 mV, 0.78 mV |
| chop_slow_supply, chop_fast_supply | 1 min | 1.92, 1.66 | slow_cold | 1.91, 1.66 |
| pm_mid (loop_mid.pm_deg) | 55 deg min | 80.4 deg | fast_hot | 71.0 deg |
| settle_mid (step_mid.settle_us) | 10 us max | 3.45 us | slow_hot | 3.27 us |
| power_mid (power_mid.p_uw) | 20 uW max | 18.8 uW | tt only | 18.8 uW |
| model_mid (model.error_mid_pct) | 15 % max | 25.7 %, missed | fast_hot | 5.12 % |
| toggle_up_quick (toggle.up_us) | 5 us max | 2.99 us | slow_cold | 3.52 us |
| toggle_up_held (toggle.up_held) | 0.9 min | 4.03 | fast_hot | 4.04 |
| toggle_ranges (toggle_ranges.worst_us) | 10 us max | 7.59 us (fast to slow, OUT 0.85 V) | slow_cold | 9.77 us |
| toggle_ranges_level | 20 mV max | 0.84 mV | slow_cold | 0.95 mV |
| toggle_ranges_supply | 1 min | 1.66 | slow_cold | 1.66 |
| tail_headroom (gain_fast.tail_vsd) | 0.15 V min | 0.257 V | slow_cold | 0.257 V |
| loop_gain_fast | 68 dB min | 88.1 dB | fast_hot | 88.4 dB |
| loop_gain_slow | 68 dB min | 80.2 dB | fast_hot | 77.5 dB |
| sampler_track_fast, sampler_track_slow | 1 | 1 | every corner | 1 |
| beta_flat (fb_beta.beta_flat_pct) | 25 % max | 17.7 % | slow_cold | 17.7 % |
| function_slow_signed | -0.5 % to 0.5 % | -0.192 % | fast_hot | -0.191 % |
| function_mid_signed | -0.5 % to 0.5 % | -0.187 % | fast_hot | -0.185 % |
| function_fast_signed | -0.5 % to 0.5 % | -0.189 % | fast_hot | -0.187 % |
| ramp_fast_level, ramp_slow_level | 20 mV max | 0.84 mV, 0.66 mV | slow_cold, fast_hot | 0.78 mV, 0.95 mV |
| toggle_up_level, toggle_down_level | 20 mV max | 0.84 mV, 0.66 mV | slow_cold, fast_hot | 0.78 mV, 0.95 mV |
| ramp_fast_supply, toggle_up_supply | 8.9 uA min | 14.8 uA, 14.8 uA | slow_cold | 14.8 uA, 14.8 uA |
| ramp_slow_supply, toggle_down_supply | 1.9 uA min | 3.65 uA, 3.65 uA | slow_cold | 3.63 uA, 3.63 uA |
| model_settle_fast (model.settle_fast_us) | 5 us max | 3.21 us | slow_cold | 2.99 us |
| model_settle_slow (model.settle_slow_us) | 40 us max | 11.5 us | slow_cold | 11.1 us |

Four own rows are missed and stand with their figures and reasons in
`signoff/pending`, which `make test` prints after the verdicts, so the
verdict for navy_slice is SIGNOFF OPEN. A range change still moves OUT by
92 mV to 129 mV against the own rows' 50 mV, where it moved by 176 mV to
338 mV before the output stage was sliced, and nearly all of what stays
comes from the first stage's switching charge (design notes, sections 10.5
and 10.6). The model misses its medium-range settling at fast_hot
(`model_mid`, met at 5.12 % before the output stage was sliced) and its
excursion after a change at tt and slow_cold (`model_toggle`), after the
recorded attempts of the design notes, sections 3.8 and 3.9. The other
five configurations end SIGNOFF PASS.

OUT's excursion after FAST rises and after it falls, and OUT1 at OUT =
0.85 V in each range, are given at each corner in the table below, from
the toggle and drive level records of the same run. Each excursion gives
OUT's lowest and highest distance from its final value.

| corner | after FAST rises | after FAST falls | OUT1 slow, medium, fast |
|---|---|---|---|
| tt | -95.5 / +64.7 mV | -19.9 / +45.9 mV | 590.8, 596.2, 597.0 mV |
| slow_cold | -75.8 / +108.3 mV | -42.1 / +36.2 mV | 626.0, 631.7, 632.6 mV |
| slow_hot | -91.7 / +64.4 mV | -31.6 / +47.0 mV | 575.5, 580.8, 581.6 mV |
| fast_hot | -129.1 / +67.7 mV | -31.0 / +61.9 mV | 542.1, 547.1, 547.9 mV |

Five planted circuit faults run in the same sign-off, and every one is
caught. `start_up_sense_gate` (the gate of the start-up sense PMOS on
VSS, in bias_ref's schematic and layout alike) is caught by
`ramp_slow_supply`. `range_enables_swapped` (each enable group's true and
complement lines exchanged between bias_dist and ota_core in navy_amp) is
caught by `model_settle_fast`, the model's own settling time after it is
fitted to the faulted circuit. `enable_groups_swapped` (the decode drives
the two enable groups the wrong way round, in bias_dist's schematic and
layout alike, so the medium range runs five slices) is caught by
`power_mid`. `chopper_phases_tied` (the sink chopper's crossed switches on
the straight phase, in fc_stage's schematic and ota_core's layout alike,
so that chopper no longer flips) is caught by `vos_chop_mv`.
`driver_unit_wrong_group` (the drain switch of driver unit 3 on ENF, in
cs_stage's schematic and ota_core's layout alike) is caught by
`drive_level_spread`.

The product datasheet is [doc/datasheet.rst](doc/datasheet.rst). It holds
the electrical characteristics by corner, the characterisation of the three
ranges (`make characterise`), the model's parameters and agreement at every
corner, and the long records on the model (`make burst-fast`,
`make burst-slow`, `make burst-toggle`, `make burst-chop`), each table
naming the run that made it.

The curves below are from the typical corner (every block extracted, tt,
1.8 V, 27 C), drawn by `make plots` at commit 131857b from the runs of
`model` (the step of the transistors and of the fitted model in one
fixture), `loop_fast`, `loop_mid`, `loop_slow`, `noise_slow`,
`toggle_ranges` and `step_fast`.

![step](doc/img/step.png)

![loop gain](doc/img/loop.png)

![noise](doc/img/noise.png)

![range changes](doc/img/ranges.png)

![rising step](doc/img/overshoot.png)

A rising full-scale step is slewed by the class-A output source, which is
slower than the first stage can pull OUT1 down. With the Miller capacitor
at about 1.5 pF, OUT peaks at 0.863 V in the fast range, 0.907 V in the
medium range and 0.953 V in the slow range (tt, transistors in the model
bench of the CI run), and the fast range's overshoot is 32.1 mV at worst
(`step_overshoot_fast`, fast_hot). The range plot shows OUT through the
six changes of `toggle_ranges` at tt.

## 4 Layout

Every block is drawn by a short klayout.db script in `layout/`, and
`layout/navy_slice.py` places the four blocks and draws the straps between
them. The scripts share the device functions of `layout/kit.py` (MOS with
or without a stacked drain switch, taps, MIM units, res_high_po units and
the metal-2 tracks and metal-3 trunks of a row). `make layout` writes the
GDS of each block and of the macro into `build/gds/` and redraws the
pictures in `doc/img/`. No GDS is committed.

### 4.1 Macro

The core sits at the lower left with the string beside it, mirrored so that
its FB and OUT ports face the core's INN and OUT trunks. bias_dist sits
above the core with its line stubs on the core's trunks, and bias_ref above
bias_dist with IREF, VDD and VSS on its trunks. Those straps are straight
metal-3 segments. The others meet in a channel of six metal-2 tracks
between the core and the bias blocks, with VSS between FB and OUT. The
macro is 227.6 um by 285.2 um (64925 um2). Its pins are
labelled on metal at its edge, as listed in the table below.

| pin | layer | edge |
|---|---|---|
| VDD, VSS, INP | metal 2 | left, in the channel |
| OUT, REF | metal 2 | right, in the channel |
| FAST, MID, CHOP | metal 3 | top, beside bias_ref |

![macro](doc/img/navy_slice.png)

`make views` writes the LEF abstract `build/lef/navy_slice.lef` with Magic
from the macro's GDS (`views/lef.tcl`, every pin with its direction, the
rest as obstruction), and `views/navy_slice.v` is the macro's Verilog
module, a black box with the same ports, for a digital top level. The
tests hold both views to the ports of `cells/navy_slice.spice`.

### 4.2 Blocks

The blocks and their matching are listed in the table below.

| block | script | size | matching |
|---|---|---|---|
| ota_core | `ota_core.py` | 127.2 um by 165.6 um | section 4.3 |
| fb_string | `fb_string.py` | 96.7 um by 122.8 um | 16 units of 150 kOhm in one row in the order A A A B B A A A A A A B B A A A, each folded into three strips of 105 um over a well of its own on its leg's far end (OUT or REF), one pitch for all, a dummy at each end; the four MIM units in one row (REF, OUT, REF, REF); a p-tap ring on VSS |
| bias_ref | `bias_ref.py` | 60.3 um by 63.3 um | the 1 : 8 NMOS pair as a 3 by 3 array with the unit in the middle; the PMOS mirror devices side by side with a dummy at each end; R_S as 40 strips in one row with a dummy strip at each end; the start-up devices and their MIM apart |
| bias_dist | `bias_dist.py` | 158.9 um by 49.3 um | the generator units in rows by type, each with its always-on switch on its own diffusion; the decode gates and the CHOP buffer apart; the lines' charge dummies and MOS capacitors in rows of their own beside the decode; the lines and phases leave on the bottom edge at the core's trunks |

Each block has its own configuration of kind analog, which `make test`
runs at tt, slow_cold and fast_hot: DRC (the kit's KLayout deck and
Magic's full rules), LVS (Magic and Netgen), extraction (capacitance only)
and one row on the block alone. The macro's configuration runs the same
checks on the whole macro against the schematic of navy_slice, checks the
LEF, and runs the fast step on the whole extraction with its straps. Their
results in the clean-clone CI run at commit 131857b are given in the
table below. Every one of these five verdicts is SIGNOFF PASS.

| configuration | DRC, LVS | wiring | own row | worst figure |
|---|---|---|---|---|
| `ota_core.toml` | 0 errors, match | 2040 fF | core_gain_slow, 80 dB min | 102.9 dB (fast_hot) |
| `fb_string.toml` | 0 errors, match | 969 fF | beta_flat, 25 % max | 17.7 % (slow_cold); 0.668 pF from OUT to VSS at every corner, against the 3 pF output load of the loop budget |
| `bias_ref.toml` | 0 errors, match | 285 fF | iref, 0.7 uA to 1.45 uA | 0.813 uA (slow_cold) to 1.342 uA (fast_hot) |
| `bias_dist.toml` | 0 errors, match | 733 fF | line_move, 2 mV max; enable_edge, 100 ns max | 0.091 mV (fast_hot); 8.74 ns (slow_cold) |
| `navy_slice_macro.toml` | 0 errors, match, LEF accepted | 4078 fF | macro_settle_fast, 5 us max | 3.31 us (slow_cold); 0.018 us to 0.020 us more than with the four blocks extracted apart |

The planted layout faults `pair_group_wrong_input` (an N-side finger
group of the input pair drawn with the P side's gate and drain) and `string_unit_wrong_leg` (a bottom-leg unit
of the string wired into the top leg) are both caught by LVS in that run.

### 4.3 ota_core

The core (fc_stage and cs_stage with their slices, choppers, Rz replica
and Cc) is a stack of rows. Every transistor has W along its row and one
metal-1 riser for each terminal. Each slice unit and its drain switch
share one diffusion: the unit's gate at the rail side, a bare shared
strip, then the switch gate (0.15 um NMOS, 0.5 um PMOS), whose contact
sits on the other side of the diffusion. The switch gates of slice 0 are
tied on (VDD or VSS), and the others run on the enable tracks ENM, ENMB,
ENF and ENFB. Each row has a zone of metal-2 tracks, one a net, which
run to vertical metal-3 trunks at the left (supplies, bias lines,
enables, CH and CHB, bias lines and INP, so that INP's neighbour is the
quiet VCP) and at the right (INN, TAIL, MIRD, RZG, OUT1,
OUT). The chopped pairs GTP and GTN, DRP and DRN, and SKP and SKN rise
instead on metal-3 verticals inside the block, each pair placed as mirror
images about the input pair's axis. The rows are listed in the table
below, from the bottom.

| row | contents | matching |
|---|---|---|
| 1 | NMOS sinks, 32 of 3/12, two half-rows facing each other | P and N units of each slice cross-coupled between the half-rows, slice 0 near the middle, a dummy at each end |
| 2 | driver, 8 units of 3 fingers of 0.875/0.5, and Rz replica, 8 units of one finger, each with its drain switch of 0.875/0.15; a charge dummy of one finger beside each switched driver unit; the Rz replica's NMOS (4/0.5) at the right end; the clamp (0.5/4), its 16 replica diodes (8/0.5) and its source (PMOS 0.5/20) on an island beside the row | driver and replica units slice by slice, mirrored about slice 0 in the middle, each driver unit with its replica unit on the outer side and its dummy on the inner side, a dummy unit at each end |
| 3 | NMOS cascodes, the pair-drain and sink choppers (8 NMOS switches of 2/0.15), Rz | cascodes side by side, the four switches on FOLDP at the left and the four on FOLDN at the right as mirror images, Rz next to Cc |
| 4 | gate chopper, 4 NMOS switches of 1/0.15 | centred on the pair's axis in the order xchgpp xchgnp xchgpn xchgnn, each switch opposite its mirror image |
| 5 | input pair, 8 groups of 12 fingers of 7.5/0.25, in a well on TAIL with an n-tap ring | common centroid A B B A over B A A B, a dummy group at each end |
| 6 | PMOS mirror, 16 of 0.75/12 with their sources dropped to the VDD tap rail below, mirror chopper (4 PMOS switches of 2/0.15), PMOS cascodes | P and N units interleaved, a dummy at each end; the two switches on MIRP and the two on MIRN flank the cascodes as mirror images |
| 7 | output sources, 24 of 4/2, two half-rows | slice 0 near the middle, a dummy at each end |
| 8 | tail units, 16 of 4/2, and Rz replica sources, 8 of 4/2, two half-rows | slice 0 near the middle, a dummy at each end |
| beside | Cc, one cap_mim_m3_1 of 27.5 um by 27.5 um, bottom plate on CZ | |

INP and INN reach the gate chopper on one track, each from its own trunk
to the middle and as long as the other's mirror image. FOLDP, FOLDN, MIRP
and MIRN stay within the track zone of their cascodes' row. Each NMOS row
has p-taps on VSS above and below it, and the PMOS rows share one n-well
with n-taps on VDD between rows. The drain of tail unit 0a is labelled
TAIL_UNIT, its net name in the schematic, so that the gain benches read
the unit's own Vsd on the schematic and on every extraction. OUT1, RDRV
and CLG are labelled on their tracks too. The extraction keeps OUT1's
name, which the drive level bench reads, but names RDRV and CLG after
cs_stage's instance (`xcs_rdrv`, `xcs_clg`), so no bench probes them.

![ota_core](doc/img/ota_core.png)

## 5 Use

Two commands do the whole set-up on a fresh machine of this kind.

| command | what it does |
|---|---|
| `bash .ci/run` | installs the packages it uses, then runs `make test`: the tests of the scripts and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`; it fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN |
| `make` | the main job: draws every block and the macro and compiles the model, then runs the `function` bench at tt, which samples the whole amplifier from power-up through the slow, medium and fast ranges and prints its gain error |

One bench at one corner is run with `make bench BENCH=step_fast CORNER=slow_hot`.
`make layout` draws the four blocks and the macro into `build/gds/` and
redraws their pictures in `doc/img/`; every target that simulates makes it
first. `make views` writes the macro's LEF into `build/lef/`. `make plots`
redraws the curves above and needs matplotlib, which CI does not
install. `make model` compiles the Verilog-A model. `make characterise`
and `make burst-fast`, `make burst-slow`, `make burst-toggle` and
`make burst-chop` run the characterisation and the long records outside
CI; the datasheet records their results. The long records share one fit
when they are started together (`make burst-fast burst-slow burst-toggle
burst-chop -j4`), and `SIM_FLAGS=--schematic` runs them on the schematic
while a layout lags it. The run times are given in the datasheet with
their results.

## 6 Tools

The project needs the machine's sign-off command `signoff`, which judges the
benches at every corner and mismatch and compares the project with the
locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed
off. It runs KLayout, Magic and Netgen for the drawn blocks and the macro
and ngspice 45 for the benches, on the sky130A PDK under `$PDK_ROOT`.
OpenVAF compiles the Verilog-A model (`make model`), which ngspice loads as
OSDI. Magic also writes the LEF (`make views`), and Yosys reads the Verilog
module in the tests. The scripts need Python 3 with numpy and the klayout
module (pytest for the tests); CI installs these three from PyPI.

## 7 Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block; `navy_amp.spice` is the amplifier with its bias, which the model stands for |
| `model/` | `navy_amp.va`, the Verilog-A model |
| `layout/` | `kit.py`, the shared device functions, one klayout.db script a block (`ota_core.py`, `fb_string.py`, `bias_ref.py`, `bias_dist.py`) and `navy_slice.py`, which places them and draws the straps |
| `views/` | `navy_slice.v`, the macro's Verilog module, and `lef.tcl`, Magic's script for the LEF |
| `benches/` | ngspice decks, one for each figure, with the sampler and sensor fixture (`fixture.spice`, `adc_sampler.spice`); `model_*.cir` for the model fit, `char_*` for characterisation, `burst*` for the long records |
| `scripts/` | `measure.py` (settling, settling through a sequence of range changes, supply current held after a change, OUT's excursion after each pin change, a step's overshoot, Tian's loop gain, integrated noise, per-range gain fit), `model_bench.py` and `model_fit.py` (the model bench), the long records (`burst.py` on the model, `burst_excerpt.py` on the transistors, with `burst_plan.py`, `burst_noise.py`, `burst_run.py`, `burst_figures.py`, `burst_offset.py` and `burst_results.py`), `characterise.py`, the table generators and `plots.py` |
| `sweeps/` | configurations of the make targets outside CI (characterisation and bursts) |
| `tests/` | tests of the scripts; `tests/cases/` holds the inputs the project wrote itself, `tests/faults/` the planted faults |
| `signoff/` | the configurations (`navy_slice.toml` for the amplifier, one for each drawn block, `navy_slice_macro.toml` for the macro), the copy of the locked limits, and `pending` |
| `doc/` | the datasheet with its generated tables, the design review, the design notes and the plots |
