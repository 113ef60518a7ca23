* The cells of bench beta
* bias_ref
.subckt bias_ref VDD VSS IREF
.ends bias_ref
