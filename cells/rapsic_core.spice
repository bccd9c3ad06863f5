* Rapsic analog core
.subckt rapsic_core vdd vss inp inn outp outn iref r_int_oa r_int_ca r_int_ob r_int_cb r_rd_a r_rd_b r_rs_a r_rs_b r_cfr r_cm r_cal r_stb r_trim0 r_trim1 r_trim2 r_trim3 r_trim4 r_half comp

* bias and references
Xbias vdd vss iref vcmin vcmi vcmo ib_gm ib_ota ib_dac bias

* transconductor, its common-mode loop closed here
Xgm vdd vss inp inn gp gn vcmin vcmi ib_gm ser ser_b sh sh_b gm_cm gm_cm gm

* charge-transfer OTA
Xota vdd vss sump sumn outp outn vcmo ib_ota trimp trimn cm1 cm1_b cm2 cm2_b ota

* offset trim and its comparator
Xdac vdd vss ib_dac t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b half half_b trimp trimn trimdac
Xcmp vdd vss outp outn stb comp comparator

* switch drives from the logic's requests
Xphases vdd vss r_int_oa r_int_ca r_int_ob r_int_cb r_rd_a r_rd_b r_rs_a r_rs_b r_cfr r_cm r_cal r_stb r_trim0 r_trim1 r_trim2 r_trim3 r_trim4 r_half int_oa int_oa_b int_ca int_ca_b int_ob int_ob_b int_cb int_cb_b rd_a rd_a_b rd_b rd_b_b rs_a rs_a_b rs_b rs_b_b cfr cfr_b cm1 cm1_b cm2 cm2_b ser ser_b sh sh_b stb t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b half half_b phases

* capacitor array, placed last so that its devices leave the other blocks' mismatch draws alone
Xsampler vdd vss gp gn sump sumn outp outn vcmi vcmo int_oa int_oa_b int_ca int_ca_b int_ob int_ob_b int_cb int_cb_b rd_a rd_a_b rd_b rd_b_b rs_a rs_a_b rs_b rs_b_b cfr cfr_b sampler

* wire load estimates between blocks
Cw_gp gp vss 30f
Cw_gn gn vss 30f
Cw_sump sump vss 30f
Cw_sumn sumn vss 30f
Cw_outp outp vss 50f
Cw_outn outn vss 50f
Cw_trimp trimp vss 20f
Cw_trimn trimn vss 20f
.ends rapsic_core
