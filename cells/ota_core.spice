* ----------------------------------------------------------------------------
* ota_core.spice    two-stage amplifier core
* ----------------------------------------------------------------------------

.subckt ota_core VDD VSS INP INN OUT VBP VBN VCP VCN EN ENB

xfc VDD VSS INP INN OUT1 VBP VBN VCP VCN EN ENB fc_stage
xcs VDD VSS OUT1 OUT VBP VBN EN ENB cs_stage

.ends ota_core
