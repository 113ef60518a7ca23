.. ----------------------------------------------------------------------------
.. design_review.rst    review findings on the navy_slice plan
.. ----------------------------------------------------------------------------

=========================
navy_slice design review
=========================

1 Findings
==========

The plan was checked case by case, at the corner where each case is worst,
before any circuit was drawn. Each finding below gives the failing case,
its severity, the fix taken into the design, and the row or figure that now
runs in CI and would show the fault again. The severities
are ``serious`` (a limit of the specification is missed) and ``minor``.

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ss, 1.62 V, 0 C, fast range, INP = 0.6625 V. A long input pair needs
       0.86 V to 0.98 V of Vsg at 2 uA, so the tail slice keeps 0.01 V to
       0.13 V, the tail current falls at the top of the range and the gain
       slope and the settling time both suffer.
     - serious
     - Short, wide input pair (L of 0.18 um to 0.25 um, W/L of 400 or more),
       n-well on the common source, tail slices in weak inversion.
     - ``gain_fast``, the own row ``tail_headroom`` (0.15 V minimum of
       ``tail_vsd``) and ``settle_fast`` at slow_cold
   * - R2
     - Every corner. The poly-to-substrate capacitance of the string (about
       23 fF a unit) exceeds a small top MIM, so the feedback factor sags at
       1 MHz to 3 MHz and the step carries a slow residual.
     - serious
     - Body pins of the top leg on OUT and of the bottom leg on REF. The
       residual left is longer than the 1.8 us planned (design note 1.9),
       and the whole loop still settles in 2.88 us at the slowest corner.
     - ``settle_fast``, ``pm_slow`` and the own row ``beta_flat`` (25 %
       maximum, where bodies on the substrate read about 55 %)
   * - R3
     - ff, 1.98 V, 85 C, slow range. A weak-inversion driver puts OUT1 at
       0.29 V to 0.33 V, which is less than the sink slice and the NMOS
       cascode need, so the open-loop gain falls below 80 dB.
     - serious
     - Driver sized for Vgs of 0.37 V or more at that corner.
     - ``gain_slow`` at fast_hot and the own row ``loop_gain_slow`` (68 dB
       minimum of the DC loop gain that ``loop_slow`` prints)
   * - R4
     - A reference that never starts leaves OUT held at REF by the string,
       inside the output window and constant, so a settling figure reads
       near zero and passes.
     - serious
     - The ramp and toggle figures are printed only when the final output
       lies within 20 mV of REF + 4 (INP - REF) and the supply current at
       the end of the record is at least half its budget. Both quantities
       are printed as figures of their own and judged by own rows, so a
       dead circuit fails on a measured value. INP is set for OUT = 0.85 V,
       away from REF.
     - ``ramp_fast``, ``ramp_slow``, ``toggle_up``, ``toggle_down``, their
       own ``_level`` and ``_supply`` rows, and the planted fault
       ``start_up_sense_gate``, which ``ramp_slow_supply`` catches
   * - R5
     - A clocked sampler kicks OUT by 0.6 mV to 0.9 mV at every edge, and in
       .op, .ac and .noise a pulse that starts low leaves the 2 pF
       disconnected, so the phase margin reads about 10 deg high.
     - serious
     - Every bench but ``function`` holds the sampler in track with static
       gate levels and measures on the sampling capacitor. The loop benches
       print the gate state.
     - ``pm_fast``, ``pm_slow``, ``settle_fast``, ``settle_slow`` and the
       own rows ``sampler_track_fast`` and ``sampler_track_slow``
   * - R6
     - Minor budget slips: sampler charge injection, gm/Id of the input pair
       taken from the kit, budgets written at tt rather than at the binding
       corner, and the CPU time of the whole run.
     - minor
     - NMOS switch of 4 um or less balanced by the PMOS, Cc about 0.7 pF,
       Rbot of 600 kOhm, noise budget written at slow_hot.
     - ``function_tt``, ``function``, ``gain_fast`` and ``gain_slow`` at
       fast_hot, ``noise_slow`` at slow_hot

2 Second review
===============

A second reading of the plan against the specification found two more
cases. Both held for the plan as written and are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The error rows have a maximum only. A sampled gain of 3.92 (-2 %)
       passes a 0.5 % maximum if the figure is signed, and one slope fitted
       over both ranges lets +1 % in one range cancel -1 % in the other.
     - serious
     - The function figure is the larger absolute slope error of two
       separate fits, one for each range. The model figures will be
       absolute errors too.
     - ``function_tt``, ``function``, the own rows
       ``function_slow_signed`` and ``function_fast_signed`` (each range's
       signed error bounded both ways), and the tests of the measurement
       script
   * - C2
     - A model of two poles, slew and swing settles in about 0.8 us in the
       fast range at tt, where the transistors also carry the feedback
       network's residual of about 1.5 us, so the model reads about 45 %
       fast against a 15 % limit.
     - serious
     - The model will be the open-loop amplifier alone, closed through the
       string's resistors, MIMs, parasitics and input capacitance, with
       values taken from the block runs.
     - ``model_fast``, ``model_slow``; the model bench closes the fitted
       amplifier through the real string and fixture at every corner

3 Review of the first cut and of the layout and model plan
==========================================================

The first cut was read as netlists and waveforms, and the plan for the
layout and the model was checked case by case against the kit's rule and
model files. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R7
     - Fast range, a rising full-scale step. A model whose first-stage node
       has no limit winds that node down by volts while the class-A source
       slews OUT, so the model rises at about half the transistors' rate
       and overshoots far past 1.05 V on recovery. Its settling time is 20 %
       to 65 % off the transistors', against a 15 % limit.
     - serious
     - The model holds the first-stage node in OUT1's real range with
       smooth clamps, lets the driver current fall to zero below its
       threshold, and takes the clamp level, the source current and the
       input capacitance at FB from the transistors at the same corner.
       The model bench prints the rising slope and peak of both views.
     - ``model_fast`` and ``model_slow`` at every corner, and the printed
       slope and peak. Clamping X was not enough: the model also needed a
       capacitance between the inputs that appears above TAIL's corner
       (design notes, section 3.2)
   * - R8
     - The planned rows of 48 PMOS units of 4/2 and of 34 NMOS sinks of 3/12
       do not fit in a block of about 110 um in either orientation.
     - serious
     - The output source units have rows of their own, and every unit
       array (sinks, tail and replica sources, output sources) is folded
       into two half-rows that face each other across their track zones.
       Every array has W along the row, one orientation within each
       matched array. The core is 120 um by 126 um with the Miller
       capacitor beside the arrays.
     - DRC and LVS of ``ota_core`` in ``signoff/ota_core.toml``, and its
       ``ota_core.area_um2`` figure
   * - R9
     - A rising full-scale step overshoots to about 1.05 V in both ranges,
       because the class-A source slews OUT more slowly than the first
       stage cuts the driver off.
     - minor
     - None required, because settling meets its limit at every corner.
       No clamp or class-AB source was tried in this cut.
     - ``settle_fast`` and ``settle_slow``; the slope and peak that the
       model bench prints
   * - R10
     - A driver drawn as fingers of 3.5 um or 5.25 um instead of one 21 um
       device falls into another model bin, OUT1 rises by about 30 mV, and
       an unfingered replica no longer copies the driver's Vgs.
     - minor
     - The schematic carries the fingers that the layout draws. The driver
       is three fingers of 7 um and its replica one finger of 7 um, both in
       the bin of W of 7 um and more; each input-pair group is four
       fingers of 7.5 um, in the same bin as the 30 um device it replaces.
     - ``pm_fast`` and ``pm_slow`` on the extracted core, and the LVS match

4 Review of the landed amplifier and of the range changes
=========================================================

The landed amplifier was read as netlists and waveforms, in particular the
toggle records of a sign-off run on the extracted core at every corner,
and the plan for series-switched slices and a medium range was checked case
by case. The findings that the range work covers are listed in the table
below. The findings on the drawn string and the macro are in section 5.
Those on the chopped input stage are in section 6, and R13 on the output
clamp is in section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - Toggle bench on the extracted core, FAST rising with OUT at 0.85 V.
       OUT falls to 0.578 V to 0.607 V and I(VDD) to 0.57 uA to 1.04 uA for
       about 10 us at every corner, because the switched units' gates rest
       at their off rail and share about 2.4 pC with the bias lines when
       they close. ``toggle_up`` still met 100 us (19.9 us at worst), but a
       burst loses the first samples after a toggle.
     - serious
     - Every unit keeps its gate on its line and is switched by a series
       device at its drain (design notes, section 7), slice 0 and the
       generator units carry the same switch always on, and the VBN and
       VBP generators run four and two units.
     - ``toggle_up_quick`` (5 us), ``toggle_up_held`` (0.9) and
       ``toggle_ranges`` (10 us) at every corner on the extracted core;
       the transistor excerpt of ``make burst-toggle``
   * - R16a
     - Series switches in the slices alone. A 10 mV source drop in a
       weak-inversion slice that its generator does not share costs 14 %
       to 19 % of the slice's current.
     - minor
     - Every generator unit in bias_dist carries an always-on twin of its
       slices' switch, and slice 0 carries one too. The switches sit at
       the drains, so their drop no longer sets the current, and the twins
       keep every unit's surroundings alike.
     - ``power_slow``, ``power_mid``, ``power_fast``, ``settle_fast``,
       ``settle_mid``, ``settle_slow``
   * - R16b
     - ``toggle_up_held`` as the lowest instantaneous supply current reads
       the current that the FAST edge draws into the decode and the switch
       gates, and the trapezoidal ringing of I(VDD) from one time point to
       the next.
     - minor
     - The figure is the lowest average over any 1 us window from 1 us
       after the edge, over the slow range's current in the 1 us before
       it (``measure.py held``).
     - ``toggle_up_held``
   * - R16c
     - Two of the six changes between slow, medium and fast (medium to
       slow, fast to medium) were covered by no settling row, and a change
       of two pins was timed from the first edge.
     - minor
     - One record runs all six changes, each timed from its last pin
       edge, and the worst is bounded.
     - ``toggle_ranges``, with its level and supply guards
       ``toggle_ranges_level`` and ``toggle_ranges_supply``

5 Review of the plan for the whole IP drawn
===========================================

The plan to draw fb_string, bias_ref and bias_dist and to sign off the
macro was checked case by case against the landed netlists and the kit's
Magic and netgen set-up. The findings that this work covers are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - The macro's LVS schematic is navy_slice with navy_amp, and both held
       estimated wire capacitors for the straps. An ideal element fails
       LVS, so the macro configuration would fail in CI.
     - serious
     - navy_amp and navy_slice lose every capacitor. The blocks abut, so
       each strap is a few straight segments, and the fast step runs on
       the whole extraction with the straps.
     - LVS of ``signoff/navy_slice_macro.toml`` and its own row
       ``macro_settle_fast`` at tt, slow_cold and fast_hot
   * - R15
     - fb_string had the ports OUT, FB and REF alone. Magic gives a cell
       with no substrate tap a floating substrate node, so the wells on OUT
       and REF would sit in series between them instead of loading each
       to ground, and the loop benches would see too light a load.
     - serious
     - A VSS port and a p-tap ring on VSS around the string, in the
       schematic and the layout. The string's configuration prints the
       extracted capacitance from OUT to VSS (0.668 pF).
     - ``beta_flat`` and ``out_vss_pf`` in ``signoff/fb_string.toml``;
       ``pm_fast`` on the extracted string
   * - R16d
     - The string's A and B units in shared well islands would give the B
       units other surroundings than most A units.
     - minor
     - One well a unit at one pitch, every unit folded alike, a dummy unit
       at each end.
     - LVS of ``signoff/fb_string.toml``, ``beta_flat``; the planted fault
       ``string_unit_wrong_leg`` is refused by LVS
   * - R18a
     - The gain benches probed the tail unit by its extracted name
       (``xfc_t0a``), so ``signoff sim ... gain_fast --schematic`` failed.
     - minor
     - The probed node is the net TAIL_UNIT of ota_core, and the layout
       labels it with that name.
     - ``signoff sim signoff/navy_slice.toml gain_fast --corner tt
       --schematic``, and ``tail_headroom`` on the extraction
   * - R18b
     - The supply guards read I(VDD) at the last time point of a record,
       where the supply's ringing scatters it by about 2 uA.
     - minor
     - The guards take the mean of I(VDD) over the last microsecond of
       their record, with their bounds unchanged.
     - the supply rows of ``ramp``, ``toggle`` and ``toggle_ranges``, and
       the tests of ``measure.py settle``

6 Review of the plan for the chopped first stage
================================================

The plan for the chopper was checked case by case against the landed
netlists, with the offset of each CHOP state worked through from the
figures of the offset row. The findings that this work covers are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - The first form of the plan took the offset figure as half the sum
       of the two CHOP states. The cancellation needs the chip to average
       each pair of samples, outside the IP, and in either state OUT still
       carries the whole offset, so the specification's row would read met
       with the IP's offset unchanged.
     - serious
     - ``vos_mv`` stays the offset that the IP delivers, the worse of the
       two states. The chopped residual is the own row ``vos_chop_mv``
       (0.5 mV at 3 sigma, slow range). The per-state offset was reworked
       with the first stage's areas and Cc together (design notes,
       section 6, attempt 4).
     - the offset stretch row (``offset.vos_mv``), ``vos_chop_mv`` on 30
       samples at tt, and the planted fault ``chopper_phases_tied``, which
       ``vos_chop_mv`` catches
   * - R16e
     - A nominal die has almost no offset to flip, so a settling row
       after a CHOP flip would pass without a step to settle.
     - minor
     - The flip rows also run on 10 mismatch samples at tt, where the flip
       moves OUT by eight times the die's chopped offset.
     - ``chop_settle_slow_mismatch`` and ``chop_settle_fast_mismatch``,
       beside ``chop_settle_slow`` and ``chop_settle_fast`` at every
       corner

7 Review of the range changes and of the sliced second stage
============================================================

The range changes of the landed design were read from the toggle records
of a clean-clone sign-off run at four corners, from a rerun of the tt
record with the inner nodes saved, and from short trials on copies of the
cells. The plan for the sliced second stage was then checked case by case.
The findings that this work covers are listed in the table below, with R9
and R13 of the earlier reviews, which it closes. Two rows stay open, and
``signoff/pending`` carries them with their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - A rising full-scale step overshoots by about 0.1 V to 0.2 V, and
       with the driver sliced by 110.8 mV at tt and 126.6 mV at fast_hot
       in the fast range.
     - minor
     - Miller capacitor of about 1.5 pF, after six recorded attempts
       (design notes, section 10.2). The overshoot is now 11.7 mV at tt
       and 29.9 mV at fast_hot.
     - own row ``step_overshoot_fast`` (100 mV at every corner), with
       ``settle_fast`` and the phase-margin rows
   * - R13
     - An output clamp that does not switch with the range breaks the
       slow range's gain or never acts in the fast range, because OUT1
       sat at different levels in the two ranges.
     - serious
     - The driver is sliced, so OUT1 keeps one level in every range, and
       the clamp is referenced to 16 replica diodes at the driver units'
       density, about 0.41 V below OUT1. It leaks some 30 pA at rest.
     - ``gain_slow`` and ``gain_fast`` at fast_hot with mismatch,
       ``drive_level_spread``, ``step_overshoot_fast``
   * - R17
     - A range change throws OUT by 176 mV to 338 mV at tt, fast_hot,
       slow_hot and slow_cold, because OUT1 sat 96 mV lower in the slow
       range and the lines and the first stage dumped their switching
       charge on OUT1.
     - serious
     - The driver and Rz replica in slices, charge dummies and MOS
       capacitance on the lines, charge dummies beside the driver units.
       The excursion fell to 95.5 mV at tt and 129 mV at fast_hot, still
       above 50 mV (design notes, sections 10.4 to 10.6).
     - own rows ``toggle_excursion`` and ``toggle_ranges_excursion``,
       both open in ``signoff/pending``; ``model_toggle``
   * - R19
     - A fixed Rz replica beside a sliced driver leaves Rz far too large in
       the slow range, and the loop turns unstable.
     - serious
     - The replica is sliced with the driver, one finger of 0.875/0.5 a
       slice with its own drain switch, so RDRV equals OUT1 in every
       range.
     - ``pm_slow``, ``pm_mid`` and ``pm_fast`` on the extracted core
   * - R20
     - A clamp 0.15 V below OUT1 loads OUT1 and costs about 8 % of gain in
       the slow range at fast_hot.
     - serious
     - The clamp sits about 0.41 V below OUT1, inside the gain budget's
       line of 10 nS at fast_hot in the slow range.
     - ``gain_slow`` and ``gain_fast`` at fast_hot with mismatch,
       ``step_overshoot_fast``
   * - R21
     - Slow enable edges put the N switches ahead of the P switches, and
       the lines kick by 40 mV to 65 mV on every change.
     - serious
     - Charge dummies on the complementary enables and 4.8 pF and 3 pF of
       MOS capacitance on VBN and VBP in bias_dist. The kicks fell to
       -21.5 / +8.1 mV on VBP and +4.2 / +29.5 mV on VBN at tt, and the
       slowest enable edge is 8.74 ns.
     - own row ``enable_edge`` (100 ns) in ``signoff/bias_dist.toml``,
       ``toggle_excursion``
   * - R22
     - The first stage's own switching charge moves OUT by 45 mV to
       85 mV.
     - serious
     - A charge budget of 75 fC net at OUT1 for 50 mV, the share of each
       path from a record that switches the stages apart, and seven
       recorded attempts at the first stage's charge (design notes,
       sections 10.5 and 10.6). None met the budget, and the first stage
       is now nearly the whole excursion.
     - ``toggle_excursion`` and ``toggle_ranges_excursion``, open
   * - R23
     - A model whose parameters only follow the range cannot show the
       transistors' excursion after a change.
     - serious
     - A charge step on X and on OUT for each enable group, with the
       groups' delay, fitted to the amplifier closed at a gain of 2 and
       toggled one group at a time (``benches/model_charge.cir``), a
       record other than the compared one.
     - own row ``model_toggle``
   * - R24
     - A driver of 2.625 um units falls into another model bin than a 7 um
       replica, and a dummy switch returns charge to its own terminals, not
       to the lines.
     - minor
     - One finger width of 0.875 um for the driver (three fingers a unit)
       and the replica (one finger a unit). Each dummy is placed at the
       node it serves, on the lines in bias_dist and on OUT1 in the
       driver row.
     - ``pm_fast`` and ``pm_slow`` on the extracted core, LVS of
       ``ota_core``, ``toggle_excursion``
   * - R25
     - The change from fast to slow settles later with OUT low, and some
       slow-corner mismatch samples pass 10 us.
     - minor
     - Datasheet states the records' conditions; circuit unchanged.
     - none: toggle records hold OUT 0.85 V, nominal die.
