* Bias currents and references
.subckt bias vdd vss iref vcmin vcmi vcmo ib_gm ib_ota ib_dac

* reference diode, 1 uA into iref
XD iref iref d_deg vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long for mirror accuracy at 1 uA
XDR d_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, 0.1 V, eases Vt mismatch in the mirrors

* 1 uA sinks, one per block
XMG ib_gm iref g_deg vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1:1 copy
XMGR g_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XMO ib_ota iref o_deg vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOR o_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XMD ib_dac iref c_deg vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDR c_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* VCMI, 4 uA into about 150 kOhm
* VCMI follows the poly sheet resistance rather than VDD: high where the pairs' VSG is high (ss, cold) and low
* where it is low (ff, hot), which keeps the transconductor's input pair out of triode at ff_hot.
* Process and poly do not track, so the crossings of the two bound it: fast hot devices with high
* resistors leave the transconductor's pair the least V_SD, slow cold devices with low resistors its sinks.
XMV vref_p iref v_deg vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1:1 copy into the PMOS diode below
XMVR v_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XPD vref_p vref_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same L as its mirror for the 4:1 ratio
XPV vcmi vref_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four times the diode
XRV1 vcmi rv1 vss sky130_fd_pr__res_high_po w=0.35 l=75 $ two segments of 75 um, 0.50 V at tt; 83 um gave -55 dBc THD with fast devices and high resistors, 70 um -58 dBc with slow devices and low ones
XRV2 rv1 vss vss sky130_fd_pr__res_high_po w=0.35 l=75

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
