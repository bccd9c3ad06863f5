Start-up of the whole channel from a supply ramp
* 10 us supply ramp, reference and rst_n rising with it
Vdd vdd 0 PWL(0 0 10u {vdd})
Iref vdd iref PWL(0 0 10u 1u)
Vclk clk_src 0 PULSE(0 {vdd} 7u 2n 2n 4.998u 10u)
Vrst rst_src 0 PWL(0 0 10u {vdd})
.param t_w0=17u

* input at its common mode
Vdiff vdiff 0 0
Vin_p in_p_src 0 0.6
Vin_n in_n_src 0 0.6

.include $ROOT/benches/common/channel.inc

* solve with KLU, about an eighth faster than Sparse (doc/notes.md, simulation time)
.options klu
.tran 0.1u {t_w0+240u} 0 0.25u
.save v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.control
run
linearize v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
wrdata channel.txt v(sar_p) v(sar_n) v(sar_s) v(valid) v(cal_done) v(vdiff)
.endc
.end
