* ----------------------------------------------------------------------------
* bias_dist.spice    unit-density bias generators and range decode
* ----------------------------------------------------------------------------

.subckt bias_dist VDD VSS IREF FAST MID CHOP VBP VBN VCP VCN ENM ENMB ENF ENFB CH CHB

* ----------------------------------------------------------------------------
* Range decode
* ----------------------------------------------------------------------------
* ENF (slices 4 to 7) follows FAST, ENM (slices 1 to 3) is FAST or MID.
* Static pins, so every gate is minimum size; each enable only charges the
* switch gates of its group.

* ENFB, ENF
xinvfn    ENFB   FAST   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvfp    ENFB   FAST   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffn    ENF    ENFB   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffp    ENF    ENFB   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ENMB as NOR of FAST and MID, series PMOS at twice the width
xnormfn   ENMB   FAST   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnormmn   ENMB   MID    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnormfp   norm   FAST   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.97
xnormmp   ENMB   MID    norm   VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.97
xbufmn    ENM    ENMB   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufmp    ENM    ENMB   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Chopper phases
* ----------------------------------------------------------------------------
* CHB falls before CH rises when CHOP rises, and the other way round, one
* gate delay apart. Only the flip's transient sees the overlap.

xchinvn   CHB    CHOP   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xchinvp   CHB    CHOP   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xchbufn   CH     CHB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xchbufp   CH     CHB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* VBN from the reference current
* ----------------------------------------------------------------------------

* Each generator unit carries an always-on twin of the slices' drain
* switch (name _sw), so the slices copy it at the same bias.

* Four NMOS units at I_u each. A range change moves the drain-end channel
* charge of the long sinks, which kicked VBN by about 50 mV with one unit
* and took about 10 us to recover in the slow range.
xnref_a   grefa  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xnref_a_sw IREF  VDD    grefa  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xnref_b   grefb  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xnref_b_sw IREF  VDD    grefb  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xnref_c   grefc  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xnref_c_sw IREF  VDD    grefc  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xnref_d   grefd  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xnref_d_sw IREF  VDD    grefd  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29

* IREF and VBN are separate pins, so a short poly link closes the diode
xrlink    IREF   VBN    VSS  sky130_fd_pr__res_high_po_0p69 l=2

* ----------------------------------------------------------------------------
* VBP
* ----------------------------------------------------------------------------

* two NMOS units, twice the line current for a faster recovery
xnbp_a    gnbpa  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xnbp_a_sw VBP    VDD    gnbpa  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xnbp_b    gnbpb  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xnbp_b_sw VBP    VDD    gnbpb  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
* two PMOS units, weak inversion so a tail slice saturates at 0.1 V
xpbp_a    gpbpa  VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xpbp_a_sw VBP    VSS    gpbpa  VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpbp_b    gpbpb  VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xpbp_b_sw VBP    VSS    gpbpb  VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29

* ----------------------------------------------------------------------------
* VCN, wide-swing stack
* ----------------------------------------------------------------------------

* PMOS unit
xpcn      gpcn   VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xpcn_sw   VCN    VSS    gpcn   VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
* half the cascode width, so its density lies between the two ranges
xncn      VCN    VCN    NSTACK VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak device puts 0.18 V to 0.3 V across the sink slices in both ranges
xnsn      NSTACK VCN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.218 as=0.218 pd=2.08 ps=2.08

* ----------------------------------------------------------------------------
* VCP, wide-swing stack
* ----------------------------------------------------------------------------

* NMOS unit
xncp      gncp   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xncp_sw   VCP    VDD    gncp   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
* half the cascode width
xpcp      VCP    VCP    PSTACK VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak device puts 0.25 V to 0.4 V across the mirror slices
xpsp      PSTACK VCP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Line charge
* ----------------------------------------------------------------------------
* When a group turns on, its units' drains leave the rail and the drain-end
* channel charge returns to the line (VBP down and VBN up by 40 to 70 mV on
* the extraction, and the other way when the group turns off). Each dummy
* below has its gate on the line and its channel on the enable that reaches
* the units' rail as the group turns on, so it takes up about that charge
* at the same edge.

* ENM group: 12 sinks, 18 PMOS units
xdvbn_m   ENMB   VBN    ENMB   VSS  sky130_fd_pr__nfet_01v8 w=9  l=12 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdvbp_ma  ENM    VBP    ENM    VDD  sky130_fd_pr__pfet_01v8 w=14 l=2  ad=4.06 as=4.06 pd=28.58 ps=28.58
xdvbp_mb  ENM    VBP    ENM    VDD  sky130_fd_pr__pfet_01v8 w=14 l=2  ad=4.06 as=4.06 pd=28.58 ps=28.58

* ENF group: 16 sinks, 24 PMOS units
xdvbn_f   ENFB   VBN    ENFB   VSS  sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdvbp_fa  ENF    VBP    ENF    VDD  sky130_fd_pr__pfet_01v8 w=20 l=2  ad=5.8  as=5.8  pd=40.58 ps=40.58
xdvbp_fb  ENF    VBP    ENF    VDD  sky130_fd_pr__pfet_01v8 w=20 l=2  ad=5.8  as=5.8  pd=40.58 ps=40.58

* The dummies' charge arrives one gate delay off the units' and rises with
* the enable's own edge, so about 4.8 pF on VBN and 3 pF on VBP keep the
* remaining spikes of 10 to 20 ns near 20 mV. More slows the lines' recovery.

* VBN to VSS, NMOS at the sinks' inversion level
xcvbn_a   VSS    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=10 l=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcvbn_b   VSS    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=10 l=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcvbn_c   VSS    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=10 l=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcvbn_d   VSS    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=10 l=18 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBP to VDD, PMOS in the well on VDD
xcvbp_a   VDD    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=10 l=15.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcvbp_b   VDD    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=10 l=15.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcvbp_c   VDD    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=10 l=15.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcvbp_d   VDD    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=10 l=15.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends bias_dist
