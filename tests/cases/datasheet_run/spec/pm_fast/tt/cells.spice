* The cells of bench pm_fast
* ota_core, extracted by Magic
* bias_ref
.subckt ota_core VDD VSS
.ends ota_core
