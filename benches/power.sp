Supply power of the running channel
* supply, reference, clock and reset
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Vclk clk_src 0 PULSE(0 {vdd} 7u 2n 2n 4.998u 10u)
Vrst rst_src 0 PWL(0 0 12u 0 12.002u {vdd})
.param t_w0=27u

* input at its common mode
Vdiff vdiff 0 0
Vin_p in_p_src 0 0.6
Vin_n in_n_src 0 0.6

.include $ROOT/benches/common/channel.inc

* eight samples of the running channel, while it waits to calibrate
* solve with KLU, about an eighth faster than Sparse (doc/notes.md, simulation time)
.options klu
.tran 0.1u {t_w0+260u} 0 0.25u
.save i(vmeas) v(vdd)
.control
run
* the window starts 100 us after window 0 at 27 us; the 1 uA reference is counted too
meas tran supply_avg avg i(vmeas) from=127u to=287u
meas tran supply_v avg v(vdd) from=127u to=287u
let power_uw = supply_v*(supply_avg+1u)*1e6
echo "power_uw = $&power_uw"
.endc
.end
