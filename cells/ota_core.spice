* ----------------------------------------------------------------------------
* ota_core.spice    two-stage amplifier core
* ----------------------------------------------------------------------------

.subckt ota_core VDD VSS INP INN OUT VBP VBN VCP VCN ENM ENMB ENF ENFB

xfc VDD VSS INP INN OUT1 VBP VBN VCP VCN ENM ENMB ENF ENFB fc_stage
xcs VDD VSS OUT1 OUT VBP VBN ENM ENMB ENF ENFB cs_stage

.ends ota_core
