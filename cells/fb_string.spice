* ----------------------------------------------------------------------------
* fb_string.spice    gain-of-4 feedback string with 3:1 MIM bypass
* ----------------------------------------------------------------------------
* Sixteen equal res_high_po units in one interdigitated row, named by their
* column (xr00 at the left). Columns 03, 04, 11 and 12 hold the bottom leg,
* the other twelve the top leg, so both legs share one centroid:
*
*   A A A B B A A A A A A B B A A A      A = top leg, B = bottom leg
*
* Each unit lies over an n-well of its own, tied to OUT (top leg) or REF
* (bottom leg), so its poly capacitance returns to a driven net instead of
* the substrate. VSS is the p-tap ring around the string, which takes the
* wells' and the MIM plates' capacitance to ground.
*
* A unit is folded into three strips joined in metal, written here as three
* instances (xrNNa, b and c in the order the current passes from OUT), so
* that each strip's head resistance and mismatch draw are simulated as
* drawn. The top leg runs from column 15 down to column 02, which puts FB
* between columns 02 and 03 at the left end of the row, near the
* amplifier's inverting input.

.subckt fb_string OUT FB REF VSS

* ----------------------------------------------------------------------------
* Top leg, OUT to FB
* ----------------------------------------------------------------------------
* w = 0.69 um, 3 x 105.05 um: 150 kOhm a unit at tt, heads included, and
* 217 um2 for the ratio mismatch budget.
xr15a OUT     fold15a OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr15b fold15a fold15b OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr15c fold15b top01   OUT sky130_fd_pr__res_high_po_0p69 l=105.05

xr14a top01   fold14a OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr14b fold14a fold14b OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr14c fold14b top02   OUT sky130_fd_pr__res_high_po_0p69 l=105.05

xr13a top02   fold13a OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr13b fold13a fold13b OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr13c fold13b top03   OUT sky130_fd_pr__res_high_po_0p69 l=105.05

xr10a top03   fold10a OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr10b fold10a fold10b OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr10c fold10b top04   OUT sky130_fd_pr__res_high_po_0p69 l=105.05

xr09a top04   fold09a OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr09b fold09a fold09b OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr09c fold09b top05   OUT sky130_fd_pr__res_high_po_0p69 l=105.05

xr08a top05   fold08a OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr08b fold08a fold08b OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr08c fold08b top06   OUT sky130_fd_pr__res_high_po_0p69 l=105.05

xr07a top06   fold07a OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr07b fold07a fold07b OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr07c fold07b top07   OUT sky130_fd_pr__res_high_po_0p69 l=105.05

xr06a top07   fold06a OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr06b fold06a fold06b OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr06c fold06b top08   OUT sky130_fd_pr__res_high_po_0p69 l=105.05

xr05a top08   fold05a OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr05b fold05a fold05b OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr05c fold05b top09   OUT sky130_fd_pr__res_high_po_0p69 l=105.05

xr00a top09   fold00a OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr00b fold00a fold00b OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr00c fold00b top10   OUT sky130_fd_pr__res_high_po_0p69 l=105.05

xr01a top10   fold01a OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr01b fold01a fold01b OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr01c fold01b top11   OUT sky130_fd_pr__res_high_po_0p69 l=105.05

xr02a top11   fold02a OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr02b fold02a fold02b OUT sky130_fd_pr__res_high_po_0p69 l=105.05
xr02c fold02b FB      OUT sky130_fd_pr__res_high_po_0p69 l=105.05

* ----------------------------------------------------------------------------
* Bottom leg, FB to REF
* ----------------------------------------------------------------------------
xr03a FB      fold03a REF sky130_fd_pr__res_high_po_0p69 l=105.05
xr03b fold03a fold03b REF sky130_fd_pr__res_high_po_0p69 l=105.05
xr03c fold03b bot01   REF sky130_fd_pr__res_high_po_0p69 l=105.05

xr04a bot01   fold04a REF sky130_fd_pr__res_high_po_0p69 l=105.05
xr04b fold04a fold04b REF sky130_fd_pr__res_high_po_0p69 l=105.05
xr04c fold04b bot02   REF sky130_fd_pr__res_high_po_0p69 l=105.05

xr11a bot02   fold11a REF sky130_fd_pr__res_high_po_0p69 l=105.05
xr11b fold11a fold11b REF sky130_fd_pr__res_high_po_0p69 l=105.05
xr11c fold11b bot03   REF sky130_fd_pr__res_high_po_0p69 l=105.05

xr12a bot03   fold12a REF sky130_fd_pr__res_high_po_0p69 l=105.05
xr12b fold12a fold12b REF sky130_fd_pr__res_high_po_0p69 l=105.05
xr12c fold12b REF     REF sky130_fd_pr__res_high_po_0p69 l=105.05

* ----------------------------------------------------------------------------
* MIM bypass, one unit across the top leg and three across the bottom
* ----------------------------------------------------------------------------
* 6 um x 6 um, about 76 fF. A larger unit flattens beta but lengthens the
* residual tail, which decays with Rtop times Ctop plus the top leg's poly
* capacitance. The bottom plates (c1) sit on OUT and REF to keep their
* substrate capacitance off FB.
xcap_top  FB OUT sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_bot1 FB REF sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_bot2 FB REF sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_bot3 FB REF sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ends fb_string
