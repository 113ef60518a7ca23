* navy_amp fitted by scripts/model_bench.py at corner tt
.subckt navy_amp VDD VSS INP INN OUT FAST MID CHOP
Namp VDD VSS INP INN OUT FAST MID navy_amp_fit
.ends navy_amp
.model navy_amp_fit navy_amp c1_fast=7.7962005e-14 c1_mid=7.8627306e-14 c1_slow=7.3897068e-14 cc_fast=6.95645e-13 cc_mid=6.95645e-13 cc_slow=6.95645e-13 cdiff_fast=4.6438995e-14 cdiff_mid=4.7313894e-14 cdiff_slow=4.7606698e-14 cin_fast=1.1168137e-14 cin_mid=1.0922791e-14 cin_slow=1.0589482e-14 clag_fast=0 clag_mid=0 clag_slow=0 co_fast=2.9851038e-14 co_mid=3.0052974e-14 co_slow=3.0196403e-14 en_fast=6.9757609e-08 en_mid=9.3226046e-08 en_slow=1.6640698e-07 fcorner_fast=2595.8812 fcorner_mid=1914.2373 fcorner_slow=1370.4832 gclamp=0.001 gm1_fast=3.4543379e-05 gm1_mid=1.8752608e-05 gm1_slow=5.5015461e-06 gm2_fast=0.00013243323 gm2_mid=6.9432533e-05 gm2_slow=1.846609e-05 i1_fast=3.953695e-06 i1_mid=1.978465e-06 i1_slow=4.9421187e-07 iq_fast=1.8327881e-05 iq_mid=1.0426961e-05 iq_slow=4.4899483e-06 isrc_fast=6.0500137e-06 isrc_mid=3.1213415e-06 isrc_slow=7.9484778e-07 r1_fast=61502484 r1_mid=1.3131755e+08 r1_slow=4.8020277e+08 ro_fast=796570.35 ro_mid=1505179.6 ro_slow=5645299.9 rz_fast=56174.789 rz_mid=112009.99 rz_slow=416475.09 tau1_fast=9.5800006e-09 tau1_mid=7.457579e-09 tau1_slow=1.3436225e-08 tlag_fast=3.1622777e-07 tlag_mid=1e-08 tlag_slow=1.9952623e-08 tmir_fast=2.7541464e-08 tmir_mid=6.9907595e-08 tmir_slow=3.5115117e-07 trange=1.123807e-08 vclamp=0.01 vk_fast=0.019617686 vk_mid=0.018802471 vk_slow=0.018219376 vrest=0.6 vsat=0.1 vt_fast=0.46317157 vt_mid=0.4630277 vt_slow=0.46491008 x0_fast=0.5 x0_mid=0.5 x0_slow=0.5 xhigh_fast=1.5 xhigh_mid=1.5 xhigh_slow=1.5 xlow_fast=-0.3 xlow_mid=-0.3 xlow_slow=-0.054480781
