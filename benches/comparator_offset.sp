Comparator input offset from two input ramps

* The input ramps up and then down over +-span, 0.08 mV between strobes. The offset is the mean of
* the two trip points, which cancels the hysteresis that the previous decision leaves in the latch.
.param span=10m ramp=250u settle=20u period=1u

* supply
Vdd vdd 0 {vdd}

* differential ramp about VCMO, up then down
Vinp inp_src 0 PWL(0 {vdd/2-span/2} {settle} {vdd/2-span/2} {settle+ramp} {vdd/2+span/2} {settle+2*ramp} {vdd/2-span/2})
Vinn inn_src 0 PWL(0 {vdd/2+span/2} {settle} {vdd/2+span/2} {settle+ramp} {vdd/2-span/2} {settle+2*ramp} {vdd/2+span/2})

* OTA output in hold, with its 2 pF and wire load
* The res_high_po stands for the OTA's closed-loop output resistance in hold, 1/(beta gm1) with
* beta = 1/3 and gm1 = 75 uS (the input pair's, from the trim DAC's 13.4 mV/uA), about 40 kOhm.
XRop inp_src inp 0 sky130_fd_pr__res_high_po w=0.35 l=40
XRon inn_src inn 0 sky130_fd_pr__res_high_po w=0.35 l=40
XCop inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCon inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Cw_inp inp 0 50f
Cw_inn inn 0 50f

* SAR model, its gate open at the strobe as in the channel
Vsar_s sar_s 0 0
Vsar_sb sar_sb 0 {vdd}
XSARNP inp sar_s sar_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSARPP inp sar_sb sar_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSARNN inn sar_s sar_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSARPN inn sar_sb sar_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSARCP sar_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XSARCN sar_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* strobe through the phases cell's buffer
* A 1 us period in place of the channel's 20 us still leaves the inputs 6 time constants to recover
* from each kickback, and the input is read at the pins before each strobe.
Vstb stb_src 0 PULSE(0 {vdd} {period/2} 2n 2n {0.4*period} {period})
Xstb stb_src 0 0 vdd vdd stb sky130_fd_sc_hd__buf_1

* comparator, its decision into a logic input
Xcmp vdd 0 inp inn stb q comparator
Xread q 0 0 vdd vdd q_b sky130_fd_sc_hd__inv_1

.tran 2n {2*settle+2*ramp} 0 20n
.save v(inp) v(inn) v(stb) v(q)

.control
run
let vdiff = v(inp) - v(inn)
wrdata comparator_offset.txt vdiff v(stb) v(q)
.endc

.end
