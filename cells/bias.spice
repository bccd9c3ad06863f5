* Bias currents and references
.subckt bias vdd vss iref vcmin vcmi vcmo ib_gm ib_ota ib_dac

* reference diode, 1 uA into iref
XD iref iref d_deg vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long for mirror accuracy at 1 uA
XDR d_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, 0.1 V, eases Vt mismatch in the mirrors

* bias sinks, one per block
XMG ib_gm iref g_deg vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1:1 copy
XMGR g_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XMO ib_ota iref o_deg vss sky130_fd_pr__nfet_01v8 w=1.6 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.8 uA: the OTA keeps twice its open-loop gain at the 0.2 V output peaks at 1.62 V and 70 C, where 1 uA put its sinks and cascodes out of saturation
XMOR o_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XMD ib_dac iref c_deg vss sky130_fd_pr__nfet_01v8 w=1.6 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ scaled with the OTA, so the trim step and the folding sinks' density stay
XMDR c_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* VCMI from two gate drops
* VCMI must sit above the transconductor's sinks and below its pair's sources by the output swing
* at every corner, and high enough for the OTA's input pair, which reads at VCMI. The pair's sources
* follow the lvt PMOS threshold and neither follows the poly sheet, so VCMI is a resistor mix of an
* NMOS diode and a replica of the pair, 0.55 and 0.30 of their drops: 0.48 V at fast and hot
* devices, 0.54 V at tt, 0.60 V at slow and cold devices.
XMV vref_p iref v_deg vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1:1 copy into the PMOS diode below
XMVR v_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XPD vref_p vref_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the two sources below
XPN vn vref_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 mult=5 m=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 5 uA in units of the diode, since a 10 um device gave 4.1 uA
XN vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 mult=4 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ four 2/8 um units at about 1 uA each, whose drop moves 0.68 to 0.75 V over the corners
XPP vp vref_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 mult=4 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 4 uA, so the mix's pull of up to 0.6 uA barely moves the replica's density
XP vss vss vp vp sky130_fd_pr__pfet_01v8_lvt w=40 l=8 mult=8 m=8 as=11.6 ad=11.6 ps=88.6 pd=88.6 $ eight copies of a pair device at its 0.5 uA, bulk on source as in the pair
XRN vn vcmi vss sky130_fd_pr__res_high_po w=0.35 l=182 $ weights 0.55, 0.30 and 0.15 to ground: 100 kOhm at VCMI
XRP vp vcmi vss sky130_fd_pr__res_high_po w=0.35 l=333 $ twice the former share, so VCMI falls 0.06 V further with the pair's sources at fast and hot lvt devices; 0.52 brought the OTA's input pair near its triode edge
XRG vcmi vss vss sky130_fd_pr__res_high_po w=0.35 l=667

* VCMIN and VCMO, a string of 18 units of 20 kOhm: VCMIN at 6, VCMO at 9
XS1 vss s1 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 360 kOhm in all, 5 uA at 1.8 V, so Cf resets barely move VCMO
XS2 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS3 s2 s3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS4 s3 s4 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS5 s4 s5 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS6 s5 vcmin vss sky130_fd_pr__res_high_po w=0.35 l=20
XS7 vcmin s7 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS8 s7 s8 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS9 s8 vcmo vss sky130_fd_pr__res_high_po w=0.35 l=20
XS10 vcmo s10 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS11 s10 s11 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS12 s11 s12 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS13 s12 s13 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS14 s13 s14 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS15 s14 s15 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS16 s15 s16 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS17 s16 s17 vss sky130_fd_pr__res_high_po w=0.35 l=20
XS18 s17 vdd vss sky130_fd_pr__res_high_po w=0.35 l=20

* reference decoupling
XCI vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47 mult=4 m=4 $ 7.5 pF holds VCMI through the resets, 1.2 us with the string
XCN vcmin vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47 mult=2 m=2 $ 3.75 pF, gates only
XCO vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47 mult=4 m=4 $ 7.5 pF holds VCMO through Cf resets and the CMFB refresh
.ends bias
