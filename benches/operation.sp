Clock stop and reset pulse while the channel runs
* supply, reference, clock and reset
Vdd vdd 0 {vdd}
Iref vdd iref 1u
.param t_w0=27u

* clock held low for 102 us from just after a falling edge
.param t_halt=833u t_resume=935u
Vclk_run clk_run 0 PULSE(0 {vdd} 7u 2n 2n 4.998u 10u)
Bclk clk_src 0 V=(time > t_halt && time < t_resume) ? 0 : v(clk_run)

* rst_n pulsed low for 20 us while the channel runs
.param t_pulse=1152u t_release=1172u
Vrst rst_src 0 PWL(0 0 12u 0 12.002u {vdd} {t_pulse} {vdd} {t_pulse+2n} 0 {t_release} 0 {t_release+2n} {vdd})

* full-scale 1 kHz from 20 us after cal_done
.param t_on={t_w0+440u}
Bdiff vdiff 0 V=(time >= t_on) ? 0.1*sin(2*pi*1e3*(time-t_on)) : 0
Bin_p in_p_src 0 V=0.6+0.5*v(vdiff)
Bin_n in_n_src 0 V=0.6-0.5*v(vdiff)

.include $ROOT/benches/common/channel.inc

.tran 0.1u 1760u 0 0.25u
.save v(outp) v(outn) v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff) v(clk_a) v(rst_n_a)
.control
run
linearize v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff) v(outp) v(outn) v(clk_a) v(rst_n_a)
wrdata channel.txt v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
wrdata pins.txt v(outp) v(outn) v(clk_a) v(rst_n_a)
.endc
.end
