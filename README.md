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
change.

    OUT = REF + 4 (INP - REF),   REF = 0.6 V,   OUT from 0.35 V to 0.85 V

## 1 Block diagram

The IP is built from the blocks below, one hand-written SPICE subcircuit a
file in `cells/`.

```
                         VDD
                          |
      +-----------+  IREF  +--------------------------+   FAST, MID (static CMOS)
      | bias_ref  |------->| bias_dist                |<-----------------------
      | beta mult.|        | unit generators, decode  |
      +-----------+        +--------------------------+
                              | VBP VBN VCP VCN ENM ENMB ENF ENFB
                              v
             +-----------------------------------------------+
  INP ------>| ota_core                                       |
             |  fc_stage: PMOS-input folded cascode           |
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
| `bias_dist` | unit-density generators of VBP, VBN, VCP and VCN, and the static CMOS decode of FAST and MID into the enables of slices 1 to 3 (ENM, ENMB) and 4 to 7 (ENF, ENFB) |
| `fc_stage` | PMOS-input folded cascode, four finger groups a side, tail, sinks and mirror in 8 slices, each unit with a drain switch |
| `cs_stage` | NMOS common-source driver, sliced PMOS source with drain switches, 0.7 pF MIM Cc with a triode-NMOS Rz biased from a sliced replica |
| `fb_string` | 16 res_high_po units of 150 kOhm, 12 over 4, interdigitated, with 1 and 3 MIM units across the legs |
| `ota_core` | `fc_stage` and `cs_stage`, drawn by `layout/ota_core.py` |
| `navy_slice` | top level |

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

## 3 Results

Every figure in the tables below comes from the sign-off run,
`signoff run signoff/navy_slice.toml` as `make test` starts it, in the
clean-clone run of `bash .ci/run` at commit f461b95. In every bench ota_core
is Magic's extraction of the drawn core (capacitance only), and the bias
cells, the feedback string and the fixture are schematics with junction
areas and estimated wire loads. The run folder of each bench shows this:
`build/signoff/navy_slice/spec/BENCH/CORNER/cells.spice` holds the core
"extracted by Magic". signoff labels the figures "on the schematic",
because not every cell is drawn. The model rows compare the Verilog-A
model, fitted in the same run, with those transistors. Each figure is the
worst over the four corners (tt, slow_cold, slow_hot and fast_hot), and the
gain and offset rows are the mean and 3 sigma of 30 fixed-seed mismatch
samples at each corner.

The last column gives the same row in the clean-clone CI run of commit
af2371f, the design with two ranges and gate-switched slices, also on the
extracted core.

| row | limit | figure | corner | af2371f |
|---|---|---|---|---|
| gain_fast | 3.98 to 4.02 V/V | 3.9869 | fast_hot, 3 sigma | 3.9890 |
| gain_slow | 3.98 to 4.02 V/V | 3.9865 | fast_hot, 3 sigma | 3.9885 |
| pm_fast | 55 deg min | 60.3 deg | fast_hot | 63.0 deg |
| pm_slow | 55 deg min | 71.6 deg | fast_hot | 84.8 deg |
| settle_fast | 5 us max | 2.78 us | slow_hot | 2.98 us |
| settle_slow | 40 us max | 10.5 us | slow_cold | 11.5 us |
| noise_slow | 40 uVrms max | 28.2 uVrms | slow_hot | 28.4 uVrms |
| power_fast | 40 uW max | 33.0 uW | tt only | 31.2 uW |
| power_slow | 10 uW max | 8.08 uW | tt only | 6.28 uW |
| ramp_fast | 100 us max | 9.59 us | slow_cold | 23.0 us |
| ramp_slow | 100 us max | 15.4 us | slow_cold | 11.0 us |
| toggle_up | 100 us max | 2.98 us | slow_cold | 19.9 us |
| toggle_down | 100 us max | 7.01 us | slow_cold | 5.35 us |
| function_tt | 0.5 % max | 0.166 % | tt | 0.166 % |
| function | 0.5 % max | 0.212 % | fast_hot | 0.213 % |
| model_fast | 15 % max | 2.45 % | fast_hot | 9.70 % |
| model_slow | 15 % max | 8.11 % | slow_cold | 6.93 % |
| offset (stretch) | 4.5 mV max | 7.28 mV, missed | tt, 3 sigma, slow range | 6.58 mV, missed |
| psrr_fast (stretch) | 40 dB min | 64.3 dB | slow_cold | 64.1 dB |

The function rows now take the worst of the three ranges, sampled one
after the other from power-up (slow, then medium, then fast). Every binding
row is still met. The power rows rose by 1.8 uW, because the VBN generator
now runs four unit currents and the VBP generator two, so that the bias
lines recover quickly from a range change (design notes, section 7). The
slow range's phase margin fell by 13 deg at fast_hot, because every mirror
unit now keeps its gate on MIRD and the mirror's pole moved down towards
the slow range's crossover (design notes, section 3.6).

The same run also judges the project's own rows, which guard the findings
of the project's design review and bound the medium range and the range
changes. They are listed in the table below, on the extracted core. The
level and supply rows belong to the ramp, toggle and toggle_ranges records:
when either trips, the settling time is withheld, so a dead or unstarted
circuit fails on a measured figure instead of settling at REF.

| row | bound | worst figure | corner |
|---|---|---|---|
| pm_mid (loop_mid.pm_deg) | 55 deg min | 67.5 deg | fast_hot |
| settle_mid (step_mid.settle_us) | 10 us max | 4.02 us | slow_cold |
| power_mid (power_mid.p_uw) | 20 uW max | 18.8 uW | tt only |
| model_mid (model.error_mid_pct) | 15 % max | 6.05 % | fast_hot |
| toggle_up_quick (toggle.up_us) | 5 us max | 2.98 us | slow_cold |
| toggle_up_held (toggle.up_held) | 0.9 min | 4.06 | fast_hot |
| toggle_ranges (toggle_ranges.worst_us) | 10 us max | 7.01 us (fast to slow) | slow_cold |
| toggle_ranges_level, toggle_ranges_supply | 20 mV max, 1 min | 1.19 mV, 1.21 | fast_hot, slow_cold |
| tail_headroom (gain_fast.tail_vsd) | 0.15 V min | 0.203 V | slow_cold |
| loop_gain_fast | 68 dB min | 90.1 dB | fast_hot |
| loop_gain_slow | 68 dB min | 77.3 dB | fast_hot |
| sampler_track_fast, sampler_track_slow | 1 | 1 | every corner |
| beta_flat (fb_beta.beta_flat_pct) | 25 % max | 18.3 % | slow_cold |
| function_slow_signed | -0.5 % to 0.5 % | -0.212 % | fast_hot |
| function_mid_signed | -0.5 % to 0.5 % | -0.206 % | fast_hot |
| function_fast_signed | -0.5 % to 0.5 % | -0.207 % | fast_hot |
| ramp_fast_level, ramp_slow_level | 20 mV max | 1.00 mV, 1.19 mV | fast_hot |
| toggle_up_level, toggle_down_level | 20 mV max | 1.00 mV, 1.19 mV | fast_hot |
| ramp_fast_supply, toggle_up_supply | 8.9 uA min | 14.5 uA, 10.8 uA | slow_cold |
| ramp_slow_supply, toggle_down_supply | 1.9 uA min | 3.62 uA, 2.67 uA | slow_cold |
| model_settle_fast (model.settle_fast_us) | 5 us max | 2.79 us | slow_hot |
| model_settle_slow (model.settle_slow_us) | 40 us max | 11.3 us | slow_cold |

The supply rows read I(VDD) at the last time point of a record, where the
trapezoidal integration of the supply's capacitance makes the current ring
by up to about 2 uA from one point to the next, so they scatter more than the
settled current does.

After FAST rises, OUT now stays between 0.68 V and 0.99 V and the supply
current, averaged over 1 us, never falls below 14.8 uA at any corner,
where the gate-switched design let OUT fall to 0.58 V and the supply to
0.57 uA for about 10 us.

The verdict of that run is SIGNOFF PASS, the only verdict that is signed
off. The offset stretch row is missed; a stretch row gates nothing, and it
stands with its reason in `signoff/pending`, which `make test` prints after
the verdicts, after three recorded attempts (design notes, section 6).
Three planted circuit faults run in the same sign-off:
`start_up_sense_gate` (the gate of the start-up sense PMOS on VSS) is
caught by `ramp_slow_supply`, `range_enables_swapped` (each enable group's
true and complement lines exchanged between bias_dist and ota_core in
navy_amp) by `model_settle_fast`, the model's own settling time after it is
fitted to the faulted circuit, and `enable_groups_swapped` (the decode
drives the two enable groups the wrong way round, so the medium range runs
five slices) by `power_mid`.

The product datasheet is [doc/datasheet.rst](doc/datasheet.rst). It holds
the electrical characteristics by corner, the characterisation of the three
ranges (`make characterise`), the model's parameters and agreement at every
corner, and the long records on the model (`make burst-fast`,
`make burst-slow`, `make burst-toggle`), each table naming the run that made
it.

The curves below are from the typical corner (extracted core, tt, 1.8 V,
27 C), drawn by `make plots` from the runs of `model` (the step of the
transistors and of the fitted model in one fixture), `loop_fast`,
`loop_mid`, `loop_slow` and `noise_slow`.

![step](doc/img/step.png)

![loop gain](doc/img/loop.png)

![noise](doc/img/noise.png)

A rising full-scale step is slewed by the class-A output source (1.19 V/us
from 20 % to 80 % in the fast range at tt, `make characterise`), which is
slower than the first stage can pull OUT1 down. The driver is cut off, and
OUT overshoots to 1.06 V in the fast range, 1.09 V in the medium range and
1.07 V in the slow range (tt, model bench of the CI run) before it settles.
Settling to 0.5 mV still meets its limit at every corner.

## 4 Layout

The core (fc_stage and cs_stage with their slices, Rz replica and Cc) is
drawn by `layout/ota_core.py`, a klayout.db script that writes
`build/gds/ota_core.gds` and the picture below (`make layout`). Every
transistor has W along its row and one metal-1 riser for each terminal.
Each slice unit and its drain switch share one diffusion: the unit's gate
at the rail side, a bare shared strip, then the switch gate (0.15 um NMOS,
0.5 um PMOS), whose contact sits on the other side of the diffusion. The
switch gates of slice 0 are tied on (VDD or VSS), and the others run on
the enable tracks ENM, ENMB, ENF and ENFB.
Each row has a zone of metal-2 tracks, one a net, which run to vertical
metal-3 trunks at the left (supplies, bias and gate lines, INP) and at the
right (INN, the folding nodes, TAIL, MIRD, RZG, OUT1, OUT). The rows are
listed in the table below, from the bottom.

| row | contents | matching |
|---|---|---|
| 1 | NMOS sinks, 32 of 3/12, two half-rows facing each other | P and N units of each slice cross-coupled between the half-rows, slice 0 near the middle, a dummy at each end |
| 2 | NMOS cascodes, driver (3 fingers of 7 um), Rz replica, Rz | cascodes side by side, Rz next to Cc |
| 3 | input pair, 8 groups of 4 fingers of 7.5/0.25, in a well on TAIL with an n-tap ring | common centroid A B B A over B A A B, a dummy group at each end |
| 4 | PMOS mirror, 16 of 1.5/6, PMOS cascodes | P and N units interleaved, a dummy at each end |
| 5 | output sources, 24 of 4/2, two half-rows | slice 0 near the middle, a dummy at each end |
| 6 | tail units, 16 of 4/2, and Rz replica sources, 8 of 4/2, two half-rows | slice 0 near the middle, a dummy at each end |
| beside | Cc, one cap_mim_m3_1 of 18.5 um by 18.5 um, bottom plate on CZ | |

INP and INN reach the pair by tracks of equal length that run from trunk
to trunk as mirror images. Each NMOS row has p-taps on VSS above and below
it, and the PMOS rows share one n-well with n-taps on VDD between rows.

![layout](doc/img/layout.png)

`signoff run signoff/ota_core.toml` (part of `make test`) judges the drawn
core alone at tt, slow_cold and fast_hot. Its run in the clean-clone CI run
at commit f461b95 gave the results in the table below.

| check | result |
|---|---|
| DRC, KLayout deck of the kit and Magic's full rules | 0 errors |
| LVS, Magic and Netgen | match |
| extraction, capacitance only | 1498 fF of wiring (1384 fF at af2371f) |
| area | 15232 um2 (118 um by 129 um) |
| core_gain_slow, open-loop DC gain of the extracted core in unity feedback, slow range | 99.3 dB at fast_hot (80 dB min) |
| planted fault `pair_group_wrong_input` (an INN finger group drawn on INP) | caught by LVS |

The verdict of that run is SIGNOFF PASS.

## 5 Use

Two commands do the whole set-up on a fresh machine of this kind.

| command | what it does |
|---|---|
| `bash .ci/run` | installs the packages it uses, then runs `make test`: the tests of the scripts and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`; it fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN |
| `make` | the main job: draws the core and compiles the model, then runs the `function` bench at tt, which samples the whole amplifier from power-up through the slow, medium and fast ranges and prints its gain error |

One bench at one corner is run with `make bench BENCH=step_fast CORNER=slow_hot`.
`make layout` draws the core alone into `build/gds/ota_core.gds` and
redraws `doc/img/layout.png`; every target that simulates makes it first.
`make plots` redraws the curves above and needs matplotlib, which CI does not
install. `make model` compiles the Verilog-A model. `make characterise`
and `make burst-fast`, `make burst-slow` and `make burst-toggle` run the
characterisation and the long records outside CI; the datasheet records
their results. The three long records share one fit when they are started
together (`make burst-fast burst-slow burst-toggle -j3`), which took 24
minutes on 8 cores; `make characterise CHAR_JOBS=7` took 10 minutes.

## 6 Tools

The project needs the machine's sign-off command `signoff`, which judges the
benches at every corner and mismatch and compares the project with the
locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed
off. It runs KLayout, Magic and Netgen for the drawn core and ngspice 45 for
the benches, on the sky130A PDK under `$PDK_ROOT`. OpenVAF compiles the
Verilog-A model (`make model`), which ngspice loads as OSDI. The scripts need
Python 3 with numpy and the klayout module (pytest for the tests); CI
installs these three from PyPI.

## 7 Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block; `navy_amp.spice` is the amplifier with its bias, which the model stands for |
| `model/` | `navy_amp.va`, the Verilog-A model |
| `layout/` | `ota_core.py`, the klayout.db script that draws the core |
| `benches/` | ngspice decks, one for each figure, with the sampler and sensor fixture (`fixture.spice`, `adc_sampler.spice`); `model_*.cir` for the model fit, `char_*` for characterisation, `burst*` for the long records |
| `scripts/` | `measure.py` (settling, settling through a sequence of range changes, supply current held after a change, Tian's loop gain, integrated noise, per-range gain fit), `model_bench.py` and `model_fit.py` (the model bench), `burst.py`, `characterise.py`, the table generators and `plots.py` |
| `sweeps/` | configurations of the make targets outside CI (characterisation and bursts) |
| `tests/` | tests of the scripts; `tests/cases/` holds the inputs the project wrote itself, `tests/faults/` the planted faults |
| `signoff/` | the configurations (`navy_slice.toml` for the amplifier, `ota_core.toml` for the drawn core), the copy of the locked limits, and `pending` |
| `doc/` | the datasheet with its generated tables, the design review, the design notes and the plots |
