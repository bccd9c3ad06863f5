Alias rejection and gain of the whole channel
* supply, reference, clock and reset
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Vclk clk_src 0 PULSE(0 {vdd} 7u 2n 2n 4.998u 10u)
Vrst rst_src 0 PWL(0 0 12u 0 12.002u {vdd})
.param t_w0=27u

* tones after calibration, each in its own interval: 1 kHz, then 48 kHz, then 52 kHz
.param amp=0.1
.param t_ref={t_w0+440u} t_a48={t_w0+940u} t_a52={t_w0+1440u} t_end={t_w0+1940u}
Bdiff vdiff 0 V=(time >= t_ref && time < t_a48) ? amp*sin(2*pi*1e3*(time-t_ref)) : (time >= t_a48 && time < t_a52) ? amp*sin(2*pi*48e3*(time-t_a48)) : (time >= t_a52) ? amp*sin(2*pi*52e3*(time-t_a52)) : 0
Bin_p in_p_src 0 V=0.6+0.5*v(vdiff)
Bin_n in_n_src 0 V=0.6-0.5*v(vdiff)

.include $ROOT/benches/common/channel.inc

.tran 0.1u {t_end} 0 0.25u
.save v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.control
run
linearize v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
wrdata channel.txt v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.endc
.end
