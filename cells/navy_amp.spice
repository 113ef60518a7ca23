* ----------------------------------------------------------------------------
* navy_amp.spice    amplifier with its bias, without the feedback string
* ----------------------------------------------------------------------------

.subckt navy_amp VDD VSS INP INN OUT FAST MID CHOP

* bias
Xref   VDD VSS IREF bias_ref
Xdist  VDD VSS IREF FAST MID CHOP VBP VBN VCP VCN ENM ENMB ENF ENFB CH CHB bias_dist

* amplifier
Xcore  VDD VSS INP INN OUT VBP VBN VCP VCN ENM ENMB ENF ENFB CH CHB ota_core

.ends navy_amp
