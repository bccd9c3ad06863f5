Yardstick for CPU time: a switched-capacitor stage of kit devices alone
* This deck must never change: scripts/cpu_rate.py scales every CPU figure of the project by its run
* time. It draws on no cell of the project, so a change of the design leaves it alone.

Vdd vdd 0 {vdd}

* Each stage is a bias mirror, a clocked integrator, a sampling gate and a PMOS follower
.subckt stage vdd ck_src in_src out
Iref vdd ref 1u

* bias: diode and mirror with degeneration
XD ref ref dref 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XDR dref 0 0 sky130_fd_pr__res_high_po w=0.35 l=100
XM1 pref ref m1 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM1R m1 0 0 sky130_fd_pr__res_high_po w=0.35 l=100
XPD pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* clock and its complement through kit inverters
XI1N ckb ck_src 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XI1P ckb ck_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI2N ck ckb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XI2P ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input tone through a poly source resistance
XRIN in_src in 0 sky130_fd_pr__res_high_po w=0.35 l=20

* integrator: a PMOS source charges a MIM capacitor, reset in the clock's high half
XPS integ pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCI integ 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRS integ ck 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sampling gate onto a MIM capacitor
XSN in ck samp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSP in ckb samp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XCS samp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* follower: PMOS pair, NMOS mirror, 2 pF load
XT tail pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 mult=4 m=4
XPA da samp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPB out out tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XNA da da 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNB out da 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCL out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.ends stage

* thirty-two stages on one clock, each with its own tone, about the device count of the channel
Vck ck_src 0 PULSE(0 {vdd} 2u 2n 2n 4.998u 10u)
Vin0 in0 0 SIN(0.6 0.1 1k)
XS0 vdd ck_src in0 out0 stage
Vin1 in1 0 SIN(0.6 0.1 1.25k)
XS1 vdd ck_src in1 out1 stage
Vin2 in2 0 SIN(0.6 0.1 1.5k)
XS2 vdd ck_src in2 out2 stage
Vin3 in3 0 SIN(0.6 0.1 1.75k)
XS3 vdd ck_src in3 out3 stage
Vin4 in4 0 SIN(0.6 0.1 2k)
XS4 vdd ck_src in4 out4 stage
Vin5 in5 0 SIN(0.6 0.1 2.25k)
XS5 vdd ck_src in5 out5 stage
Vin6 in6 0 SIN(0.6 0.1 2.5k)
XS6 vdd ck_src in6 out6 stage
Vin7 in7 0 SIN(0.6 0.1 2.75k)
XS7 vdd ck_src in7 out7 stage
Vin8 in8 0 SIN(0.6 0.1 3k)
XS8 vdd ck_src in8 out8 stage
Vin9 in9 0 SIN(0.6 0.1 3.25k)
XS9 vdd ck_src in9 out9 stage
Vin10 in10 0 SIN(0.6 0.1 3.5k)
XS10 vdd ck_src in10 out10 stage
Vin11 in11 0 SIN(0.6 0.1 3.75k)
XS11 vdd ck_src in11 out11 stage
Vin12 in12 0 SIN(0.6 0.1 4k)
XS12 vdd ck_src in12 out12 stage
Vin13 in13 0 SIN(0.6 0.1 4.25k)
XS13 vdd ck_src in13 out13 stage
Vin14 in14 0 SIN(0.6 0.1 4.5k)
XS14 vdd ck_src in14 out14 stage
Vin15 in15 0 SIN(0.6 0.1 4.75k)
XS15 vdd ck_src in15 out15 stage
Vin16 in16 0 SIN(0.6 0.1 5k)
XS16 vdd ck_src in16 out16 stage
Vin17 in17 0 SIN(0.6 0.1 5.25k)
XS17 vdd ck_src in17 out17 stage
Vin18 in18 0 SIN(0.6 0.1 5.5k)
XS18 vdd ck_src in18 out18 stage
Vin19 in19 0 SIN(0.6 0.1 5.75k)
XS19 vdd ck_src in19 out19 stage
Vin20 in20 0 SIN(0.6 0.1 6k)
XS20 vdd ck_src in20 out20 stage
Vin21 in21 0 SIN(0.6 0.1 6.25k)
XS21 vdd ck_src in21 out21 stage
Vin22 in22 0 SIN(0.6 0.1 6.5k)
XS22 vdd ck_src in22 out22 stage
Vin23 in23 0 SIN(0.6 0.1 6.75k)
XS23 vdd ck_src in23 out23 stage
Vin24 in24 0 SIN(0.6 0.1 7k)
XS24 vdd ck_src in24 out24 stage
Vin25 in25 0 SIN(0.6 0.1 7.25k)
XS25 vdd ck_src in25 out25 stage
Vin26 in26 0 SIN(0.6 0.1 7.5k)
XS26 vdd ck_src in26 out26 stage
Vin27 in27 0 SIN(0.6 0.1 7.75k)
XS27 vdd ck_src in27 out27 stage
Vin28 in28 0 SIN(0.6 0.1 8k)
XS28 vdd ck_src in28 out28 stage
Vin29 in29 0 SIN(0.6 0.1 8.25k)
XS29 vdd ck_src in29 out29 stage
Vin30 in30 0 SIN(0.6 0.1 8.5k)
XS30 vdd ck_src in30 out30 stage
Vin31 in31 0 SIN(0.6 0.1 8.75k)
XS31 vdd ck_src in31 out31 stage

.tran 0.1u 200u 0 0.25u
.save v(out0) v(out31)
.control
run
meas tran out_mean avg v(out0) from=100u to=200u
.endc
.end
