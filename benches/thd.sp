Distortion of the whole channel at full-scale output
* supply, reference, clock and reset
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Vclk clk_src 0 PULSE(0 {vdd} 2u 2n 2n 4.998u 10u)
Vrst rst_src 0 {vdd}
.param t_w0=12u

* gain probe: +probe in windows 2 to 9, -probe in windows 10 to 17
* The held samples of windows 2n-2 to 2n are read 3 us into SAR gate n, so gates 3, 4 and 7, 8
* hold probe windows only, two windows after each step of the probe as before this revision, when
* the probe started at window 8: a step settles by about 1 mV over the next windows. The start from
* the operating point has settled within 0.02 mV by gate 3 on mismatch seeds 1 and 2 at ss_cold
* (offset deck).
.param probe=0.08 edge=50n
.param t_plus={t_w0+20u} t_minus={t_w0+100u} t_on={t_w0+180u} t_end={t_w0+1260u}
Vprobe vprobe 0 PWL(0 0 {t_plus-edge} 0 {t_plus+edge} {probe} {t_minus-edge} {probe}
+ {t_minus+edge} {-probe} {t_on-edge} {-probe} {t_on+edge} 0)
.csparam probe={probe}
.csparam t_read_plus1={t_w0+16u+3*20u+3u}
.csparam t_read_plus2={t_w0+16u+4*20u+3u}
.csparam t_read_minus1={t_w0+16u+7*20u+3u}
.csparam t_read_minus2={t_w0+16u+8*20u+3u}
.csparam t_pause={t_on-0.5u}

* 1 kHz tone from t_on in series with the probe, its amplitude set from the probe for 0.8 Vpp at the
* output; independent and linear sources, since KLU stalls on a behavioural source of time
.csparam t_on={t_on}
Vtone vdiff vprobe SIN(0 0 1e3 {t_on})
Vin_cm in_cm 0 0.6
Ein_p in_p_src in_cm vdiff 0 0.5
Ein_n in_n_src in_cm vdiff 0 -0.5

* the channel with the requests of a finished search at mid-code
* The rows ask for distortion, not for the search, so the logic's requests come from sources and the
* run starts from the operating point with the reset released. Against the channel deck with the
* logic the figure moved 0.02 dB at ff_hot (-68.20 against -68.22 dBc) for 26% less CPU time.
.include $ROOT/benches/common/channel_core.inc
.include $ROOT/benches/common/requests_calibrated.inc

* Keep trtol at 1, as the co-simulated logic would set it
* At the analog default the fast crossings read up to 2.1 dB more distortion (-61.40 against
* -63.52 dBc at ss_low_rc), so this bench pays for the finer steps. Finer steps still moved the
* figure by 0.21 dB or less at ff_hot and the fast crossings (reltol 1e-4 at twice the CPU time,
* trtol 0.25 at 1.4 times), so the bench keeps these.
.options trtol=1

* solve with KLU, about an eighth faster than Sparse here (doc/notes.md, simulation time)
.options klu
.tran 0.1u {t_end} 0 0.25u
.save v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.control
* pause after the probe
stop when time = $&t_pause
run

* read the held gain
* No name below is set before, so a failed meas leaves it undefined: the lines that use it fail and
* the tone stays at 0 V, which the post script refuses.
let held = v(sar_p) - v(sar_n)
meas tran held_plus1 find held at=$&t_read_plus1
meas tran held_plus2 find held at=$&t_read_plus2
meas tran held_minus1 find held at=$&t_read_minus1
meas tran held_minus2 find held at=$&t_read_minus2
unlet held
let probe_gain = (held_plus1 + held_plus2 - held_minus1 - held_minus2) / (4 * probe)
echo "probe_gain = $&probe_gain"

* set the tone for 0.4 V peak and go on
let tone_amp = 0.4 / probe_gain
echo "tone_amp_v = $&tone_amp"
alter @vtone[sin] = [ 0 $&tone_amp 1e3 $&t_on ]
resume

linearize v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
wrdata channel.txt v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.endc
.end
