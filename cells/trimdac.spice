* Five-bit trim current DAC
.subckt trimdac vdd vss ib t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b half half_b trimp trimn

* unit diode, 1 uA from the pin into 26 units
XD ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 mult=26 m=26 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 38.5 nA units: one LSB moves 77 nA between the folding nodes, 3.1 mV at the output with the OTA at 13.4 mV/uA and noise gain 3

* binary sources
XS0 src0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 mult=1 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long for output resistance at the folding nodes
XS1 src1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 mult=2 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XS2 src2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 mult=4 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XS3 src3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 mult=8 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XS4 src4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 mult=16 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSH srch ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 mult=1 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half-LSB unit, one unit into trimn is -0.5 LSB

* steering, bit high sends its current to trimp
XP0 trimp t0_b src0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small switches, the current is tens of nA
XN0 trimn t0 src0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP1 trimp t1_b src1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN1 trimn t1 src1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP2 trimp t2_b src2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN2 trimn t2 src2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP3 trimp t3_b src3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN3 trimn t3 src3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP4 trimp t4_b src4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN4 trimn t4 src4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPH trimn half_b srch vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNH vss half srch vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ dumped once the search is over

* wire load estimates
Cw_trimp trimp vss 20f
Cw_trimn trimn vss 20f
.ends trimdac
