* ----------------------------------------------------------------------------
* navy_amp.spice    amplifier with its bias, without the feedback string
* ----------------------------------------------------------------------------

.subckt navy_amp VDD VSS INP INN OUT FAST MID

* bias
Xref   VDD VSS IREF bias_ref
Xdist  VDD VSS IREF FAST MID VBP VBN VCP VCN ENM ENMB ENF ENFB bias_dist

* amplifier
Xcore  VDD VSS INP INN OUT VBP VBN VCP VCN ENM ENMB ENF ENFB ota_core

.ends navy_amp
