Alias rejection of the whole channel from a calibrated start
* supply, reference, clock and reset
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Vclk clk_src 0 PULSE(0 {vdd} 2u 2n 2n 4.998u 10u)
Vrst rst_src 0 {vdd}
.param t_w0=12u

* tones two samples after window 0, each in its own interval as in the alias bench
.param amp=0.1
.param t_ref={t_w0+40u} t_a48={t_w0+540u} t_a52={t_w0+1040u} t_end={t_w0+1540u}
* Each tone is a SIN source from its interval's start in series with one from the interval's end
* that cancels it there: the 1 kHz interval is half a period and the 48 kHz one 24 periods. KLU
* stalls on a behavioural source of time (doc/notes.md, simulation time).
Vref vdiff vdiff_1 SIN(0 {amp} 1k {t_ref})
Vref_end vdiff_1 vdiff_2 SIN(0 {amp} 1k {t_a48})
Va48 vdiff_2 vdiff_3 SIN(0 {amp} 48k {t_a48})
Va48_end vdiff_3 vdiff_4 SIN(0 {-amp} 48k {t_a52})
Va52 vdiff_4 0 SIN(0 {amp} 52k {t_a52})
Vin_cm in_cm 0 0.6
Ein_p in_p_src in_cm vdiff 0 0.5
Ein_n in_n_src in_cm vdiff 0 -0.5

* the channel with the requests of a finished search at mid-code
* The sampler's rejection row does not judge the search, so the logic's requests come from sources
* and the run starts from the operating point with the reset released, as in the THD bench. The
* channel's own alias bench keeps the search, since the specification measures rejection after it.
.include $ROOT/benches/common/channel_core.inc
.include $ROOT/benches/common/requests_calibrated.inc

* solve with KLU, about an eighth faster than Sparse here (doc/notes.md, simulation time)
.options klu
.tran 0.1u {t_end} 0 0.25u
.save v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.control
run
linearize v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
wrdata channel.txt v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.endc
.end
