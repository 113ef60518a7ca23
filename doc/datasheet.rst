.. ----------------------------------------------------------------------------
.. datasheet.rst    navy_slice sensor amplifier datasheet
.. ----------------------------------------------------------------------------

=================================================
navy_slice micropower gain-of-4 sensor amplifier
=================================================

1 Description
=============

navy_slice is a non-inverting amplifier with a gain of 4 for SKY130 that
carries a resistive gas or humidity sensor (20 kOhm) into the sampling switch
and 2 pF capacitor of a SAR ADC::

    OUT = REF + 4 (INP - REF),   REF = 0.6 V,   OUT from 0.35 V to 0.85 V

It is a two-stage Miller amplifier (PMOS-input folded cascode, NMOS
common-source output stage with a tracking nulling resistor) closed by a
string of 16 res_high_po units with MIM capacitors across both legs. Every
current source is split into 8 equal slices of 250 nA. The slow range runs
on one slice for always-on monitoring, the medium range on four, and the
fast range, eight times quicker than the slow one, on all eight. Every
unit keeps its gate on its bias line and is switched by a series device at
its drain, so the amplifier keeps running through a range change. The
driver and its Rz replica are sliced with the source, so OUT1 keeps one
level in every range, and an output clamp referenced to the replica holds
OUT1 about 0.41 V below that level when the input is overdriven. Four
choppers in the first stage, set by the pin CHOP, flip the sign of its
offset between conversions (section 2.1). The block diagram is given
below.

::

      +-----------+  IREF  +--------------------------+   FAST, MID
      | bias_ref  |------->| bias_dist                |<-------------
      +-----------+        |                          |<------------- CHOP
                           +--------------------------+
                              | VBP VBN VCP VCN ENM ENMB ENF ENFB CH CHB
             +----------------v------------------------+
  INP ------>| ota_core                                 |----+----> OUT
  FB  ------>| chopped folded cascode, Miller stage,     |    |
             | 8 slices                                 |    |
             +-----------------------------------------+    |
                 ^          navy_amp = bias + core          |
                 |   +-------------------------------+      |
                 +---| fb_string  12 over 4 x 150 k  |------+
                     +-------------------------------+
                                   |
  REF -----------------------------+

2 Pins
======

The pins of navy_slice are listed in the table below.

====  =========  =================================  ==============================================
pin   direction  level                              function
====  =========  =================================  ==============================================
VDD   supply     1.62 V to 1.98 V                   supply
VSS   supply     0 V                                ground and substrate
INP   input      0.5375 V to 0.6625 V               sensor, through 20 kOhm
REF   input      0.6 V                              reference through 1 kOhm, bottom of the string
OUT   output     0.35 V to 0.85 V                   to the ADC sampling switch and 2 pF
FAST  input      CMOS, static                       1 selects the fast range (8 slices)
MID   input      CMOS, static                       with FAST = 0, 1 selects the medium range (4 slices)
CHOP  input      CMOS, changed between conversions  0 selects the straight state and 1 the crossed one. The chip averages each pair of samples taken in the two states
====  =========  =================================  ==============================================

Both range pins low select the slow range (1 slice). The range pins may
change at any time, and the output settles within 0.5 mV of its final value
within the specification's 100 us after any change (section 4). A change
into the slow range settles later with OUT near the bottom of its range
than in the toggle records of section 6, and on some mismatch samples at
the slow corners it takes longer than 10 us.

2.1 Chop mode
-------------

Four choppers in the first stage flip the sign of every offset source of
the input pair, the sinks and the mirror while the signal keeps its own.
They sit at the pair's gates, at the pair's drains and the sinks' drains
against the folding nodes, and at the mirror's drains. Two inverters in
bias_dist make the phases CH and CHB from CHOP. No clock runs inside the
IP. The chip sets CHOP between conversions, takes one sample in each
state, and averages each pair of samples, so the offset cancels and the
low-frequency noise is reduced. CHOP works in every range.

The offset of each state and the chopped residual are given in the table
below, from the offset bench (operating points at INP = REF in both
states) over its 30 fixed-seed mismatch samples at tt, in the clean-clone
CI run at commit 131857b with every block extracted. The 3 sigma figures
are the bounds about the mean.

======================  ============  =================  ===============
offset                  range         mean, sigma        3 sigma bounds
======================  ============  =================  ===============
CHOP low                slow          -0.50, 1.23 mV     -4.20, 3.20 mV
CHOP high               slow          0.54, 1.21 mV      -3.09, 4.17 mV
worse of the two        slow          -0.09, 1.37 mV     -4.22, 4.03 mV
half the sum            slow          0.02, 0.064 mV     -0.17, 0.21 mV
CHOP low                fast          -0.11, 1.01 mV     -3.15, 2.93 mV
CHOP high               fast          0.22, 0.94 mV      -2.59, 3.03 mV
half the sum            fast          0.06, 0.18 mV      -0.47, 0.58 mV
======================  ============  =================  ===============

The worse state is the offset that the IP delivers, and it is the figure
of the specification's offset row (4.22 mV against 4.5 mV).
The half sum is what the pair average leaves. What stays is the part that
no chopper reaches: the cascodes, divided by the pair's intrinsic gain,
the second stage, divided by the first stage's gain, and a systematic part
from the different voltages of the two folding nodes.

After a flip, OUT settles within 0.5 mV in 4.0 us in the slow range and
1.5 us in the fast range at worst over the corners, and in 3.7 us and
1.3 us on 10 mismatch samples at tt (``chop_settle_slow`` and
``chop_settle_fast`` in section 4), far inside a conversion period of the
slow range. The long record of section 9 shows the pair average on a
1000-sample slow burst.

3 Operating conditions
======================

Every figure of this datasheet holds over the conditions in the table below.
The corners used by the sign-off are tt (1.8 V, 27 C), slow_cold (ss,
1.62 V, 0 C, high resistor and capacitor corner), slow_hot (ss, 1.62 V,
85 C, high) and fast_hot (ff, 1.98 V, 85 C, low).

========================  ==========================================
condition                 range
========================  ==========================================
supply                    1.62 V to 1.98 V
temperature               0 C to 85 C
sensor source resistance  20 kOhm
reference                 0.6 V through 1 kOhm
load                      kit CMOS sampling switch and 2 pF MIM
========================  ==========================================

4 Electrical characteristics
============================

The table below holds every row of the specification and the project's own
rows, at each of the four corners. It is generated by
``scripts/datasheet_tables.py`` from ``spec/values.csv`` and
``spec/table.md`` of the sign-off run named in its first lines, where
``build/ci_run/navy_slice`` is a copy of ``build/signoff/navy_slice`` from
the clean-clone run of ``bash .ci/run`` at commit 131857b. In that run
ota_core, fb_string, bias_ref and bias_dist are Magic's extractions of
their layouts (capacitance only), and signoff labels the rows
"configured". The model rows compare the Verilog-A model with those
transistors. Gain and offset rows give the mean
and 3 sigma bounds of 30 fixed-seed mismatch samples. The locked rows of
the function bench still speak of both ranges; their figure is the worst
of the three.

.. include:: tables/electrical.rst

5 Characterisation
==================

The table below is generated by ``scripts/characterise.py`` from the runs of
``make characterise``, which measures the three ranges at the four corners
with every block extracted. It is not part of CI, and its first lines name
the run.

.. include:: tables/characterisation.rst

6 Typical curves
================

The curves below are drawn by ``make plots`` at commit 131857b, at tt,
1.8 V and 27 C with every block extracted. The step is the model bench's
own record, with the transistors and the fitted model in the same fixture.

.. image:: img/step.png

.. image:: img/loop.png

.. image:: img/noise.png

A rising full-scale step is slewed by the class-A output source, which is
slower than the first stage can pull OUT1 down, so the driver is cut off
for a moment. The Miller capacitor of about 1.5 pF keeps OUT1 above ground
and the overshoot small. In the model bench's record at tt OUT peaks at
0.863 V in the fast range, 0.907 V in the medium range and 0.953 V in the
slow range, and the fast range's overshoot over its final value is
32.1 mV at worst over the corners (``step_overshoot_fast``, fast_hot, in
the clean-clone CI run at commit 131857b). The settling after the peak is
set by the feedback string's residual, which does not scale with the
range. The rising step of ``step_fast`` at tt is given below.

.. image:: img/overshoot.png

The driver and its Rz replica switch with the slices, so OUT1 keeps one
level in every range (590.8 mV, 596.2 mV and 597.0 mV in the slow, medium
and fast ranges at tt). A change of range still moves OUT, because the
first stage's switched units trade their channel charge with the folding
nodes and the mirror. The table below gives OUT's lowest and highest
distance from its final value after FAST rises and after it falls, from
the toggle records of the same CI run.

=========  ===================  ===================
corner     FAST rises           FAST falls
=========  ===================  ===================
tt         -95.5 / +64.7 mV     -19.9 / +45.9 mV
slow_cold  -75.8 / +108.3 mV    -42.1 / +36.2 mV
slow_hot   -91.7 / +64.4 mV     -31.6 / +47.0 mV
fast_hot   -129.1 / +67.7 mV    -31.0 / +61.9 mV
=========  ===================  ===================

With OUT at 0.85 V on a nominal die, OUT settles within 0.5 mV in 3.0 us
after FAST rises and in 7.6 us after it falls at worst (slow_cold), and the
six changes between the ranges settle in 7.6 us or less at every corner
(``toggle_ranges`` in section 4).
OUT through the six changes of ``toggle_ranges`` at tt is given below.

.. image:: img/ranges.png

7 Layout
========

Every block is drawn by a klayout.db script of its own in ``layout/``,
and ``layout/navy_slice.py`` places the four blocks and draws the straps
between them as straight metal-2 and metal-3 segments. The core sits at
the lower left and the string beside it, mirrored so that its FB and OUT
ports face the core's INN and OUT trunks. bias_dist sits above the core
with its line stubs on the core's trunks, and bias_ref above bias_dist.
The remaining straps meet in a channel of metal-2 tracks above the core,
where a VSS track runs between FB and OUT. The macro measures 227.6 um by
285.2 um (64925 um2), and its pins lie on metal at its edge, as listed in
the table below.

===============  =======  ===============================
pin              layer    edge
===============  =======  ===============================
VDD, VSS, INP    metal 2  left, in the channel above the core
OUT, REF         metal 2  right, in the channel
FAST, MID, CHOP  metal 3  top, beside bias_ref
===============  =======  ===============================

.. image:: img/navy_slice.png

``make views`` writes the LEF abstract ``build/lef/navy_slice.lef`` with
Magic, with every pin's direction and the rest of the metal as
obstruction. ``views/navy_slice.v`` is a black-box Verilog module with the
same ports for a digital top level.

The blocks and their matching are given in the table below.

=========  =================  ==============================================
block      size               matching
=========  =================  ==============================================
ota_core   127.2 x 165.6 um   input pair as a 2 by 4 common centroid in its
                              own well on TAIL; slice 0 near the middle of
                              every sliced array, a dummy at each end; each
                              slice unit shares its diffusion with its
                              drain switch; driver and Rz replica units in
                              one row mirrored about slice 0, each driver
                              unit between its replica unit and its charge
                              dummy; the gate chopper centred on the
                              pair's axis, the other choppers as mirror
                              images about it
fb_string  96.7 x 122.8 um    16 units in one row (A A A B B A A A A A A B
                              B A A A), each three strips over a well of
                              its own at one pitch, a dummy at each end;
                              MIM units in one row with the top-leg unit
                              second; p-tap ring on VSS
bias_ref   60.3 x 63.3 um     1 : 8 NMOS pair as a 3 by 3 array with the
                              unit in the middle; mirror devices side by
                              side with dummies; R_S as 40 strips in a row
                              with a dummy strip at each end
bias_dist  158.9 x 49.3 um    generator units in rows by type, each with its
                              always-on switch; decode and CHOP buffer apart;
                              the lines' charge dummies and MOS capacitors
                              in rows beside the decode
=========  =================  ==============================================

Each block and the macro have a sign-off configuration of kind analog,
which runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic
and Netgen) and extraction, and one row on the block alone at tt,
slow_cold and fast_hot. Their results in the clean-clone CI run at commit
131857b are given in the table below. Every one of these verdicts was
SIGNOFF PASS.

================  ======  =======  ===========================  ===================
configuration     DRC     wiring   own row                      worst figure
================  ======  =======  ===========================  ===================
ota_core          0, LVS  2040 fF  core_gain_slow, min 80 dB    102.9 dB (fast_hot)
fb_string         0, LVS  969 fF   beta_flat, max 25 %          17.7 % (slow_cold)
bias_ref          0, LVS  285 fF   iref, 0.7 uA to 1.45 uA      0.813 to 1.342 uA
bias_dist         0, LVS  733 fF   line_move, max 2 mV          0.091 mV (fast_hot)
bias_dist         0, LVS  733 fF   enable_edge, max 100 ns      8.74 ns (slow_cold)
navy_slice_macro  0, LVS  4078 fF  macro_settle_fast, max 5 us  3.31 us (slow_cold)
================  ======  =======  ===========================  ===================

In that table 0, LVS stands for no DRC error and an LVS match. The string
loads OUT with 0.668 pF to VSS at every corner, against the output load
of about 3 pF that the loop budget assumes. On the whole extraction of the
macro, with its straps, the fast step settles 0.018 us to 0.020 us later
than with the four blocks extracted apart (2.282 us against 2.263 us at
tt). The planted layout faults ``pair_group_wrong_input`` (an INN finger
group of the input pair drawn with the P side's gate and drain) and ``string_unit_wrong_leg`` (a
bottom-leg unit of the string wired into the top leg) are caught by LVS.

.. image:: img/ota_core.png

8 Verilog-A model
=================

``model/navy_amp.va`` stands for navy_amp, the amplifier with its bias and
without the string. ``make model`` compiles it with OpenVAF into
``build/model/navy_amp.osdi``. Its equations are

- first stage: i1 = I1 tanh(gm1 (V(INP) - V(INN)) / I1), through a
  first-order lag tau1 (the folding nodes) into node X, half of it directly
  and half behind the mirror's pole tmir; X holds R1 and C1 to ground and
  Cc in series with Rz to OUT;
- Rz is a triode NMOS whose gate sits one replica Vgs above OUT1's rest,
  so its conductance follows the channel charge q = ln(1 + e^(v/2)) as
  g ~ q (1 - e^-q) (EKV), with the channel's inversion level at rest taken
  from the driver's fitted gm/Id. It grows about sevenfold while OUT1
  falls in a rising step;
- X is held between X_low (fitted, down to -0.3 V) and VDD - 0.3 V by
  smooth clamps;
- the driver sinks Isrc softplus((V(X) - Vt)/Vk) / softplus((X0 - Vt)/Vk),
  which falls to zero below its knee Vt and has the slope gm2 at rest; the
  class-A source gives Isrc; both fall off within 0.1 V of the rails;
- Ro (referred to 0.6 V) and Co at OUT, C_in from each input to ground,
  and between the inputs C_diff plus C_lag behind a first-order high-pass
  of time constant t_lag (the pair's gate-source capacitance, bootstrapped
  by TAIL only below TAIL's corner). C_lag may be negative where the gates
  sit behind the chopper's switches, and C_diff + C_lag stays at or above
  zero, so the model stays passive;
- an input offset for each range, added to V(INP) - V(INN) at the first
  stage, vos s + vres, where s is +1 with CHOP low and -1 with CHOP high
  (a tanh of V(CHOP) against half the supply), so that vos flips with
  CHOP and vres does not;
- white and 1/f input noise (en, corner frequency) for .noise;
- two range states, internal nodes with ddt, follow FAST and MID with the
  time constant trange and weigh the slow, medium and fast value of every
  parameter, so one instance runs every range change;
- switching charge: each enable group (slices 1 to 3, slices 4 to 7) has
  a state that follows its enable through two lags of the group's delay
  tq, and while it moves it carries the charge qx into X, qout into OUT
  and qmir onto the mirror's gate, each with its own value for the group
  switching on and off.

The ``model`` bench of the sign-off fits the model at each corner to the
transistors at navy_amp's terminals: open-loop gain and output impedance
(gm1, R1, C1, tau1, tmir, gm2, Ro, Co, Rz, with Cc from the drawn MIM), the
closed-loop current into INN (C_in, C_diff, C_lag, t_lag), .noise (en,
corner), a record through slow, medium, fast and slow (supply currents,
I1, trange) and the 0.35 V to 0.85 V step (Isrc from the rising slope, X's
lower clamp from the peak) and the operating points at INP = REF in both
CHOP states (vos and vres, as half the difference and half the sum). The
switching charges and delays come from a record of their own
(``benches/model_charge.cir``), in which the amplifier is closed at a gain
of 2 and the enable groups are switched one at a time and then together,
so the record that judges the model is not the one it was fitted to. The
bench then runs ``step_fast``, ``step_mid``, ``step_slow`` and the range
toggle on both views in the same fixture (real string, sensor and
reference sources, kit sampler). The tables below are generated by
``scripts/model_table.py`` from the command logs of the sign-off run named
in their first lines.

.. include:: tables/model.rst

In the clean-clone CI run at commit 131857b the model's settling time
agrees with the transistors' within 7.8 % in the fast range and 6.5 % in
the slow range at every corner, against 15 %. In the medium range it
agrees within 12.2 % at tt, slow_cold and slow_hot, but at fast_hot it
settles in 1.61 us against the transistors' 2.17 us (25.7 %), so the own
row ``model_mid`` is open (section 10). Its rising step peaks up to 33 mV
lower than the transistors', because its X falls at once where the
transistors' OUT1 lags by about 20 ns and keeps sinking during the slew.
The fitted offsets follow the transistors' within 0.3 uV in both CHOP
states (the last rows of each range in the table above). A nominal die has
no offset to flip, so the fitted part that follows CHOP is zero, and the
part that stays is the systematic offset of the corner, 25 uV to 281 uV in
magnitude.

Through a range change the model carries the switching charge of each
enable group, fitted to its own record. In the bench's toggle record (a
gain of 4, MID high before FAST rises, both falling together), OUT moves
after FAST rises and after it falls by the amounts in the table below, on
the model and on the transistors, from the same run.

=========  ====================  ====================  ===============
corner     model, rise and fall  transistors           model_toggle
=========  ====================  ====================  ===============
tt         52.1, 37.9 mV         41.2, 46.0 mV         26.5 %
slow_cold  54.0, 39.0 mV         82.2, 42.9 mV         34.3 %
slow_hot   47.6, 38.5 mV         48.2, 47.0 mV         18.1 %
fast_hot   64.5, 54.8 mV         53.3, 62.3 mV         21.0 %
=========  ====================  ====================  ===============

``model_toggle`` is missed at tt and slow_cold (section 10), so range
changes are judged on the transistors, and the long record with a toggle
(section 9) also runs an excerpt on the extracted blocks. Section 3 of
the design notes records the attempts made.

9 Long records
==============

The 1000-sample bursts run on the fitted model at tt through the whole
fixture, with the sampler clocked (2 us hold), as make targets outside CI.
The sensor level is drawn at random across the input range for every
sample and moves in the track phase. ngspice devices are silent in a
transient, so the amplifier's input noise is a seeded PWL source shaped
from the model's .noise density (seed 1), and every noise figure is an
estimate from .noise. Errors are taken against REF + 4 (INP - REF) with INP
the noiseless sensor level.

The main figures are summarised in the table below; the full results
follow it. They come from ``make burst-fast``, ``make burst-slow``,
``make burst-toggle`` and ``make burst-chop`` at tt, run at commit 131857b
on the model fitted to the design with every block extracted. The string
in the model records is its extraction too.

================  =================  ============================  ================================
record            error rms, worst   sample noise, estimate        other
================  =================  ============================  ================================
burst-fast        0.449, 1.446 mV    0.275, 0.275 mV               gain error -0.156 %
burst-slow        0.418, 1.431 mV    0.297, 0.294 mV               gain error -0.166 %
burst-toggle      0.444, 1.249 mV    0.275, 0.272 mV (fast part)   no sample lost after FAST rises
excerpt (20)      0.533, 0.920 mV    on extracted transistors      0.058 mV largest difference
toggle excerpt    samples 496-515    on extracted transistors      no sample lost, 0.0042 mV worst
burst-chop        see below          0.074 mV at the input         pair averages of 500 pairs
================  =================  ============================  ================================

In burst-toggle the clock changes from 80 us to 10 us at sample 500, and a
sample counts as lost while it differs by more than 0.5 mV from a record of
the same input and noise with FAST held high. The model's own record loses
no sample. It carries the switching charge of each enable group, and in
the fit's toggle record (gain of 4, MID high before FAST rises, both
falling together) its OUT moves by 53.8 mV after FAST rises and 38.5 mV
after it falls, where the transistors' OUT moves by 41.2 mV and 46.0 mV.
Because ``model_toggle`` is open (section 8), ``make burst-toggle`` also
runs samples 496 to 515 on the four extracted blocks, once with the
toggle and once with FAST high from the excerpt's start, with the same
input and noise. The transistors lose no sample either. The first fast
sample, read 9 us after FAST rises, differs from the reference by
0.0024 mV, and no later one by more than 0.0042 mV. The sampled noise is
about 0.27 mV rms in the fast range and 0.30 mV in the slow range, because
the closed-loop transfer to HOLD falls only as the gain-bandwidth over
frequency and noise up to about 20 MHz reaches the sample. The PWL source
carries the amplifier's noise only. The whole .noise at HOLD, with the
string, the sensor and reference resistors and the sampler switch, is
0.581 mV (fast) and 0.502 mV (slow) on the model.

burst-chop runs the slow range with CHOP flipped between conversions, each
input level held for a pair of samples, the first with CHOP low. Its model
carries the offset of the worst of the offset bench's 30 samples at tt on
the extracted blocks (sample 30: -2.61 mV with CHOP low, +2.79 mV with
CHOP high), split into the part that CHOP flips (-2.70 mV) and the part
that it keeps (+0.09 mV). Referred to the input, the single samples err
with a standard deviation of 2.70 mV (3.08 mV worst), the offset of each
state, and the pair averages with 0.077 mV about a mean of 0.103 mV
(0.289 mV worst), the kept part with the noise. The model's noise source
sits in series with the sensor, so CHOP does not flip its 1/f part, which
the chopped transistors would cancel, and the model flips its offset
without the switches' charge. The error histogram of burst-fast is given
below.

.. image:: img/burst_hist.png

.. include:: tables/bursts.rst

10 Open items
=============

The items below are own rows of the project, listed with their reasons in
``signoff/pending``, so the verdict for navy_slice is SIGNOFF OPEN. Every
row of the specification is met. The figures are from the clean-clone CI
run at commit 131857b, with every block extracted.

- ``toggle_excursion`` and ``toggle_ranges_excursion`` (50 mV): OUT moves
  by 129 mV at fast_hot after a change into the fast range, and by 92 mV
  to 109 mV at the other corners. The first stage's switching charge is
  nearly all of it. Seven attempts at that charge are recorded in section
  10.6 of the design notes.
- ``model_mid`` (15 %): 25.7 % at fast_hot, met at the other corners.
  It was met at every corner before the output stage was sliced. The
  model lacks the early lag of OUT1 and its continued fall during the
  slew (design notes, section 3.9).
- ``model_toggle`` (25 %): 34.3 % at slow_cold and 26.5 % at tt (design
  notes, section 3.8).
