* Overlap sampler and feedback capacitors
.subckt sampler vdd vss gp gn sump sumn outp outn vcmi vcmo int_oa int_oa_b int_ca int_ca_b int_ob int_ob_b int_cb int_cb_b rd_a rd_a_b rd_b rd_b_b rs_a rs_a_b rs_b rs_b_b cfr cfr_b

* p side capacitors, 1.875 pF units with top plates on the switches
XCAp1 ca_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47 $ centre, 7.5 pF
XCAp2 ca_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCAp3 ca_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCAp4 ca_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCBp1 cb_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCBp2 cb_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCBp3 cb_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCBp4 cb_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOAAp1 oaa_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47 $ overlap half, 3.75 pF
XCOAAp2 oaa_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOABp1 oab_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOABp2 oab_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOBAp1 oba_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOBAp2 oba_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOBBp1 obb_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOBBp2 obb_p vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCFp1 sump cfo_p sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47 $ Cf, 7.5 pF, bottom plate on the driven output side
XCFp2 sump cfo_p sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCFp3 sump cfo_p sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCFp4 sump cfo_p sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47

* p side integrate switches
XIOAAp gp int_oa oaa_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt keeps 1 kOhm at ss_cold over the 0.4 to 0.7 V swing
XIOABp gp int_oa oab_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XICAp gp int_ca ca_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XIOBAp gp int_ob oba_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XIOBBp gp int_ob obb_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XICBp gp int_cb cb_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* p side read switches
XRCBp cb_p rd_b sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 250 Ohm with 7.5 pF, far above the loop's crossing
XROBBp obb_p rd_b sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XROAAp oaa_p rd_b sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XRCAp ca_p rd_a sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XROABp oab_p rd_a sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XROBAp oba_p rd_a sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* p side capacitor resets to VCMI
XZCBp cb_p rs_b vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 5 us to settle, a few kOhm is plenty
XZOBAp oba_p rs_b vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XZOBBp obb_p rs_b vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XZCAp ca_p rs_a vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XZOAAp oaa_p rs_a vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XZOABp oab_p rs_a vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* p side Cf: output plate to outn, reset to VCMO and VCMI
XFNp cfo_p cfr_b outn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ lvt pair near mid-rail, about 1 kOhm at ss_cold, in the loop
XFPp cfo_p cfr outn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58
XFRNp cfo_p cfr vcmo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mid-rail reset, lvt pair
XFRPp cfo_p cfr_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XFSp sump cfr vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds the OTA input at VCMI

* n side capacitors, 1.875 pF units with top plates on the switches
XCAn1 ca_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47 $ centre, 7.5 pF
XCAn2 ca_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCAn3 ca_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCAn4 ca_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCBn1 cb_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCBn2 cb_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCBn3 cb_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCBn4 cb_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOAAn1 oaa_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47 $ overlap half, 3.75 pF
XCOAAn2 oaa_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOABn1 oab_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOABn2 oab_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOBAn1 oba_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOBAn2 oba_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOBBn1 obb_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCOBBn2 obb_n vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCFn1 sumn cfo_n sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47 $ Cf, 7.5 pF, bottom plate on the driven output side
XCFn2 sumn cfo_n sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCFn3 sumn cfo_n sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47
XCFn4 sumn cfo_n sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47

* n side integrate switches
XIOAAn gn int_oa oaa_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt keeps 1 kOhm at ss_cold over the 0.4 to 0.7 V swing
XIOABn gn int_oa oab_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XICAn gn int_ca ca_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XIOBAn gn int_ob oba_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XIOBBn gn int_ob obb_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XICBn gn int_cb cb_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* n side read switches
XRCBn cb_n rd_b sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 250 Ohm with 7.5 pF, far above the loop's crossing
XROBBn obb_n rd_b sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XROAAn oaa_n rd_b sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XRCAn ca_n rd_a sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XROABn oab_n rd_a sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XROBAn oba_n rd_a sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* n side capacitor resets to VCMI
XZCBn cb_n rs_b vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 5 us to settle, a few kOhm is plenty
XZOBAn oba_n rs_b vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XZOBBn obb_n rs_b vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XZCAn ca_n rs_a vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XZOAAn oaa_n rs_a vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XZOABn oab_n rs_a vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* n side Cf: output plate to outp, reset to VCMO and VCMI
XFNn cfo_n cfr_b outp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ lvt pair near mid-rail, about 1 kOhm at ss_cold, in the loop
XFPn cfo_n cfr outp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58
XFRNn cfo_n cfr vcmo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mid-rail reset, lvt pair
XFRPn cfo_n cfr_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XFSn sumn cfr vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds the OTA input at VCMI

* output short during Cf reset
XSHN outp cfr outn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ lvt pair near mid-rail
XSHP outp cfr_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58
.ends sampler
