* ----------------------------------------------------------------------------
* navy_amp.spice    amplifier with its bias, without the feedback string
* ----------------------------------------------------------------------------

.subckt navy_amp VDD VSS INP INN OUT FAST MID

* bias
Xref   VDD VSS IREF bias_ref
Xdist  VDD VSS IREF FAST MID VBP VBN VCP VCN ENM ENMB ENF ENFB bias_dist

* amplifier
Xcore  VDD VSS INP INN OUT VBP VBN VCP VCN ENM ENMB ENF ENFB ota_core

* estimated wire loads
* The bias lines and enables run across the whole core, about 150 um each
* on metal 2 at about 0.1 fF/um.
Cw_vbp  VBP  VSS 15f
Cw_vbn  VBN  VSS 15f
Cw_vcp  VCP  VSS 15f
Cw_vcn  VCN  VSS 15f
Cw_enm  ENM  VSS 15f
Cw_enmb ENMB VSS 15f
Cw_enf  ENF  VSS 15f
Cw_enfb ENFB VSS 15f

.ends navy_amp
