* ----------------------------------------------------------------------------
* cs_stage.spice    common-source output stage with tracking Miller zero
* ----------------------------------------------------------------------------

.subckt cs_stage VDD VSS OUT1 OUT VBP VBN EN ENB

* ----------------------------------------------------------------------------
* Slice gate switch
* ----------------------------------------------------------------------------

* minimum size, it only charges gates
xswn      VBP    EN     SRCG   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp      VBP    ENB    SRCG   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswo      SRCG   EN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Driver and output source
* ----------------------------------------------------------------------------

* W/L about 40 keeps Vgs above 0.37 V at ff, 85 C, slow range. Three
* fingers of 7 um, the width of its replica, so both use one model bin
xdrv_a    OUT    OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=1.35 as=1.35 pd=9.7 ps=9.7
xdrv_b    OUT    OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=1.35 as=1.35 pd=9.7 ps=9.7
xdrv_c    OUT    OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=1.35 as=1.35 pd=9.7 ps=9.7

* three PMOS units a slice
xsrc0a    OUT    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc0b    OUT    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc0c    OUT    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc1a    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc1b    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc1c    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc2a    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc2b    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc2c    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc3a    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc3b    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc3c    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc4a    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc4b    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc4c    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc5a    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc5b    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc5c    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc6a    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc6b    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc6c    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc7a    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc7b    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc7c    OUT    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Driver replica and nulling resistor
* ----------------------------------------------------------------------------

* one PMOS unit a slice
xrsrc0    RZG    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsrc1    RZG    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsrc2    RZG    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsrc3    RZG    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsrc4    RZG    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsrc5    RZG    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsrc6    RZG    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsrc7    RZG    SRCG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* a third of the driver at a third of its current, so both sit at the same Vgs
xrdrv     RDRV   RDRV   VSS    VSS  sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrzrep    RZG    RZG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* triode with its source near OUT1, so Rz follows 1/gm2 in both ranges. W/L 3
* sets Rz near 8/gm2, which puts the zero in the left half-plane, below
* the output pole
xrz       OUT1   RZG    CZ     VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Miller capacitor, about 0.7 pF
xcc       OUT    CZ     sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

.ends cs_stage
