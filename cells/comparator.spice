* StrongARM comparator with SR latch
.subckt comparator vdd vss inp inn clk q

* tail
XT tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ resolves in a few ns, speed is not needed

* input pair
XIP dp inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 32 um2 for an offset sigma near 1 mV, about 0.25 pF on each output
XIN dn inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58

* cross-coupled pair, xp falls when inp is higher
XNP xp xn dp vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um2, so latch mismatch adds little to the input offset
XNN xn xp dn vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPP xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPN xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* precharge while clk is low
XRP xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, 5 us to precharge tens of fF
XRN xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRDP dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clears the pair's drains, no memory between strobes
XRDN dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* buffers, so the latch's state never loads xp and xn unequally
* Without them each NAND's input capacitance follows the stored decision, which gave 4.5 mV of
* hysteresis at tt and 7.3 mV at ff_hot.
XBP xp vss vss vdd vdd xp_buf sky130_fd_sc_hd__buf_1
XBN xn vss vss vdd vdd xn_buf sky130_fd_sc_hd__buf_1

* SR latch holds the decision through precharge
XLS xp_buf qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
XLR xn_buf q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1

* wire load estimates
Cw_xp xp vss 5f
Cw_xn xn vss 5f
Cw_q q vss 5f
.ends comparator
