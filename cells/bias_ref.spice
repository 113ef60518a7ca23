* ----------------------------------------------------------------------------
* bias_ref.spice    constant-gm beta-multiplier current reference
* ----------------------------------------------------------------------------

.subckt bias_ref VDD VSS IREF

* ----------------------------------------------------------------------------
* PMOS mirror and output copy
* ----------------------------------------------------------------------------
* Moderate inversion for mirror matching. Vsg is 1.16 V at ss and 0 C, which
* still leaves 0.39 V across the eight-unit side at 1.62 V.
xmp_diode  bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for output resistance
xmp_copy   bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 with xmp_diode
* Four unit copies to IREF: the VBN generator runs four units, so VBN
* recovers four times faster from a range change.
xmp_out_a  IREF   bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_out_b  IREF   bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_out_c  IREF   bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_out_d  IREF   bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* NMOS pair, one unit against eight
* ----------------------------------------------------------------------------
* Weak inversion (gm/Id of 23 per volt at 250 nA), so the current is
* UT ln(8) / R and gm/Id of the units holds over temperature.
xmn_diode  bias_n bias_n VSS   VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit
xmn_unit_1 bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ K = 8
xmn_unit_2 bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_unit_3 bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_unit_4 bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_unit_5 bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_unit_6 bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_unit_7 bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_unit_8 bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Degeneration resistor
* ----------------------------------------------------------------------------
* 4 x 70 kOhm for 250 nA at tt. Each unit is drawn as ten strips of
* w = 0.69 um, l = 13.695 um joined in metal, written here strip by strip
* (a to j), so that every head's resistance and mismatch draw is simulated.

xres_1a degen   res_1a  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_1b res_1a  res_1b  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_1c res_1b  res_1c  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_1d res_1c  res_1d  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_1e res_1d  res_1e  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_1f res_1e  res_1f  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_1g res_1f  res_1g  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_1h res_1g  res_1h  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_1i res_1h  res_1i  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_1j res_1i  res_1   VSS sky130_fd_pr__res_high_po_0p69 l=13.695

xres_2a res_1   res_2a  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_2b res_2a  res_2b  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_2c res_2b  res_2c  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_2d res_2c  res_2d  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_2e res_2d  res_2e  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_2f res_2e  res_2f  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_2g res_2f  res_2g  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_2h res_2g  res_2h  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_2i res_2h  res_2i  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_2j res_2i  res_2   VSS sky130_fd_pr__res_high_po_0p69 l=13.695

xres_3a res_2   res_3a  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_3b res_3a  res_3b  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_3c res_3b  res_3c  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_3d res_3c  res_3d  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_3e res_3d  res_3e  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_3f res_3e  res_3f  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_3g res_3f  res_3g  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_3h res_3g  res_3h  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_3i res_3h  res_3i  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_3j res_3i  res_3   VSS sky130_fd_pr__res_high_po_0p69 l=13.695

xres_4a res_3   res_4a  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_4b res_4a  res_4b  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_4c res_4b  res_4c  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_4d res_4c  res_4d  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_4e res_4d  res_4e  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_4f res_4e  res_4f  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_4g res_4f  res_4g  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_4h res_4g  res_4h  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_4i res_4h  res_4i  VSS sky130_fd_pr__res_high_po_0p69 l=13.695
xres_4j res_4i  VSS     VSS sky130_fd_pr__res_high_po_0p69 l=13.695
* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* While the reference is off, sense is held low and kick is high, so
* xstart_kick passes current from bias_p into bias_n. Once the mirror runs,
* xstart_sense pulls sense to VDD, kick falls and the latch cuts every path,
* so no current flows here after start-up. The inverter threshold sits high,
* so kick follows VDD while sense is low.
xstart_kick  bias_p kick  bias_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off at Vgs = -Vgs(unit)
xstart_sense sense  bias_p VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short, so it wins near 30 % of I_u
* The keeper is w = 0.5 because the ss model of w = 0.42, l = 20 returns NaN
* at zero bias and stops the transient at its first point.
xstart_hold1 sense  kick  hold   VSS sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.15 as=0.15 pd=1.58 ps=1.58  $ weak keeper, two in series
xstart_hold2 hold   kick  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5  l=20  ad=0.15 as=0.15 pd=1.58 ps=1.58
xstart_invp  kick   sense VDD    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong, for a high threshold
xstart_invn  kick   sense VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak

* The drain junction of xstart_sense couples sense to VDD during a fast ramp.
* This capacitor keeps sense low until the keeper is on.
xstart_cap   sense  VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends bias_ref
