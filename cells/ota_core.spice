* ----------------------------------------------------------------------------
* ota_core.spice    two-stage amplifier core
* ----------------------------------------------------------------------------

.subckt ota_core VDD VSS INP INN OUT VBP VBN VCP VCN ENM ENMB ENF ENFB CH CHB

* TAIL_UNIT is tail unit 0a's own drain, above its switch. The layout labels
* it by this name, so the gain bench reads the unit's Vsd on the schematic
* and on the extraction alike.
xfc VDD VSS INP INN OUT1 VBP VBN VCP VCN ENM ENMB ENF ENFB CH CHB TAIL_UNIT fc_stage
xcs VDD VSS OUT1 OUT VBP VBN ENM ENMB ENF ENFB cs_stage

.ends ota_core
