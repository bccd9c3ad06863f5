Alias rejection of the whole channel from a calibrated start
* supply, reference, clock and reset
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Vclk clk_src 0 PULSE(0 {vdd} 2u 2n 2n 4.998u 10u)
Vrst rst_src 0 {vdd}
.param t_w0=12u

* tones five samples after window 0, each in its own interval as in the alias bench
.param amp=0.1
.param t_ref={t_w0+100u} t_a48={t_w0+600u} t_a52={t_w0+1100u} t_end={t_w0+1600u}
Bdiff vdiff 0 V=(time >= t_ref && time < t_a48) ? amp*sin(2*pi*1e3*(time-t_ref)) : (time >= t_a48 && time < t_a52) ? amp*sin(2*pi*48e3*(time-t_a48)) : (time >= t_a52) ? amp*sin(2*pi*52e3*(time-t_a52)) : 0
Bin_p in_p_src 0 V=0.6+0.5*v(vdiff)
Bin_n in_n_src 0 V=0.6-0.5*v(vdiff)

* the channel with the requests of a finished search at mid-code
* The sampler's rejection row does not judge the search, so the logic's requests come from sources
* and the run starts from the operating point with the reset released, as in the THD bench. The
* channel's own alias bench keeps the search, since the specification measures rejection after it.
.include $ROOT/benches/common/channel_core.inc
.include $ROOT/benches/common/requests_calibrated.inc

.tran 0.1u {t_end} 0 0.25u
.save v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.control
run
linearize v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
wrdata channel.txt v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.endc
.end
