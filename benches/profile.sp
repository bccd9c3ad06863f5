Simulation cost of the whole channel in the first 200 us of calibration
* supply, reference, clock and reset, as in the alias bench
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Vclk clk_src 0 PULSE(0 {vdd} 7u 2n 2n 4.998u 10u)
Vrst rst_src 0 PWL(0 0 12u 0 12.002u {vdd})
.param t_w0=27u
.param t_slice=200u
.csparam t_w0={t_w0}

* input at rest, as before the alias bench's tones
Vdiff vdiff 0 0
Vin_cm in_cm 0 0.6
Ein_p in_p_src in_cm vdiff 0 0.5
Ein_n in_n_src in_cm vdiff 0 -0.5

.include $ROOT/benches/common/channel.inc

* solve with KLU, as the channel benches do
.options klu
.tran 0.1u {t_w0+t_slice} 0 0.25u
.save v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.control
* count from window 0, after the operating point and the reset
stop when time = $&t_w0
run
echo "rusage at window 0"
rusage all
resume
echo "rusage at the end"
rusage all

* every accepted time point, for the post script's histogram
wrdata timepoints.txt v(sar_p)
.endc
.end
