* navy_amp fitted by scripts/model_bench.py at corner tt
.subckt navy_amp VDD VSS INP INN OUT FAST
Namp VDD VSS INP INN OUT FAST navy_amp_fit
.ends navy_amp
.model navy_amp_fit navy_amp cc_fast=7e-13 cc_slow=7e-13 en_fast=7e-08 en_slow=1.6e-07 fcorner_fast=2500 fcorner_slow=1400 gm1_fast=3.2e-05 gm1_slow=5.2e-06
