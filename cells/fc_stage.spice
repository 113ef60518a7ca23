* ----------------------------------------------------------------------------
* fc_stage.spice    folded-cascode first stage in eight unit slices
* ----------------------------------------------------------------------------

.subckt fc_stage VDD VSS INP INN OUT1 VBP VBN VCP VCN ENM ENMB ENF ENFB CH CHB TAIL_UNIT

* Every unit keeps its gate on its bias line in every range and is switched
* by a series device at its drain, stacked on the unit's diffusion (name
* _sw). Switched gates shared their charge with the lines and stopped the
* amplifier for about 10 us after FAST rose, and source switches let the
* off units' sources drift, which kicked the lines by 0.1 V. An off unit's
* drain rests on its rail instead, so only the drain-end channel charge
* moves. Slice 0 carries the same switch, always on. Slices 1 to 3 follow
* ENM, slices 4 to 7 ENF.
*
* The PMOS switches are 0.5 um long, because seven off switches of minimum
* length leak enough at ff and 85 C to cost the slow range 0.1 % of gain.
* The sink switches stay minimum, because their channels load FOLDP and
* FOLDN and 0.5 um cost the fast range 2.4 deg of margin.

* ----------------------------------------------------------------------------
* Choppers
* ----------------------------------------------------------------------------
* CHOP flips between conversions and the chip averages each pair of samples,
* so every offset source of the stage changes sign while the signal keeps
* its own. CH and CHB come from bias_dist; CHOP low is the straight state.

* pair gates, NMOS alone: no DC current flows, and 0.96 V of drive is left
* at slow_cold with INP at 0.6625 V
xchgpp    GTP    CHB    INP    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchgnn    GTN    CHB    INN    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchgpn    GTP    CH     INN    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchgnp    GTN    CH     INP    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair drains and sink drains against the folding nodes. These switches sit
* in series with current sources, so only their capacitance on FOLDP and
* FOLDN counts, against the fast range's phase margin.
xchdpp    FOLDP  CHB    DRP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchdnn    FOLDN  CHB    DRN    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchdpn    FOLDN  CH     DRP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchdnp    FOLDP  CH     DRN    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchspp    FOLDP  CHB    SKP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchsnn    FOLDN  CHB    SKN    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchspn    FOLDN  CH     SKP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchsnp    FOLDP  CH     SKN    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror drains against the PMOS cascodes' sources, PMOS near VDD
xchmpp    MIRP   CH     MRP    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchmnn    MIRN   CH     MRN    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchmpn    MIRN   CHB    MRP    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchmnp    MIRP   CHB    MRN    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Tail slices
* ----------------------------------------------------------------------------

* two PMOS units a slice, never one double-width device, because the
* threshold shifts with width and the slice would not copy its generator
xtail0a     TAIL_UNIT VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail0a_sw  TAIL   VSS    TAIL_UNIT VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail0b     t0b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail0b_sw  TAIL   VSS    t0b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail1a     t1a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail1a_sw  TAIL   ENMB   t1a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail1b     t1b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail1b_sw  TAIL   ENMB   t1b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail2a     t2a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail2a_sw  TAIL   ENMB   t2a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail2b     t2b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail2b_sw  TAIL   ENMB   t2b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail3a     t3a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail3a_sw  TAIL   ENMB   t3a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail3b     t3b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail3b_sw  TAIL   ENMB   t3b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail4a     t4a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail4a_sw  TAIL   ENFB   t4a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail4b     t4b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail4b_sw  TAIL   ENFB   t4b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail5a     t5a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail5a_sw  TAIL   ENFB   t5a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail5b     t5b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail5b_sw  TAIL   ENFB   t5b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail6a     t6a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail6a_sw  TAIL   ENFB   t6a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail6b     t6b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail6b_sw  TAIL   ENFB   t6b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail7a     t7a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail7a_sw  TAIL   ENFB   t7a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xtail7b     t7b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xtail7b_sw  TAIL   ENFB   t7b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29

* ----------------------------------------------------------------------------
* Input pair, four finger groups a side
* ----------------------------------------------------------------------------

* short and wide for headroom at ss and 0 C, n-well on the tail. Each group
* of 90/0.25 is twelve fingers of 7.5 um, all in the widest model bin. The
* width is three times the first cut's, for the offset of each CHOP state.
xinp0a    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0b    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0c    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0d    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0e    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0f    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0g    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0h    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0i    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0j    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0k    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0l    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1a    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1b    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1c    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1d    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1e    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1f    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1g    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1h    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1i    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1j    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1k    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1l    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2a    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2b    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2c    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2d    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2e    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2f    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2g    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2h    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2i    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2j    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2k    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2l    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3a    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3b    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3c    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3d    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3e    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3f    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3g    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3h    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3i    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3j    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3k    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3l    DRP    GTP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0a    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0b    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0c    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0d    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0e    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0f    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0g    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0h    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0i    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0j    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0k    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0l    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1a    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1b    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1c    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1d    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1e    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1f    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1g    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1h    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1i    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1j    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1k    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1l    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2a    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2b    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2c    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2d    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2e    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2f    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2g    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2h    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2i    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2j    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2k    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2l    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3a    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3b    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3c    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3d    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3e    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3f    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3g    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3h    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3i    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3j    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3k    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3l    DRN    GTN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79

* ----------------------------------------------------------------------------
* Sink slices
* ----------------------------------------------------------------------------

* two NMOS units a slice, large gate area for low 1/f noise
xsinkp0a    sp0a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp0a_sw SKP    VDD    sp0a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp0b    sp0b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp0b_sw SKP    VDD    sp0b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp1a    sp1a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp1a_sw SKP    ENM    sp1a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp1b    sp1b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp1b_sw SKP    ENM    sp1b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp2a    sp2a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp2a_sw SKP    ENM    sp2a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp2b    sp2b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp2b_sw SKP    ENM    sp2b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp3a    sp3a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp3a_sw SKP    ENM    sp3a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp3b    sp3b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp3b_sw SKP    ENM    sp3b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp4a    sp4a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp4a_sw SKP    ENF    sp4a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp4b    sp4b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp4b_sw SKP    ENF    sp4b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp5a    sp5a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp5a_sw SKP    ENF    sp5a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp5b    sp5b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp5b_sw SKP    ENF    sp5b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp6a    sp6a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp6a_sw SKP    ENF    sp6a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp6b    sp6b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp6b_sw SKP    ENF    sp6b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp7a    sp7a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp7a_sw SKP    ENF    sp7a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkp7b    sp7b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkp7b_sw SKP    ENF    sp7b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn0a    sn0a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn0a_sw SKN    VDD    sn0a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn0b    sn0b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn0b_sw SKN    VDD    sn0b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn1a    sn1a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn1a_sw SKN    ENM    sn1a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn1b    sn1b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn1b_sw SKN    ENM    sn1b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn2a    sn2a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn2a_sw SKN    ENM    sn2a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn2b    sn2b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn2b_sw SKN    ENM    sn2b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn3a    sn3a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn3a_sw SKN    ENM    sn3a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn3b    sn3b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn3b_sw SKN    ENM    sn3b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn4a    sn4a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn4a_sw SKN    ENF    sn4a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn4b    sn4b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn4b_sw SKN    ENF    sn4b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn5a    sn5a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn5a_sw SKN    ENF    sn5a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn5b    sn5b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn5b_sw SKN    ENF    sn5b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn6a    sn6a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn6a_sw SKN    ENF    sn6a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn6b    sn6b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn6b_sw SKN    ENF    sn6b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn7a    sn7a   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn7a_sw SKN    ENF    sn7a   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xsinkn7b    sn7b   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsinkn7b_sw SKN    ENF    sn7b   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29

* ----------------------------------------------------------------------------
* Shared cascodes
* ----------------------------------------------------------------------------

* wide and short, weak inversion over the 8:1 current change
xcasnp    OUT1   VCN    FOLDP  VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasnn    MIRD   VCN    FOLDN  VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcaspp    OUT1   VCP    MIRP   VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcaspn    MIRD   VCP    MIRN   VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Mirror slices
* ----------------------------------------------------------------------------

* one unit a slice, long and narrow: twice the first cut's length at half
* its width halves the unit's share of the offset with the first cut's gate
* area on MIRD. Units of 1/12 put a third more gate on MIRD and slowed the
* change from the fast to the slow range by 1.3 us.
xmirp0      mp0    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirp0_sw   MRP    VSS    mp0    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirp1      mp1    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirp1_sw   MRP    ENMB   mp1    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirp2      mp2    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirp2_sw   MRP    ENMB   mp2    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirp3      mp3    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirp3_sw   MRP    ENMB   mp3    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirp4      mp4    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirp4_sw   MRP    ENFB   mp4    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirp5      mp5    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirp5_sw   MRP    ENFB   mp5    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirp6      mp6    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirp6_sw   MRP    ENFB   mp6    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirp7      mp7    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirp7_sw   MRP    ENFB   mp7    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirn0      mn0    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirn0_sw   MRN    VSS    mn0    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirn1      mn1    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirn1_sw   MRN    ENMB   mn1    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirn2      mn2    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirn2_sw   MRN    ENMB   mn2    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirn3      mn3    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirn3_sw   MRN    ENMB   mn3    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirn4      mn4    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirn4_sw   MRN    ENFB   mn4    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirn5      mn5    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirn5_sw   MRN    ENFB   mn5    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirn6      mn6    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirn6_sw   MRN    ENFB   mn6    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04
xmirn7      mn7    MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=12 ad=0.109 as=0.218 pd=1.04 ps=2.08
xmirn7_sw   MRN    ENFB   mn7    VDD  sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.109 pd=2.08 ps=1.04

.ends fc_stage
