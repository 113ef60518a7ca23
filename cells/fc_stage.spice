* ----------------------------------------------------------------------------
* fc_stage.spice    folded-cascode first stage in eight unit slices
* ----------------------------------------------------------------------------

.subckt fc_stage VDD VSS INP INN OUT1 VBP VBN VCP VCN EN ENB

* ----------------------------------------------------------------------------
* Slice gate switches
* ----------------------------------------------------------------------------

* minimum size, they only charge gates
* tail line
xswtn     VBP    EN     TAILG  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswtp     VBP    ENB    TAILG  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswto     TAILG  EN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sink line
xswsn     VBN    EN     SINKG  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswsp     VBN    ENB    SINKG  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswso     SINKG  ENB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* mirror line, a full gate because MIRD sits low at ss and 1.62 V
xswmn     MIRD   EN     MIRG   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswmp     MIRD   ENB    MIRG   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswmo     MIRG   EN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Tail slices
* ----------------------------------------------------------------------------

* two PMOS units a slice, never one double-width device, because the
* threshold shifts with width and the slice would not copy its generator
xtail0a   TAIL   VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail0b   TAIL   VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1a   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1b   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2a   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2b   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3a   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3b   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4a   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4b   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5a   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5b   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail6a   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail6b   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail7a   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail7b   TAIL   TAILG  VDD    VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Input pair, four finger groups a side
* ----------------------------------------------------------------------------

* short and wide for headroom at ss and 0 C, n-well on the tail. Each group
* of 30/0.25 is four fingers of 7.5 um, all in the widest model bin as the
* single device was, drawn S D S D S
xinp0a    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0b    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0c    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp0d    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1a    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1b    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1c    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp1d    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2a    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2b    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2c    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp2d    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3a    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3b    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3c    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinp3d    FOLDP  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0a    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0b    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0c    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn0d    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1a    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1b    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1c    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn1d    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2a    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2b    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2c    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn2d    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3a    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3b    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3c    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79
xinn3d    FOLDN  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=1.09 as=1.09 pd=7.79 ps=7.79

* ----------------------------------------------------------------------------
* Sink slices
* ----------------------------------------------------------------------------

* two NMOS units a slice, large gate area for low 1/f noise
xsinkp0a  FOLDP  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp0b  FOLDP  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp1a  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp1b  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp2a  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp2b  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp3a  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp3b  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp4a  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp4b  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp5a  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp5b  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp6a  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp6b  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp7a  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkp7b  FOLDP  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn0a  FOLDN  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn0b  FOLDN  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn1a  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn1b  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn2a  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn2b  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn3a  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn3b  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn4a  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn4b  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn5a  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn5b  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn6a  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn6b  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn7a  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkn7b  FOLDN  SINKG  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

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

* one unit a slice, long for low 1/f noise, short enough to keep the
* mirror pole above the fast-range crossover
xmirp0    MIRP   MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirp1    MIRP   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirp2    MIRP   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirp3    MIRP   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirp4    MIRP   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirp5    MIRP   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirp6    MIRP   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirp7    MIRP   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirn0    MIRN   MIRD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirn1    MIRN   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirn2    MIRN   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirn3    MIRN   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirn4    MIRN   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirn5    MIRN   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirn6    MIRN   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirn7    MIRN   MIRG   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends fc_stage
