* The cells of bench pm_fast
* ota_core, extracted by Magic
.subckt ota_core VDD VSS
.ends ota_core
* bias_ref
.subckt bias_ref VDD VSS IREF
.ends bias_ref
