* navy_amp fitted by scripts/model_bench.py at corner tt
.subckt navy_amp VDD VSS INP INN OUT FAST MID CHOP
Namp VDD VSS INP INN OUT FAST MID CHOP navy_amp_fit
.ends navy_amp
.model navy_amp_fit navy_amp c1_fast=7.8940179e-14 c1_mid=7.8121308e-14 c1_slow=7.1029512e-14 cc_fast=6.95645e-13 cc_mid=6.95645e-13 cc_slow=6.95645e-13 cdiff_fast=4.4914495e-14 cdiff_mid=4.727417e-14 cdiff_slow=4.7486699e-14 cin_fast=1.5293238e-14 cin_mid=1.5070658e-14 cin_slow=1.4739411e-14 clag_fast=0 clag_mid=0 clag_slow=0 co_fast=2.9699838e-14 co_mid=3.0116477e-14 co_slow=3.0332419e-14 en_fast=7.0123966e-08 en_mid=9.3518779e-08 en_slow=1.6658068e-07 fcorner_fast=2565.7536 fcorner_mid=1900.7562 fcorner_slow=1367.3791 gclamp=0.001 gm1_fast=3.4537375e-05 gm1_mid=1.8751681e-05 gm1_slow=5.5021797e-06 gm2_fast=0.00013234727 gm2_mid=6.9355568e-05 gm2_slow=1.8393794e-05 i1_fast=3.9531522e-06 i1_mid=1.9793361e-06 i1_slow=4.9414402e-07 iq_fast=1.8326347e-05 iq_mid=1.0431082e-05 iq_slow=4.4903142e-06 isrc_fast=5.7665399e-06 isrc_mid=2.9206213e-06 isrc_slow=7.5401009e-07 r1_fast=60455399 r1_mid=1.3076623e+08 r1_slow=4.8178414e+08 ro_fast=796299.34 ro_mid=1504895 ro_slow=5643765.7 rz_fast=54404.95 rz_mid=113433.28 rz_slow=416304.49 tau1_fast=9.5643727e-09 tau1_mid=8.7585144e-09 tau1_slow=1.7718917e-08 tlag_fast=3.9810717e-08 tlag_mid=2.5118864e-08 tlag_slow=2.8183829e-08 tmir_fast=2.7228831e-08 tmir_mid=7.1463662e-08 tmir_slow=3.467185e-07 trange=1.0751614e-08 vclamp=0.01 vk_fast=0.019307724 vk_mid=0.018253014 vk_slow=0.016261683 vos_fast=0 vos_mid=0 vos_slow=0 vres_fast=-3.05938e-05 vres_mid=-3.63635e-05 vres_slow=-4.87684e-05 vrest=0.6 vsat=0.1 vt_fast=0.46579352 vt_mid=0.46630709 vt_slow=0.46509587 x0_fast=0.5 x0_mid=0.5 x0_slow=0.5 xhigh_fast=1.5 xhigh_mid=1.5 xhigh_slow=1.5 xlow_fast=0.10650328 xlow_mid=0.10030914 xlow_slow=-0.3
