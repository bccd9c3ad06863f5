* Transconductor
.subckt gm vdd vss inp inn outp outn vcmin vcmi ib ser ser_b sh sh_b cm_sense cm_gate

* series switches from the pins, open during calibration
XSP inp ser gate_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate load only, no DC current
XSPP inp ser_b gate_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps the gate path on at the input peak at ss_cold
XSN inn ser gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSNP inn ser_b gate_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* calibration short to VCMIN
XCP gate_p sh vcmin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.6 V leaves 1 V of drive at 1.62 V
XCN gate_n sh vcmin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bias diode, 1 uA from the pin
XDR vdd ib_deg vdd sky130_fd_pr__res_high_po w=0.35 l=165 $ 165 kOhm, same drop as the tails at twice their current
XD ib ib ib_deg vdd sky130_fd_pr__pfet_01v8 w=26.67 l=10 as=7.73 ad=7.73 ps=54.0 pd=54.0 $ twice a tail

* tails, degenerated to halve their noise
XTRP vdd tail_deg_p vdd sky130_fd_pr__res_high_po w=0.35 l=330 $ 330 kOhm, 0.165 V at 0.5 uA; its noise current is near 4kT/R
XTRN vdd tail_deg_n vdd sky130_fd_pr__res_high_po w=0.35 l=330
XTP src_p ib tail_deg_p vdd sky130_fd_pr__pfet_01v8 w=13.33 l=10 as=3.87 ad=3.87 ps=27.3 pd=27.3 $ 0.5 uA, enough pair gm to keep HD3 under -60 dBc at 0.245 Vpp
XTN src_n ib tail_deg_n vdd sky130_fd_pr__pfet_01v8 w=13.33 l=10 as=3.87 ad=3.87 ps=27.3 pd=27.3

* input pair, bulks on sources, drains crossed so outp rises with inp - inn
XMP outn gate_p src_p src_p sky130_fd_pr__pfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=88.6 pd=88.6 $ long, so the drain swing barely moves its current (HD3); wider was worse at ff_hot
XMN outp gate_n src_n src_n sky130_fd_pr__pfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=88.6 pd=88.6

* degeneration, R = 2/Gm - 2/gm for Gm = 1.5 uS
XR1 src_p r1 vdd sky130_fd_pr__res_high_po w=0.35 l=130.5 $ eight segments of 130.5 kOhm, 1.04 MOhm; 4% under 2/Gm - 2/gm so the gain stays inside 3.0 to 5.6 at the passive crossings
XR2 r1 r2 vdd sky130_fd_pr__res_high_po w=0.35 l=130.5
XR3 r2 r3 vdd sky130_fd_pr__res_high_po w=0.35 l=130.5
XR4 r3 r4 vdd sky130_fd_pr__res_high_po w=0.35 l=130.5
XR5 r4 r5 vdd sky130_fd_pr__res_high_po w=0.35 l=130.5
XR6 r5 r6 vdd sky130_fd_pr__res_high_po w=0.35 l=130.5
XR7 r6 r7 vdd sky130_fd_pr__res_high_po w=0.35 l=130.5
XR8 r7 src_n vdd sky130_fd_pr__res_high_po w=0.35 l=130.5

* fixed sinks, long and degenerated for flicker, 3/4 of the tail current
XKP1 outp sink_bias sink_p1 vss sky130_fd_pr__nfet_01v8 w=6 l=20 mult=3 m=3 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ four in series make L = 80 um for flicker, the kit's longest is 20; three wide, so the low output peak keeps 0.06 V more headroom at fast and hot devices
XKP2 sink_p1 sink_bias sink_p2 vss sky130_fd_pr__nfet_01v8 w=6 l=20 mult=3 m=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
XKP3 sink_p2 sink_bias sink_p3 vss sky130_fd_pr__nfet_01v8 w=6 l=20 mult=3 m=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
XKP4 sink_p3 sink_bias sink_deg_p vss sky130_fd_pr__nfet_01v8 w=6 l=20 mult=3 m=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
XKN1 outn sink_bias sink_n1 vss sky130_fd_pr__nfet_01v8 w=6 l=20 mult=3 m=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
XKN2 sink_n1 sink_bias sink_n2 vss sky130_fd_pr__nfet_01v8 w=6 l=20 mult=3 m=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
XKN3 sink_n2 sink_bias sink_n3 vss sky130_fd_pr__nfet_01v8 w=6 l=20 mult=3 m=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
XKN4 sink_n3 sink_bias sink_deg_n vss sky130_fd_pr__nfet_01v8 w=6 l=20 mult=3 m=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
XKRP sink_deg_p vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm cuts the sink's noise current and flicker; 300 kOhm took 37 mV more headroom at the low output peak, 0.4 dB of THD at fast devices with high passives
XKRN sink_deg_n vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* sink bias, a replica stack fed from the bias diode
XSB sink_bias ib sink_src_deg vdd sky130_fd_pr__pfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ 0.375 uA, 3/4 of a tail
XSBR vdd sink_src_deg vdd sky130_fd_pr__res_high_po w=0.35 l=440 $ same drop as the tails at 3/4 of their current
XR1S sink_bias sink_bias rep1 vss sky130_fd_pr__nfet_01v8 w=6 l=20 mult=3 m=3 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ replica of one sink stack, as wide
XR2S rep1 sink_bias rep2 vss sky130_fd_pr__nfet_01v8 w=6 l=20 mult=3 m=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
XR3S rep2 sink_bias rep3 vss sky130_fd_pr__nfet_01v8 w=6 l=20 mult=3 m=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
XR4S rep3 sink_bias rep_deg vss sky130_fd_pr__nfet_01v8 w=6 l=20 mult=3 m=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
XRSR rep_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* common-mode adjust sinks, 1/4 of the tail current
* The loop leaves the cell at cm_sense and comes back at cm_gate, so a bench can break it; the core ties the two.
XJP outp cm_gate adj_deg_p vss sky130_fd_pr__nfet_01v8 w=5.33 l=16 as=1.55 ad=1.55 ps=11.2 pd=11.2 $ 85 um2 for flicker; the loop's second pole stays above 100 kHz
XJN outn cm_gate adj_deg_n vss sky130_fd_pr__nfet_01v8 w=5.33 l=16 as=1.55 ad=1.55 ps=11.2 pd=11.2
XJRP adj_deg_p vss vss sky130_fd_pr__res_high_po w=0.35 l=750 $ 750 kOhm, 0.09 V
XJRN adj_deg_n vss vss sky130_fd_pr__res_high_po w=0.35 l=750

* output common-mode sensing, on gates only since the outputs integrate
XCTA cm_tail_a ib cm_tail_deg_a vdd sky130_fd_pr__pfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ 0.375 uA per sensing pair
XCTB cm_tail_b ib cm_tail_deg_b vdd sky130_fd_pr__pfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.6 pd=20.6
XCRA vdd cm_tail_deg_a vdd sky130_fd_pr__res_high_po w=0.35 l=440
XCRB vdd cm_tail_deg_b vdd sky130_fd_pr__res_high_po w=0.35 l=440
XCA1R cm_tail_a cm_src_a1 vdd sky130_fd_pr__res_high_po w=0.35 l=282 $ 2 x 282 kOhm between the sources keep the pair linear over the +-0.1 V swing
XCA2R cm_tail_a cm_src_a2 vdd sky130_fd_pr__res_high_po w=0.35 l=282
XCB1R cm_tail_b cm_src_b1 vdd sky130_fd_pr__res_high_po w=0.35 l=282
XCB2R cm_tail_b cm_src_b2 vdd sky130_fd_pr__res_high_po w=0.35 l=282
XA1 cm_dump outp cm_src_a1 cm_src_a1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ small gate load on the outputs
XA2 cm_sense vcmi cm_src_a2 cm_src_a2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB1 cm_dump outn cm_src_b1 cm_src_b1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB2 cm_sense vcmi cm_src_b2 cm_src_b2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* adjust diode, four adjust sinks wide
XY cm_sense cm_sense y_deg vss sky130_fd_pr__nfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ takes the 0.375 uA of the two sensing halves, mirrors a third into each adjust sink
XYR y_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=250

* dummy diode for the output halves of the sensing pairs
XYD cm_dump cm_dump yd_deg vss sky130_fd_pr__nfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ copy of the adjust diode, so both halves of a sensing pair see the same drain voltage
XYDR yd_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=250

* wire load estimates
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_gate_p gate_p vss 10f
Cw_gate_n gate_n vss 10f
.ends gm
