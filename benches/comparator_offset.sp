Comparator input offset from two input ramps

* Two rising ramps find the threshold, one from -6 to +6 mV with 1 mV between strobes and one over
* 1.6 mV about it with 0.2 mV. A fine ramp then runs up and down over 0.68 mV about that, 0.04 mV
* between strobes. The offset is the mean of its two trip points, which cancels the hysteresis that
* the previous decision leaves in the latch.
.param low=-6m high=6m ramp=12u settle=1u period=1u
.csparam period={period} settle={settle} ramp={ramp} half_supply={vdd/2}

* supply
Vdd vdd 0 {vdd}

* differential ramp about VCMO from low to high and back
Vinp inp_src 0 PWL(0 {vdd/2+low/2} {settle} {vdd/2+low/2} {settle+ramp} {vdd/2+high/2} {settle+2*ramp} {vdd/2+low/2})
Vinn inn_src 0 PWL(0 {vdd/2-low/2} {settle} {vdd/2-low/2} {settle+ramp} {vdd/2-high/2} {settle+2*ramp} {vdd/2-low/2})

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

* At the default tolerance the latch's decision near its threshold followed the time steps, which
* moved the trip points by up to 0.3 mV and made them chatter over several strobes.
.option reltol=1e-4
.save v(inp) v(inn) v(stb) v(q)

.control
* coarse ramp up
* The flip is the last rise of the latch output, because near the threshold it also pulses high
* during a strobe that decides low. The input is read 0.1 us before the flip and a period earlier,
* clear of the kickback of each strobe. A ramp that ends low, or never rises, fails the run.
* Each meas writes its value to /dev/null, so that only the post script's figures reach the log.
let stop = settle + ramp
tran 10n $&stop 0 100n
let vdiff = v(inp) - v(inn)
meas tran flip when v(q)=half_supply rise=last > /dev/null
let read_above = flip - 0.1 * period
let read_below = flip - 1.1 * period
meas tran above find vdiff at=read_above > /dev/null
meas tran below find vdiff at=read_below > /dev/null
let read_end = stop - 0.05 * period
meas tran decided find v(q) at=read_end > /dev/null
if decided < half_supply
  echo "Error: the coarse ramp ends with a low decision"
end
let centre = (above + below) / 2
echo "threshold within 0.5 mV of $&centre V"

* second ramp up, 0.2 mV between strobes
let step = 0.2m
let ramp = 8 * period
let low = centre - 3.5 * step
let high = centre + 4.5 * step
let stop = settle + ramp
alterparam low = $&low
alterparam high = $&high
alterparam ramp = $&ramp
reset
tran 10n $&stop 0 100n
let vdiff = v(inp) - v(inn)
meas tran flip_second when v(q)=half_supply rise=last > /dev/null
let read_above = flip_second - 0.1 * period
let read_below = flip_second - 1.1 * period
meas tran above_second find vdiff at=read_above > /dev/null
meas tran below_second find vdiff at=read_below > /dev/null
let read_end = stop - 0.05 * period
meas tran decided_second find v(q) at=read_end > /dev/null
if decided_second < half_supply
  echo "Error: the second ramp ends with a low decision"
end
let centre = (above_second + below_second) / 2
echo "threshold within 0.1 mV of $&centre V"

* fine ramp up and down, 0.04 mV between strobes
let step = 0.04m
let ramp = 17 * period
let low = centre - 8.5 * step
let high = centre + 8.5 * step
let stop = 2 * settle + 2 * ramp
alterparam low = $&low
alterparam high = $&high
alterparam ramp = $&ramp
reset
tran 10n $&stop 0 100n
let vdiff = v(inp) - v(inn)
wrdata comparator_offset.txt vdiff v(stb) v(q)
.endc

.end
