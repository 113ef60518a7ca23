.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met on navy_slice, cause and fix
.. ----------------------------------------------------------------------------

=======================
navy_slice design notes
=======================

1 Design failures
=================

Each failure below was met while the blocks were first sized. All figures
are from ngspice on the schematic (kit models, junction areas, estimated wire
loads, no layout), from the block's own scratch bench unless a sign-off bench
is named. A scratch bench is not committed, so those figures can't be
rerun from the repository as they stand.

1.1 Start-up latch set wrongly on a fast ramp (bias_ref)
--------------------------------------------------------

On the 10 us supply ramp the node ``sense`` was pulled to about 0.53 VDD by
the drain junction of the sense PMOS and the gate of the start-up inverter.
The inverter was symmetric and of minimum size, so ``kick`` never rose and
the reference stayed off. A 0.1 pF MIM now holds ``sense`` at VSS during the
ramp, and the inverter is skewed (strong PMOS, weak NMOS) so that ``kick``
follows VDD while ``sense`` is low. With the MIM removed the reference stays
off at slow_cold and takes 86 us to settle at tt.

1.2 False operating point with the kick held on (bias_ref)
----------------------------------------------------------

With a sense PMOS as long as the mirror (L = 8 um) the keeper won even at
full current, so ``kick`` stayed high, tied the two gate lines at about
0.58 V and set IREF to 680 nA. The sense PMOS is now short (4/1), so it wins
at 20 % to 45 % of the final current, and the keeper is two 0.5/20 NMOS in
series.

1.3 NaN from a narrow, long NMOS at ss (bias_ref)
-------------------------------------------------

nfet_01v8 of W = 0.42 um and L = 20 um returns NaN at zero bias in the ss
models, so every ss transient from VDD = 0 stopped at its first point
("timestep too small") and the operating point failed as well. W = 0.42 um
with L = 40 um has no model bin at all. The keeper devices are 0.5/20.

1.4 Slices that did not copy their generator (fc_stage, cs_stage)
-----------------------------------------------------------------

A tail slice drawn as one PMOS of twice the unit width gave 0.395 uA
instead of 0.5 uA, and an output-source slice of three times the width gave
0.576 uA instead of 0.75 uA, because the threshold of the kit's devices
moves with width. Every slice is now built of instances of exactly the
generator's unit (PMOS 4/2, NMOS 3/12).

1.5 Amplifier noise over budget (fc_stage)
------------------------------------------

With sinks of 1.5/6 the amplifier alone gave 39.8 uVrms from 10 Hz to
10 kHz at tt in the slow range, almost all of it 1/f noise of the NMOS
sinks. The sinks are now 3/12 (four times the area) and the mirror 1.5/6,
which gives 24.8 uVrms for the amplifier alone.

1.6 Output-side cascode near the triode edge (bias_dist)
--------------------------------------------------------

The first VCN stack put the sink drains at 0.29 V to 0.36 V, which left the
NMOS cascode 0.03 V of margin at slow_hot and fast_hot in the slow range. A
stronger bottom device (0.75/20) lowers the sink drains to 0.16 V to 0.31 V
and leaves at least 0.08 V. L = 22 um was tried first and stopped with
"could not find a valid modelname", because the kit has no nfet_01v8 bin
beyond L = 20 um.

1.7 Rz that did not track gm2 (cs_stage)
----------------------------------------

With its replica in strong inversion (1/1), Rz times gm2 was 2.0 in the slow
range and 3.8 in the fast one. The replica and Rz now run in moderate
inversion like the driver, which gives 7.9 and 9.5 at tt.

1.8 Phase margin short at fast_hot (cs_stage)
---------------------------------------------

The fast range gave 57.7 deg at fast_hot with the real string and sampler
and Rz of W = 2 um. Rz was raised (W from 4 um to 2 um to 1.5 um), for
63.4 deg at fast_hot (``loop_fast``). W = 1 um left only 15 dB of gain margin
and was not taken. Cc stays at 0.7 pF to leave room for extracted wiring.

1.9 Feedback factor rises at high frequency (fb_string)
-------------------------------------------------------

Tying the body pins of each leg to its far end does not divide the
string's poly capacitance in the legs' ratio. Capacitance spread along a
leg acts like about a third of itself placed across the leg, and that grows
with the square of the unit count, so the top leg's share (about 92 fF) is
about three times the bottom's (about 31 fF). The effect is as if C_in were
about 95 fF too small. Beta then rises by up to 12.5 % near 1.1 MHz at tt
instead of falling, and the residual that the MIMs leave takes 2.24 us at
slow_cold and 2.35 us at slow_hot to fall to 0.5 mV in a scratch deck with
an ideal amplifier, against the 1.8 us that the plan allowed. No MIM size
mends this: 0 fF gives 1.67 us at slow_hot, 76 fF 2.39 us, 150 fF 3.07 us.
The MIM unit is 6 um by 6 um (76 fF) as a compromise between a short tail
and a flat beta. Whole-amplifier settling still meets its limit with
margin (``step_fast`` 2.88 us at slow_hot against 5 us). Tying the body of
the top-leg unit next to FB to REF would cancel the first-order error
(1.84 us at slow_hot with 76 fF) but makes beta less flat in mid-band. It
was not taken in this cut.

1.10 Plain transmission gate could not meet both injection and on-resistance (adc_sampler)
------------------------------------------------------------------------------------------

Both channels of the sampler inject a charge that grows with the level, so
the PMOS adds to the slope of the NMOS's pedestal instead of cancelling it.
NMOS 4 um with PMOS 16 um gave a gain error of 0.30 % at tt and 0.57 % at
fast_hot. NMOS 0.5 um with PMOS 1.5 um met the error (0.052 % at fast_hot)
but tracked with 730 ns at 0.85 V at slow_cold. The sampler now has
half-size dummy devices (0.7 of each switch, on the hold side, driven by the
opposite clock) that take back the channel charge, for at most 0.022 % over
the four corners with a 3 kOhm source.

1.11 Measurement traps (benches)
--------------------------------

In the control language of ngspice, ``>`` in a ``let`` is taken as an
output redirection, so ``let a = v(x) > 1`` wrote a file and returned the
wrong value. The benches use ``gt``, ``lt``, ``ge`` and ``and``. Vectors
made by ``let`` belong to the plot that was current, so a guard computed
after ``op`` must be read back as ``op1.name`` once a later analysis has
made its own plot. ``.noise`` refused to run with a save list until
``delete all`` was given first.

1.12 Overshoot after a rising full-scale step (cs_stage)
--------------------------------------------------------

A rising output step of 0.5 V overshoots to about 1.05 V in both ranges
(``step_fast`` and ``step_slow`` at tt, see the step plot of the README).
The class-A output source (6 uA in the fast range) charges about 3.5 pF at
about 1.7 V/us, which is slower than the first stage can slew OUT1
(4 uA into 0.7 pF), so OUT1 falls to about 0.15 V and turns the driver off.
When FB passes INP, OUT1 needs about 0.1 us to climb back to the driver's
Vgs, and OUT keeps rising meanwhile. Settling to 0.5 mV still meets its
limit at every corner (2.88 us against 5 us fast, 11.1 us against 40 us
slow). A clamp that keeps OUT1 near the driver's threshold, or a larger Cc,
would remove the overshoot. Neither was tried in this cut. Section 10.2
gives the attempts that followed and the fix, a Miller capacitor of
about 1.5 pF.

1.13 A withheld figure is no catch for a planted fault (benches)
----------------------------------------------------------------

The ramp and toggle guards first made the measurement script fail outright
when the final level or the supply current was wrong. A failing script
voids every figure of its run, so the planted start-up fault turned
``ramp_slow`` into an unmeasured row, and the sign-off's fault check does not
count an unmeasured row as a catch. The script now always prints the two
guard quantities (``*_final_error_mv`` and ``*_supply_ua``) and withholds
only the settling time when a guard trips. Own rows judge the guard
quantities, so the fault fails ``ramp_slow_supply`` on a measured value
(0.04 uA at most over the four corners, against 1.9 uA), while ``ramp_slow`` itself still gets no
figure.

2 Layout of ota_core
====================

The core is drawn by ``layout/ota_core.py`` (``make layout``). Every figure
below comes from that script's GDS, checked by ``signoff run
signoff/ota_core.toml --only drc,lvs,pex`` and simulated with ``signoff sim``
on Magic's extraction (parasitics "c") with schematic bias cells and string,
unless another run is named. Intermediate versions of the script were not
committed, so their figures can't be rerun from the repository as it
stands.

2.1 Floorplan against the plan
------------------------------

Every transistor is drawn with W along the row, its source and drain
strips stacked across the row and one metal-1 riser for each terminal.
Each row has a zone of metal-2 tracks, one a net, and every track runs to a
vertical metal-3 trunk at the left or right of the arrays. One orientation
for every array keeps this scheme the same in every row. The plan had L
along the row for the 4/2 PMOS units and the input pair. With W along the
row a 4/2 unit takes 5 um, so the tail and replica sources and the output
sources are each folded into two half-rows of 14, like the sinks. The
mirror row sits between the input pair and the output sources, not at the
top (note 2.5).

2.2 Metal-1 enclosure at the ends of the risers (m1.5, via.5a)
--------------------------------------------------------------

The first device test failed m1.5, because a riser ended 0.045 um past its
mcon on two adjacent edges. The first full core then failed via.5a 426
times (KLayout) and 1704 times (Magic) where a riser ended at a via. The
risers now run 0.17 um past every cut at their ends.

2.3 Local interconnect at the corners of the pair's tap ring (li.3, m1.2)
-------------------------------------------------------------------------

The side strips of the n-tap ring stopped 0.125 um short of the long
strips' local interconnect and metal 1. The side strips now reach half a
strip into the long ones, with their contacts kept clear of the corners.

2.4 INN shorted to VSS
----------------------

When the input pair's track zones were moved out of its well (note 2.5),
the lowest track sat on the p-tap strip below, and the INN riser ran
into that strip's metal 1. LVS refused the layout ("the ports VSS and INN
are shorted"). The zone now starts 0.8 um higher.

2.5 Phase margin lost on extraction
-----------------------------------

The first extracted core lost 3.9 deg of phase margin in the fast range
(``loop_fast`` at fast_hot, 65.2 deg on the schematic, 61.3 deg extracted)
and 5.7 deg in the slow range (``loop_slow``, 89.2 to 83.5 deg). Removing
the extracted capacitors of one group of nets at a time from the netlist
showed where it went: TAIL 1.2 deg fast (232 fF, 140 fF of it the pair's
well to the substrate), FOLDP and FOLDN 1.4 deg fast and 2.6 deg slow
(90 fF each), MIRD 1.3 and 2.1 deg (43 fF), and OUT1 1.8 deg slow (33 fF).
Four changes were made in the layout:

- The pair's well is no wider than the pair, and its two half-rows sit back
  to back with their track zones outside the well (TAIL 232 fF to 131 fF).
- Tracks are 0.8 um apart instead of 0.5 um.
- The drain strip of every unit faces its track zone, so no drain riser
  crosses a gate (FOLDP 90 fF to 72 fF).
- The mirror and PMOS cascode row sits next to the input pair, just above
  the NMOS cascodes, and the MIRD and OUT1 trunks are no longer neighbours.

The margin at fast_hot became 63.0 deg fast and 84.8 deg slow. The rest is
the intrinsic capacitance of the folding nodes and the mirror, which the
schematic's estimated wire loads had left out.

2.6 Offset estimate moved on extraction
---------------------------------------

The offset stretch row read 5.70 mV at 3 sigma on the schematic and 7.94 mV
on the first extracted core, from 30 samples each. Extraction adds only
capacitance, so the operating point is the same; the extracted netlist lists
the devices in another order and so draws other mismatch values. With 300
samples (``signoff sim signoff/navy_slice.toml offset --corner tt --samples
300``, first extracted core) the figure is 6.67 mV at 3 sigma (sigma
2.21 mV in the slow range and 1.58 mV in the fast range).

3 Verilog-A model
=================

The model is ``model/navy_amp.va``, fitted at each corner by the ``model``
bench (``scripts/model_bench.py``) to the amplifier with the extracted core
and the schematic bias cells. Every figure below is from ``signoff sim
signoff/navy_slice.toml model --corner CORNER`` or from a scratch
configuration with the same bench, on the code as it stood at that attempt.
The intermediate versions were not committed, so their figures can't be
rerun from the repository as it stands.

3.1 Parameters that the terminals cannot tell apart
---------------------------------------------------

The first fit took the open-loop gain and output impedance from 1 Hz to
20 MHz with every small-signal parameter free. The output impedance between
the poles is (1 + c1/cc)/gm2, so the fit traded c1 against gm2 and returned
c1 = 1.9 pF and gm2 = 435 uS in the fast range, and in the slow range it
stopped in a minimum with Rz = 11 kOhm (0.2/gm2) and a gain error of 2.4 dB.
c1 and co are now held near the drawn loads (80 fF and 30 fF) by a prior,
the fit starts from four values of Rz, and it runs only up to twice the
unity-gain frequency. It now returns Rz near 8/gm2 in the slow range, as
drawn.

3.2 Settling time missed by up to 28 % (model_fast, five attempts)
------------------------------------------------------------------

``model_fast`` asks that the model's settling time agree with the
transistors' within 15 % at every corner. Five attempts were made, the
last of which meets it.

1. Two-node model (first stage, Miller output stage) fitted up to half the
   unity-gain frequency, with X clamped between a fitted lower level and
   VDD - 0.3 V: 10.6 % fast and 5.7 % slow at tt.
2. A first-order lag on the first-stage current (the folding nodes) and
   the fit band raised to twice the unity-gain frequency. The open-loop gain
   now agrees within 0.06 dB, but the fast-range error at tt was 10.1 % to
   27.8 %, depending on how X's lower clamp was fitted to the step's peak.
3. A capacitance between the inputs beside the one to ground, fitted to the
   closed-loop current into INN from 1 kHz to 1 MHz. With X's clamp held at
   0 V or above, the errors were 12.6 % (tt), 4.3 % (slow_cold), 6.2 %
   (slow_hot) and 21.4 % (fast_hot) in the fast range, and at most 6.9 % in
   the slow range. This version passed CI at commit d5593c9 with model_fast
   pending.
4. A bias-line kick: a high-pass copy of OUT that lowers the source current,
   and in a second form the tail current and gm1, for a moment after each
   step. The transistors do kick their bias lines (VBP rises by 6.6 mV, VCN
   falls and VCP rises by 13 mV on the fast step at tt), but in the model the
   kick made the settling shorter, not longer, and it was removed.
5. The transistors settled with a tail of about 0.5 us that the model did
   not have, after a 5 mV step as after a 0.5 V step of either sign, so the
   cause was linear. The fitted open-loop gain and output impedance left no
   room for it, which put it at the input. The current into INN, split by
   frequency, gave a capacitance between the inputs of about 10 fF up to
   40 kHz that rises to about 56 fF at 1 MHz, with its loss peaking near
   300 kHz: the pair's gate-source capacitance is bootstrapped by TAIL only
   below TAIL's own corner (about 0.56 us in the fast range). The model now
   carries a second capacitance between the inputs behind a first-order
   high-pass of that time constant (c_lag, t_lag), fitted with the others to
   the same record from 1 kHz to 3 MHz. The fast-range tail then matches,
   and the errors became 4.3 % (tt), 0.8 % (slow_cold), 2.0 % (slow_hot) and
   9.7 % (fast_hot) in the fast range, with the slow range unchanged
   (``signoff sim signoff/navy_slice.toml model`` at each corner).

3.3 Peak of the rising step
---------------------------

The transistors overshoot to 1.07 V on the fast rising step at tt (1.04 V
slow), because OUT1 sits at ground while OUT rises and the driver turns on
late. The two-range model peaked at 1.00 V (0.93 V to 1.03 V over the
corners, fast range). Lowering X's clamp below 0 V matched the peak
(1.076 V, with the model of attempt 2) but made that model's tail shorter
(1.5 us against 2.2 us at tt), so the clamp was held at 0 V or above. The
settling time, which the specification compares, is not set by the peak.

With the medium range the clamp held at 0 V left the medium range 42 % off
at slow_hot, and a secant search on the peak 26 % off at fast_hot. The
clamp may now go down to -0.3 V, and a bracketing search sets it from the
peak, which brought every range within 8.1 % at every corner (design note
3.6).

3.4 Range toggle
----------------

With the slices switched at their gates, the transistors' supply current
fell from 3.5 uA to 0.76 uA for about 12 us (tt) after FAST rose and OUT
drifted to REF. The model then carried a bias-line node that shared its
charge with a node of switched gates and every current followed it, which
reproduced the supply current's dip but kept OUT within about 2 mV.

The slices are now switched at their drains (design notes, section 7), the
supply current no longer collapses, and the bias-line node is gone. The
model's range state follows FAST and MID at once, with the time constant
fitted from a slow, medium, fast, slow record of the supply current, which
comes out near its 10 ns floor. The model does not follow the transistors
through a change: when FAST falls, the transistors' OUT moves by 137 mV to
175 mV, because OUT1 must move to the slow range's driver Vgs through the
slow first stage, and recovers in about 8 us, where the model's driver
current scales with the range at once and its OUT moves by 5 mV to 12 mV.
The bench prints both excursions (``toggle_excursion_mv`` and
``transistors_toggle_excursion_mv``), and the toggle rows are judged on the
transistors only.

3.5 Negative tail current on a miswired range
---------------------------------------------

The tail current of each range is taken as a quarter of the supply current
that its slices add, from the ranges' supply currents. The first form took
the fast range's current less the slow range's, and with the range enables
swapped (the planted fault ``range_enables_swapped``) that difference is
negative, so OpenVAF refused the parameter and the bench stopped instead of
failing its row. The unsliced current is now found from the lower and the
higher of the two supply currents, whichever range they belong to.

3.6 Medium range and the mirror pole
------------------------------------

A medium parameter set alone left the slow range 14.6 % off at tt and its
open-loop gain fit 0.14 dB off. Every mirror unit now keeps its gate on
MIRD in every range, so the mirror's pole sits near the slow range's
crossover (about 350 ns at tt). The model has that pole (``tmir``), and its
output resistance is now referred to 0.6 V instead of VDD/2, which had made
the driver sink about 8 % more current in the open-loop fit. The fit error
fell to 0.02 dB, and on the extracted core the model's settling differs
from the transistors' by at most 2.4 % (fast), 8.1 % (slow, slow_cold) and
6.0 % (medium, fast_hot) (``signoff sim signoff/navy_slice.toml model`` at
each corner).

3.7 Slow range at fast_hot on the schematic (model_slow, open)
--------------------------------------------------------------

With the pin CHOP the model was checked on the schematic, because the
layouts did not yet hold the choppers (``signoff sim
signoff/navy_slice.toml model --corner CORNER --schematic``). model_slow
reads 0.89 % at tt and 5.7 % at slow_cold, but 21.2 % at fast_hot (model
3.28 us, transistors 4.16 us). The same run gives 21.2 % at commit b2b3b68,
before the model had the pin, and 20.2 % at commit 17f1d4b, before the
choppers, so the row was already missed on the schematic and the offset
did not move it. On the extracted core the row was met (section 3.6).

The transistors overshoot to 1.003 V on the rising slow step, the model to
0.953 V, and the larger overshoot rings back through the 0.5 mV band about
0.9 us later. A rerun of both records with the inner nodes saved shows
that OUT1 falls by 0.25 V, about as far as the model's X (0.26 V), but
reaches its lowest level 1.2 us after the step and its rest level 1.9 us
after it, against 1.0 us and 1.7 us for X. The lower clamp of X is not
reached, so the peak search stops at its floor of -0.3 V without raising
the peak. OUT1's slower recovery is not in the model, and the row stays
unmet on the schematic at fast_hot until it is.

The sign-off runs on the extraction, where the row is met. In the CI run
of commit 8e7537d, with the fourth offset attempt's larger Miller
capacitor, model_slow reads 0.18 % at fast_hot and 13.1 % at slow_cold,
its worst corner, against 15 %.

3.8 Switching charge of the enable groups (model_toggle, open)
--------------------------------------------------------------

With the driver sliced the transistors' excursion after a change comes
from switching charge within 0.03 us to 0.1 us of the edge, which a model
whose parameters only follow the range state cannot show. Each enable
group now has a charge state that follows its enable with the group's
delay, and while it moves it carries a charge into X, into OUT and onto
the mirror's gate, each with its own value for the group switching on and
off. The charges and delays are fitted to a record of their own
(``benches/model_charge.cir``), the amplifier closed at a gain of 2 with
one group switched at a time and then both together, never to the toggle
record that ``model_toggle`` compares. The first fit on a stale OSDI file
returned zero charges without an error, because ngspice ignored the
unknown parameters. The bench now fails when a deck's log names an
unrecognized model parameter, when no parameter moves the fit's residual,
and when the fit leaves more than 0.8 of it.

``model_toggle`` (25 %) was missed at tt and slow_cold after three
recorded attempts, each a ``signoff sim ... model`` run on the four
extracted blocks:

1. The charge terms as first fitted, on X and OUT with one lag each:
   42.7 % at tt (model 58.7 mV against 41.2 mV after FAST rose, 31.6 mV
   against 46.0 mV after it fell).
2. A charge on the mirror's gate of each group, which reaches X through
   the mirror's pole. The transistors' hump of +46 mV 1.4 us after the
   change back to the slow range comes from that node. The fall then
   agreed within 16.7 %, and the figure was 43.9 % at tt, set by the rise.
3. The charges arrive through two lags of the group's delay, so that they
   peak after the edge (commit 4f434e4): 30.7 % at tt, 38.1 % at
   slow_cold, 18.5 % at fast_hot and 16.3 % at slow_hot.

Delays up to 2 us and separate delays for X and OUT (46 % at tt) and
twice the fit's rounds at slow_cold (38.1 %) did no better. On the change
into the fast range the model's dip comes sooner and sharper than the
transistors', and at slow_cold the gain-of-2 record does not predict the
transistors' 82 mV on that change (the fit leaves 0.31 of its residual).
The row stays in ``signoff/pending`` with its figure.

The charge fit is also poorly conditioned. The clean-clone CI run of
commit 131857b, whose venv installs numpy 2.5.5, gives 26.5 % at tt and
34.3 % at slow_cold, and ``signoff sim`` of the same commit under the
machine's Python with numpy 2.4.6 gives 30.7 % at tt, while every other
model row of the two runs agrees to five digits.

3.9 Medium range after the second stage was sliced (model_mid, open)
--------------------------------------------------------------------

With the driver sliced and Cc at about 1.5 pF, ``model_mid`` read 16.6 %
at tt, 23.3 % at slow_cold and 26.3 % at fast_hot (commit a947c4b), where
it had read 5.1 % at worst before. OUT1, CZ and MIRD saved from the
transistors' medium step at tt showed that Rz, a triode NMOS, fell from
about 115 kOhm to 17.5 kOhm as OUT1 fell by 0.12 V, while the model's Rz
was fixed. The fit had made up for it by raising the first stage's current
to reach the peak, and the settling tail came out too slow. Rz's
conductance now follows an EKV triode law in its channel level, at the
inversion level of its gate replica, which is taken from the driver's
fitted gm/Id (commit 82879ac). The law predicts the ratio of Rz measured
at tt within about 15 % in every range. A plain exponential law with one
voltage scale, tried first, undershot the slow step to -0.43 mV where the
transistors reach -0.53 mV, just outside the 0.5 mV band, and moved the
slow range's settling by 1.9 us (18.2 % at tt). ``model_mid`` then read
1.18 % at tt, 12.2 % at slow_cold, 0.50 % at slow_hot and 25.7 % at
fast_hot.

The driver's knee was also only ever narrowed by the calibration. Its
first rounds start with a low source current, so the knee stayed at about
20 mV instead of 36 mV. It is now set from its nominal width in every
round.

At fast_hot the model settles in 1.61 us against the transistors'
2.17 us. The transistors peak at 0.915 V on the medium step, undershoot
to -1.4 mV outside the 0.5 mV band and settle late, while the model
undershoots less. OUT1, TAIL and the folding nodes saved from that step
show that for the first 16 ns OUT1 rises by 4.5 mV while TAIL is kicked
up by 46 mV and both folding nodes rise together, and only then falls.
The model's X falls at once, so its OUT leads the transistors' by about
20 ns at fast_hot, 27 ns at tt and 50 ns at slow_cold. During the slew
the transistors' OUT1 keeps sinking (0.487 V to 0.438 V), CZ falls by
100 mV and MIRD rises by 135 mV, where the model's X holds near 0.42 V.
The figure also flips on a tenth of a millivolt, because at tt the
transistors' undershoot (-0.42 mV) lies 0.08 mV inside the band and at
slow_cold (-0.51 mV) just outside it. Three attempts were recorded, each a
``signoff sim ... model`` run on the four extracted blocks:

1. A TAIL node in the model, with each gate's capacitance to it, its own
   capacitance to ground and the pair's conductance pulling it to the
   lower gate, in place of the lagged capacitance between the inputs, its
   capacitances fitted per range. ``model_mid`` read 2.14 % at fast_hot,
   but ``model_toggle`` 91.9 %, because the range's change of TAIL's
   capacitance pushed about 77 fC into TAIL and through the gate
   capacitance into INN. Written as capacitance times ddt, the same model
   stopped ngspice with a time step too small at 80 ps.
2. The TAIL node with one gate capacitance and one TAIL capacitance for
   every range (369 fF and 456 fF at fast_hot): ``model_mid`` 2.35 % at
   fast_hot and 2.27 % at slow_hot, but 30.8 % at tt and 18.9 % at
   slow_cold, where the model's late undershoot grew to -0.84 mV and
   -2.45 mV against the transistors' -0.42 mV and -0.51 mV. It was
   reverted (commit ca2d841).
3. TAIL following the inputs' mean instead of the lower gate: 27.4 % at
   fast_hot, with ``model_toggle`` 28.6 %. Two further trials, three
   times the inversion level of Rz's channel (25.5 %) and an input
   capacitance that shrinks as the pair steers (27.6 %), did no better.

A mirror that turns off slowly when the pair starves its side was also
tried, with the fitted small-signal time constant of the mirror (205 ns)
as its large-signal rate. The first calibration round overshot to about
1.11 V and the bench stopped, because the transistors' mirror current
falls to about 5 % within 0.5 us, much faster than that. The model of
commit 4f434e4 stays, and ``model_mid`` stays missed at fast_hot with its
figure in ``signoff/pending``. The early lag of OUT1 and the continued
sinking of OUT1 during the slew are not in the model.

4 Crossed corners
=================

Each block's shortest bench was run once, outside the sign-off, at eight
corners that the specification's ranges allow and the locked corners do not
hold: ss at 1.62 V and 0 C and at 85 C with low resistor and capacitor
corners, ff at 1.62 V and 85 C with both passive corners, ff and ss at
1.98 V and 0 C with high passives, and sf and fs at 1.62 V and 0 C. The
benches were fb_beta, core_gain, ramp_fast, ramp_slow, toggle, gain_fast,
gain_slow (no mismatch), loop_fast, loop_slow, step_fast, step_slow and
psrr_fast, each with ``signoff sim`` on the extracted core. Every row met
its limit. The narrowest margin is the tail headroom at sf, 1.62 V and 0 C,
0.178 V against the own row's 0.15 V (0.205 V at slow_cold): the input PMOS
has its highest threshold in the sf corner (1.031 V). The worst phase
margin (63.6 deg fast at ff, 1.62 V, 85 C, low passives) and the longest
fast settling (3.03 us at ff, 1.62 V, 85 C, high passives) are close to the
locked corners' worst figures. No block needed mending, and no row was
added.

5 Long records
==============

The bursts run on the model with ``make burst-fast``, ``make burst-slow``,
``make burst-toggle`` and ``make burst-chop``, and the figures below come
from those runs and from scratch runs of the same scripts.

5.1 Quadratic run time of a long PWL source
-------------------------------------------

ngspice finds a PWL source's segment by a scan from its first point at
every time step, so one 10 ms record with 200 000 noise points took 395 s,
and the time grows with the square of the length. Each record is now run
in chunks of about 10 000 points, each started from its own operating point
1 us after the previous hold ends. Chunked and single fast bursts agree
within 9 uV. An expression source built on the same points crashed ngspice
after 3 minutes.

5.2 Noise step too long
-----------------------

With a 50 ns noise step the sampled noise of the fast burst read 10 % below
its .noise estimate, because the closed-loop transfer to HOLD falls only as
the gain-bandwidth over frequency and noise up to about 20 MHz reaches the
sample. The step is now 10 ns in the fast range and 50 ns in the slow one,
and the two agree within 3.2 %.

5.3 No offset to flip on a nominal die
--------------------------------------

The model takes each range's input offset as a part that CHOP flips and a
part that it keeps, fitted from operating points at INP = REF in both CHOP
states. On a nominal die the chopped devices are equal, so at tt on the
schematic both states read -48.8 uV (slow range) and the flipped part is
zero. A chopped burst on that fit would show nothing. burst-chop therefore
first runs the offset bench's 30 mismatch samples at the corner and carries
the slow-range offset of the sample with the largest offset in either
state. In the run below that is sample 20, with +6.792 mV with CHOP low and
-6.784 mV with CHOP high.

The burst was run once at commit 601292d, with an offset bench that prints
both CHOP states, by ``make burst-chop CORNER=tt SIM_FLAGS=--schematic``,
with every block a schematic. Referred to the input, single samples erred
by -0.010 mV on average with a standard deviation of 6.784 mV and 7.125 mV
at worst, and the averages of the 500 pairs by -0.010 mV, 0.085 mV and
0.252 mV. The estimate from .noise of a single sample's modelled noise is
0.108 mV at the input, or 0.076 mV for the average of two uncorrelated
samples, so the pair averages are set by the noise and not by the offset.
The noise source sits in series with the sensor, where CHOP does not flip
it, and the pair averages keep the 1/f noise that the chopped first stage
would cancel.

6 Offset stretch row
====================

The offset stretch row (4.5 mV at 3 sigma) reads 6.58 mV on the extracted
core in CI (30 samples, slow range at tt). Offset is a DC figure and the
extraction adds only capacitance, so the attempts below were run on the
core's schematic in scratch configurations, with ``signoff sim ... offset
--corner tt`` and ``loop_fast --corner fast_hot``. On that schematic the
row reads 5.70 mV with 30 samples and 6.44 mV with 300 (sigma 2.12 mV).

1. Sinks and their generators (bias_dist) at 5/20 instead of 3/12, 2.8
   times the area at the same W/L: 5.78 mV with 30 samples (sigma 1.90 mV
   against 1.82 mV), no gain.
2. Mirror units at 3/12 instead of 1.5/6, four times the area: 5.45 mV with
   300 samples (sigma 1.80 mV). The fast-range phase margin at fast_hot
   falls from 65.2 deg to 60.2 deg, because the mirror's gates load MIRD.
3. Mirror units at 3/12 and the input pair twice as wide (eight fingers a
   group): 4.44 mV with 300 samples (sigma 1.44 mV), which meets the row,
   but the phase margin at fast_hot falls to 56.3 deg on the schematic and
   the crossover from 3.24 MHz to 2.20 MHz. Extraction has cost the fast
   range 2.2 deg (design note 2.5), which leaves the margin below the
   specification's 55 deg.

The offset is shared by the input pair and the slice-0 mirror, and both
cures load the folded cascode's nodes that set the fast range's margin. The
stretch row is therefore left unmet at 6.58 mV. None of these changes was
taken into the design or the layout.

After the slices were given drain switches (section 7) the row reads
7.28 mV in the clean-clone CI run at commit f461b95 (30 samples at tt,
slow range). The stacked switches sit in series with units whose current
they do not set, and they also change the order of the devices in the
netlist, which decides which mismatch value each device draws with a fixed
seed. Which of the two moved the figure was not traced, and no fourth
attempt was made.

With every block drawn and extracted (section 8) the row reads 6.22 mV in
the clean-clone CI run at commit 06d5554. The first stage is unchanged.
Whether the netlist's new device order or the extracted bias blocks moved
the figure was not traced.

With the chopper in (section 9) the row takes the worse of the two CHOP
states. On the schematic at commit b2b3b68, with the two-state offset
bench of the commit after it, it read 8.07 mV (30 samples,
sigma 2.44 mV in the straight state), and a fourth attempt reworked the
first stage's areas and Cc together, so that the phase margin holds. Each
step below was a scratch copy of that commit with ``signoff sim ...
--schematic``: the offset at tt, ``loop_fast`` at fast_hot and
``step_fast`` at slow_cold.

4. Input pair twice as wide (eight fingers a group) and mirror units at
   1.5/12: 5.30 mV with 30 samples, but the fast range's margin at
   fast_hot fell from 69.8 deg to 60.3 deg. Apart, the pair cost 3.2 deg
   and the mirror 5.7 deg. A Miller capacitor of 21 um square (0.88 pF
   against 0.68 pF) brought it back to 68.7 deg with ``step_fast`` at
   3.08 us. Mirror units at 1/12 read 4.66 mV with 300 samples, and
   twelve fingers a group with a Miller capacitor of 22.5 um square gave
   4.53 mV with 300 samples (mean -0.22 mV, sigma 1.44 mV), 70.4 deg at
   fast_hot and 25.5 uVrms of noise at slow_hot (28.2 before).

That set was drawn and run in a clean-clone CI run at commit 0dce6d6. The
offset row read 4.31 mV there, but the own row ``toggle_ranges`` missed
its 10 us: the change from the fast to the slow range took 10.40 us at
slow_cold (6.60 us before). The slow range had become slower as a whole
(``settle_slow`` 13.2 us against 9.9 us at slow_cold). A smaller Miller
capacitor did not cure it (20 um square gave 9.70 us and only 57.1 deg at
fast_hot on the extraction). Schematic runs on scratch copies of that
commit, with the pair and the capacitor as above and the mirror's size as
in the table below, showed that the gate area on MIRD sets the change's
time, and the units' W/L does not. The change's time is the worst of
``toggle_ranges`` at slow_cold, and the margin is ``loop_fast`` at
fast_hot.

=========  ===========  ================  ==================  =========================
mirror     gate area    toggle_ranges     pm_fast, fast_hot   offset, 3 sigma
=========  ===========  ================  ==================  =========================
1.5/6      9 um2        7.67 us           80.6 deg            5.75 mV (30 samples)
1/9        9 um2        6.92 us           75.3 deg            4.92 mV (300 samples)
0.75/12    9 um2        6.36 us           70.7 deg            4.38 mV (300 samples)
1/12       12 um2       8.96 us           70.4 deg            4.53 mV (300 samples)
1/16       16 um2       11.1 us           67.1 deg            4.38 mV (30 samples)
1/20       20 um2       13.1 us           66.6 deg            4.46 mV (30 samples)
=========  ===========  ================  ==================  =========================

The pair at twelve fingers a group, the mirror at 0.75/12 and the Miller
capacitor at 22.5 um square were taken into the design. A 0.75 um device
leaves no room for two risers side by side, so the mirror units' sources
drop to the tap rail below their row. On the four extracted blocks at
commit 8e7537d, ``toggle_ranges`` reads 9.77 us at slow_cold and 9.48 us
at slow_hot, ``loop_fast`` 65.3 deg at fast_hot, and the offset row
4.75 mV with the 30 samples of the sign-off. OUT undershoots by 1.4 mV
after its overshoot on the extraction and by 0.45 mV on the schematic, so
the last exit from the 0.5 mV band moves from 6.4 us to 9.8 us with a
small change of the loop, and the margin of ``toggle_ranges`` is thin.
The 300 samples put the offset's true 3 sigma within the row, while the
30 samples of the sign-off draw a set above it, so the stretch row stayed
in ``signoff/pending`` with that figure. With the output stage sliced and
the Miller capacitor at about 1.5 pF (section 10), the same 30 samples
read 4.22 mV in the clean-clone CI run of commit 131857b (sigma 1.37 mV
against 1.48 mV, mean -0.09 mV against -0.32 mV), and the row left the
list.

9 Chopped first stage
=====================

Four choppers of four switches each flip the first stage's offset sources:
at the input pair's gates (NMOS 1/0.15), at the pair's drains and at the
sinks' drains against FOLDP and FOLDN (NMOS 2/0.15), and at the mirror's
drains against MIRP and MIRN (PMOS 2/0.15). Two inverters in bias_dist
make CH and CHB from the pin CHOP. The figures below come from ``signoff
sim`` of single benches, on the schematic at commit b2b3b68 and on the
four extracted blocks at commits 07113b9 and 5e38974, and from the
clean-clone CI runs of commits 0dce6d6 and 8e7537d, as each note says.

9.1 Offset in the two states
----------------------------

On the schematic at commit b2b3b68, with the same offset bench as in
section 6, the two states read sigma 2.44 mV and
2.42 mV over 30 samples at tt, and half their sum sigma 0.074 mV, so the
chopper leaves about 3 % of the offset. What stays is the part that no
chopper reaches (the cascodes, divided by the pair's intrinsic gain, and
the second stage, divided by the first stage's gain), and a systematic
part that follows the different voltages of FOLDP and FOLDN. In the CI
run of commit 8e7537d, ``vos_chop_mv`` reads 0.215 mV against its 0.5 mV
(sigma 0.067 mV), and the fast range's half sum, which no row bounds,
0.59 mV.

9.2 Level guard of the flip records
-----------------------------------

The first ``chop_slow`` run withheld the settling time of one of 10
mismatch samples, because OUT ended 20.5 mV from REF + 4 (INP - REF). The
die's own offset moves OUT by four times its value, so the 20 mV of the
other records' level guard is too tight for a mismatch run. The flip
records allow 50 mV, and a dead circuit still sits 250 mV off.

9.3 The flip on a nominal die
-----------------------------

A nominal die has almost no offset to flip, but the switches' charge and
the phases' coupling still move OUT at each flip. ``chop_slow`` at tt read
0.87 us on the schematic and 3.21 us on the extraction with the fourth
attempt's larger Cc. In that layout the CHB trunk ran next to INP and put
7.5 fF on it, with nothing of the kind on INN. CH and CHB now run beside
the enables, and INP's neighbour is the quiet VCP line again, as it was
before the chopper. ``chop_fast`` at tt fell from 1.53 us to 0.98 us, and
``chop_slow`` stayed at 3.23 us, so the rest of the slow range's step
comes from the switches themselves (commit 5e38974, with the mirror at
1/12). In the CI run of commit 8e7537d the flip settles in 3.56 us (slow)
and 1.46 us (fast) at worst over the corners, far inside their 40 us and
5 us.

9.4 Planted fault
-----------------

The planted fault ties the two phases of one chopper together. Tied in the
mirror chopper, it starved the stage in 8 of 30 samples, the offset bench
withheld its figure there, and a withheld figure is no catch. Tied in the
sink chopper, every sample prints, and the offsets of the two states reach
-150 mV and +290 mV on the schematic. ``chopper_phases_tied`` therefore
gives the sink chopper's crossed switches the straight phase CHB in the
schematic and the layout alike, and ``vos_chop_mv`` catches it.

9.5 The model bench's offset guard
----------------------------------

The offset fit of the model bench first held each range to its own half
budget of supply current, as the offset bench does. In the CI run of
commit 0dce6d6 the planted fault ``range_enables_swapped``, which runs the
fast setting on slice 0, tripped that guard, the bench exited with an
error at every corner, and the fault was not caught, because a withheld
figure is no catch. The guard is there to show that the bias started, so
every range is now held to the slow range's half budget (1.9 uA), and the
power rows judge each range's own current. A scratch run of the faulted
copy gave ``model_settle_fast`` 9.22 us at tt, and the CI run of commit
8e7537d catches the fault.


10 Quiet range changes
======================

Before this work a range change threw OUT by 176 mV to 338 mV (``toggle``
with OUT written, on the four extracted blocks of commit 8e7537d, rerun
outside the sign-off). The driver kept one Vgs in every range, so OUT1
sat 96 mV lower in the slow range than in the fast range, and the bias
lines and the first stage dumped their switching charge on OUT1. The
driver and its Rz replica are now built of 8 unit slices that switch with
the first stage, the lines carry charge dummies and MOS capacitance, an
output clamp holds OUT1 during a rising step, and the Miller capacitor is
about 1.5 pF. Unless a note names the schematic, every figure below is
from ``signoff sim signoff/navy_slice.toml BENCH --corner CORNER`` on the
four extracted blocks, at the commit the note names, or from a scratch
copy of such a run folder with its netlist edited.

10.1 Driver and replica in slices
---------------------------------

Each driver unit is three fingers of 0.875/0.5 with a drain switch of
0.875/0.15 on OUT, and each replica unit one finger of the same width
with its own switch, so the driver's and the replica's densities follow
the slices' source current in every range. In the drive level bench
(OUT1 at OUT = 0.85 V in each range) OUT1 reads 590.8 mV, 596.2 mV and
597.0 mV in the slow, medium and fast ranges at tt (commit e0b6ebe),
against 487 mV and 583 mV before. The 6 mV that stays comes from the
string's 0.1 uA, which is a larger share of the slow range's current. The
own row ``drive_level_spread`` (10 mV) guards this, and the planted fault
``driver_unit_wrong_group`` (the switch of unit 3 on ENF, in the schematic
and the layout alike) moves the spread to 19.2 mV at tt.

10.2 Overshoot of a rising step
-------------------------------

With the driver sliced and Cc at 1 pF, ``step_fast`` overshot by
110.8 mV at tt and 126.6 mV at fast_hot against the own row's 100 mV
(commit 01e7163), about as before (103 mV and 118 mV at commit 8e7537d).
The class-A source still slews OUT more slowly than the first stage pulls
OUT1 down, the driver is cut off, and OUT runs on while OUT1 climbs back.
The attempts are listed below, each on scratch copies of the tt and
fast_hot records.

1. The output clamp alone, a follower of 0.5/4 from VDD into OUT1 with
   its gate at CLG, set by 16 replica diodes of 8/0.5 above RDRV and
   14 nA from a 0.5/20 PMOS on VBP. It sits about 0.41 V below OUT1 at
   rest and leaks some 30 pA, far inside the gain budget's 10 nS. It
   left 110.8 mV, because OUT1 falls only 0.13 V to 0.18 V in these
   records and never reaches it.
2. A clamp four times as strong (2/0.5) and so shallower: 105.8 mV.
3. The Rz replica at W = 3 um (148 mV) and at W = 0.75 um (72 mV at tt).
   The narrower replica was not pursued once the larger Cc of attempt 6
   met the row at every corner.
4. A feedback string of MIM units in the ratio 2 : 3 to add a zero in
   the feedback factor. ``beta_flat`` rose to 40 % against 25 %, so the
   change was reverted.
5. Cc at 25 um square: 55 mV at tt and 68 mV at fast_hot.
6. Cc at 27.5 um square (about 1.5 pF, commit 618afd5): 11.7 mV at tt,
   29.9 mV at fast_hot and none at slow_hot and slow_cold. The phase
   margins grew (77.6, 80.7 and 81.2 deg fast, medium and slow at
   fast_hot), the fast range's loop gain stayed at 88.1 dB, and
   ``settle_fast`` reads 2.25 us at tt and 3.11 us at slow_hot.

The sixth attempt was taken into the design. The clamp stays, because it
bounds OUT1 when the sensor overdrives the input. With INP held at 0.95 V
for 6 us in a scratch tt record, OUT1 fell to 0.099 V with the clamp and
0.037 V without it, OUT recovered in 2.62 us against 2.83 us, and its
undershoot on recovery was 34 mV against 68 mV. In the sign-off records
the clamp does not act.

10.3 Kicks of the bias lines
----------------------------

Each change moved VBP by -65 mV and +60 mV and VBN by +47 mV and -39 mV,
because the switched units' channels and the enables' coupling land on
the lines. Each enable group now has dummy switches on its complementary
enable beside the decode in bias_dist (NMOS 9/12 and 12/12 on VBN, PMOS
2 x 14/2 and 2 x 20/2 on VBP), and the lines carry 4 x 10/18 NMOS
(about 4.8 pF) and 4 x 10/15.5 PMOS (about 3 pF) of gate capacitance
(commit 874aefa). The kicks fell to -21.5 mV and +8.1 mV on VBP and
+4.2 mV and +29.5 mV on VBN at tt. The enables' slowest edge (own row
``enable_edge``, loaded by the core's switch gates) grew from 8.1 ns to
8.74 ns at its worst corner, against 100 ns. No supply current changed,
because the dummies and capacitors carry none. The capacitance does slow
the lines' rise at power-up. In the clean-clone CI runs the supply-ramp
rows at slow_cold went from 10.5 us and 18.3 us (commit 8e7537d) to
20.4 us and 26.0 us (commit 131857b), against 100 us.

10.4 Channel charge of the driver units
---------------------------------------

A scratch split of the tt record showed about -61 mV and +15 mV of the
excursion after FAST rose coming from the output stage on the extraction,
most of it the driver units' channel charge on OUT1. Each switched driver
unit now has a one-finger dummy of 0.875/0.5 beside it, its gate on OUT1
and its channel on the group's complementary enable (ENMB or ENFB), so the
unit's channel and the dummy's trade charge at the edge (schematic commit
c60d31a, drawn at commit 8a65f0d). In the same kind of split the output
stage's share fell to -23.5 mV and +15.6 mV, and ``toggle_excursion`` to
95.5 mV at tt (87.8 mV on the schematic). Section 10.5 gives the split of
the final design, which moves the output stage's source switches too.

10.5 Share of each path
-----------------------

The scratch record below switches the stages apart. It copies the
``toggle`` run folder at tt of commit a947c4b and gives every switch and
dummy of the output stage (the driver and replica switches and dummies,
and the source switches on OUT and on the Rz feed) ideal enables that
change 10 us after the pin. The lines are held in a third copy by 100 pF
each. Each entry gives OUT's lowest and highest distance from the final
value of its stretch.

=============================  ===================  ===================
record                         FAST rises           FAST falls
=============================  ===================  ===================
as built                       -95.5 / +64.7 mV     -19.8 / +45.9 mV
lines held                     -99.2 / +66.4 mV     -18.1 / +46.7 mV
first stage alone              -141.2 / +138.7 mV   -39.6 / +38.4 mV
first stage alone, lines held  -150.3 / +143.0 mV   -22.8 / +42.2 mV
output stage alone             -13.8 / +21.0 mV     -7.6 / +0.9 mV
=============================  ===================  ===================

The first stage's switching charge is now nearly the whole excursion. The
shares do not add, because between the two edges of the split record the
first stage runs at one range and the output stage at the other, which
slows the recovery. The lines now take about 4 mV off the rising change.

10.6 First stage's switching charge (toggle_excursion, open)
------------------------------------------------------------

OUT moves by about the net charge that reaches OUT1 over Cc, so at
1.5 pF each 30 fC is 20 mV. When FAST rises at tt, the new sink units and
their switches pull about 131 fC to 136 fC from FOLDP and FOLDN within
50 ns, TAIL rises 88 mV (about 190 fC on 2.2 pF) while the new tail units
charge their drains, the mirror's switches push about 37 fC, and MIRD
dips 160 mV, so the mirror overshoots and adds 286 fC by 0.3 us. OUT first
rises 61.5 mV at 50 ns while OUT1 dips to 0.49 V, falls to -95.6 mV at
0.2 us and recovers in about 1 us. A charge budget of 75 fC net at OUT1
would meet 50 mV. The attempts are listed below. Attempts 1 to 5 ran on
scratch records at tt with the line dummies in and before the output
stage's dummies, when the tt record read -96.7 / +50.9 mV after FAST rose
and -10.4 / +48.0 mV after it fell. Which view they ran on, schematic or
extraction, was not kept with their figures. Attempts 6 and 7 ran on
scratch copies of the extracted tt record as built then (-95.6 mV).

1. Capacitors of 60 fF from ENF and ENM to TAIL: rise -92 / +19 mV, but
   the fall grew. At 120 fF both grew.
2. Half the mirror's units switched at their sources instead of their
   drains: rise -70 mV, fall -90 / +27 mV.
3. Half of every family switched at the source: ``toggle`` read 143 mV
   and 48 mV at tt and 195 mV and 71 mV at fast_hot with the real
   enables, the rise worse than as built.
4. Half-size dummy switches on TAIL, SKP, SKN, MRP and MRN: within a few
   mV of as built.
5. A PMOS dummy on MIRD: rise -82 mV, fall -51 / +6 mV.
6. Sink units at 6/6 instead of their present size: -93.4 mV.
7. Mirror units at 1.5/6: -81.7 / +43.1 mV, but the offset grows with
   the smaller gate area (section 6).

None of them reaches 50 mV, and the better ones cost offset or the fall.
The row stays in ``signoff/pending`` with its figure. Meeting it needs the
first stage's charge to cancel within the loop's response, for example a
first stage whose switched units keep their channels formed in every
range, which is a redesign of the folded cascode.
