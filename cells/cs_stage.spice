* ----------------------------------------------------------------------------
* cs_stage.spice    common-source output stage with tracking Miller zero
* ----------------------------------------------------------------------------

.subckt cs_stage VDD VSS OUT1 OUT VBP VBN ENM ENMB ENF ENFB

* The source and replica units carry drain switches (name _sw) as in
* fc_stage. Near the bottom of the output range a PMOS switch cannot pass
* its unit's current at a small drop, so it runs as a cascode with its gate
* at 0 V, which leaves the unit 0.6 V or more at 1.62 V.

* ----------------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------------

* One unit a slice at the fast range's density (W/L 5.25 at 0.75 uA), so
* OUT1 sits at one level in every range. Three fingers of 0.875 um, the
* replica units' finger width, so both use one model bin. The NMOS drain
* switch passes 0.75 uA at a few mV and a falling step's peak at tens of mV.

xdrv0a    d0     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv0b    d0     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv0c    d0     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv0_sw   OUT    VDD    d0     VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33

xdrv1a    d1     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv1b    d1     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv1c    d1     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv1_sw   OUT    ENM    d1     VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33

xdrv2a    d2     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv2b    d2     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv2c    d2     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv2_sw   OUT    ENM    d2     VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33

xdrv3a    d3     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv3b    d3     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv3c    d3     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv3_sw   OUT    ENM    d3     VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33

xdrv4a    d4     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv4b    d4     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv4c    d4     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv4_sw   OUT    ENF    d4     VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33

xdrv5a    d5     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv5b    d5     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv5c    d5     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv5_sw   OUT    ENF    d5     VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33

xdrv6a    d6     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv6b    d6     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv6c    d6     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv6_sw   OUT    ENF    d6     VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33

xdrv7a    d7     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv7b    d7     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv7c    d7     OUT1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrv7_sw   OUT    ENF    d7     VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33

* OUT1 charge dummies, one finger of each switched driver unit, beside
* their groups. A driver unit's drain rests at VSS while its switch is open,
* so the unit sits in triode and holds its full channel charge from OUT1;
* when the switch closes it saturates and returns the drain-end share to
* OUT1, which rose 64 mV and threw OUT by -61 mV on the extraction (tt).
* Each dummy forms its channel on the group's complementary enable as the
* group turns on, and takes up about that charge.
xdrvdm1   ENMB   OUT1   ENMB   VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrvdm2   ENMB   OUT1   ENMB   VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrvdm3   ENMB   OUT1   ENMB   VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrvdf4   ENFB   OUT1   ENFB   VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrvdf5   ENFB   OUT1   ENFB   VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrvdf6   ENFB   OUT1   ENFB   VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xdrvdf7   ENFB   OUT1   ENFB   VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33

* ----------------------------------------------------------------------------
* Output source
* ----------------------------------------------------------------------------

* three PMOS units a slice
xsrc0a      o0a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc0a_sw   OUT    VSS    o0a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc0b      o0b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc0b_sw   OUT    VSS    o0b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc0c      o0c    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc0c_sw   OUT    VSS    o0c    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc1a      o1a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc1a_sw   OUT    ENMB   o1a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc1b      o1b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc1b_sw   OUT    ENMB   o1b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc1c      o1c    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc1c_sw   OUT    ENMB   o1c    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc2a      o2a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc2a_sw   OUT    ENMB   o2a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc2b      o2b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc2b_sw   OUT    ENMB   o2b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc2c      o2c    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc2c_sw   OUT    ENMB   o2c    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc3a      o3a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc3a_sw   OUT    ENMB   o3a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc3b      o3b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc3b_sw   OUT    ENMB   o3b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc3c      o3c    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc3c_sw   OUT    ENMB   o3c    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc4a      o4a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc4a_sw   OUT    ENFB   o4a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc4b      o4b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc4b_sw   OUT    ENFB   o4b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc4c      o4c    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc4c_sw   OUT    ENFB   o4c    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc5a      o5a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc5a_sw   OUT    ENFB   o5a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc5b      o5b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc5b_sw   OUT    ENFB   o5b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc5c      o5c    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc5c_sw   OUT    ENFB   o5c    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc6a      o6a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc6a_sw   OUT    ENFB   o6a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc6b      o6b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc6b_sw   OUT    ENFB   o6b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc6c      o6c    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc6c_sw   OUT    ENFB   o6c    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc7a      o7a    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc7a_sw   OUT    ENFB   o7a    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc7b      o7b    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc7b_sw   OUT    ENFB   o7b    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xsrc7c      o7c    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsrc7c_sw   OUT    ENFB   o7c    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29

* ----------------------------------------------------------------------------
* Driver replica and nulling resistor
* ----------------------------------------------------------------------------

* one PMOS unit a slice
xrsrc0      r0     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xrsrc0_sw   RZG    VSS    r0     VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xrsrc1      r1     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xrsrc1_sw   RZG    ENMB   r1     VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xrsrc2      r2     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xrsrc2_sw   RZG    ENMB   r2     VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xrsrc3      r3     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xrsrc3_sw   RZG    ENMB   r3     VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xrsrc4      r4     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xrsrc4_sw   RZG    ENFB   r4     VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xrsrc5      r5     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xrsrc5_sw   RZG    ENFB   r5     VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xrsrc6      r6     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xrsrc6_sw   RZG    ENFB   r6     VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xrsrc7      r7     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xrsrc7_sw   RZG    ENFB   r7     VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29

* one finger a slice, at the driver units' density, so RDRV equals OUT1 in
* every range and Rz follows 1/gm2
xrdrv0     rd0    RDRV   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv0_sw  RDRV   VDD    rd0    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv1     rd1    RDRV   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv1_sw  RDRV   ENM    rd1    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv2     rd2    RDRV   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv2_sw  RDRV   ENM    rd2    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv3     rd3    RDRV   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv3_sw  RDRV   ENM    rd3    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv4     rd4    RDRV   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv4_sw  RDRV   ENF    rd4    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv5     rd5    RDRV   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv5_sw  RDRV   ENF    rd5    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv6     rd6    RDRV   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv6_sw  RDRV   ENF    rd6    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv7     rd7    RDRV   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.5 ad=0.254 as=0.254 pd=2.33 ps=2.33
xrdrv7_sw  RDRV   ENF    rd7    VSS  sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33

xrzrep    RZG    RZG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* triode with its source near OUT1, so Rz follows 1/gm2 in both ranges. W/L 3
* sets Rz near 8/gm2, which puts the zero in the left half-plane, below
* the output pole
xrz       OUT1   RZG    CZ     VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ----------------------------------------------------------------------------
* Output clamp
* ----------------------------------------------------------------------------

* A follower on OUT1 keeps the driver near its threshold while a rising step
* slews OUT. Its gate sits one replica Vgs above RDRV, the rest level of
* OUT1. The replica has 512 times the clamp's W/L at about 14 nA, so the
* clamp leaks some 30 pA at rest and takes hold about 0.4 V below OUT1.
xclsrc    CLG    VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclrep0   CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep1   CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep2   CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep3   CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep4   CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep5   CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep6   CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep7   CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep8   CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep9   CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep10  CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep11  CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep12  CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep13  CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep14  CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclrep15  CLG    CLG    RDRV   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp    VDD    CLG    OUT1   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Miller capacitor, about 1.5 pF. At 1 pF, sized with the wider input pair,
* a rising 0.5 V step overshot by 0.11 V on the extraction, 0.13 V at fast_hot
xcc       OUT    CZ     sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

.ends cs_stage
