OTA input common mode and tail in every half-window
* supply, reference, clock and reset
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Vclk clk_src 0 PULSE(0 {vdd} 7u 2n 2n 4.998u 10u)
Vrst rst_src 0 PWL(0 0 12u 0 12.002u {vdd})
.param t_w0=27u

* full-scale 1 kHz on the pins; the input stays disconnected until calibration ends
Bdiff vdiff 0 V=0.1*sin(2*pi*1e3*time)
Bin_p in_p_src 0 V=0.6+0.5*v(vdiff)
Bin_n in_n_src 0 V=0.6-0.5*v(vdiff)

.include $ROOT/benches/common/channel.inc

.tran 0.1u {t_w0+160u} 0 0.25u
.save v(xcore.sump) v(xcore.sumn) v(xcore.xota.tail) v(vdd)
.control
run
let input_cm = (v(xcore.sump)+v(xcore.sumn))/2
let tail_vsd = v(vdd)-v(xcore.xota.tail)
meas tran input_cm_min_v min input_cm from=107u to=187u
meas tran input_cm_max_v max input_cm from=107u to=187u
meas tran tail_vsd_min_v min tail_vsd from=107u to=187u
.endc
.end
