Trim DAC bit weights through the OTA readout

* Each code gets one 10 us cycle: Cf and read-capacitor reset, readout, then hold. The readout is
* the channel's own (cells/sampler.spice reads 15 pF of CB, OB.b and OA.a onto 7.5 pF of Cf, with
* the summing-node switches and wire loads), so the trim current, an input offset of the OTA,
* reaches the held output through the channel's noise gain 1 + (Cread + Cpar)/Cf, a little above 3.
* The CMFB takes out about half of the output common-mode error in each cycle, so six settling
* cycles leave code 0 within 0.002 mV of its settled value.
.param cycle=10u settle=6 start={settle*cycle}

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 1u

* bias, the transconductor's share idles into vdd
Xbias vdd 0 iref vcmin vcmi vcmo ib_gm ib_ota ib_dac bias
Vgm ib_gm vdd 0

* code bits through two kit inverters each, as the phases cell drives them
* The settling cycles hold code 16 with the half-LSB unit on, where the search starts. Then one
* cycle each: code 0 with the unit on, then with it off codes 0, 1, 2, 4, 8, 16 and 31, which give
* the unit's weight, the bit weights and the end-point step without the whole sweep.
Vr0 r_trim0 0 PWL(0 0 80u 0 80.002u {vdd} 90u {vdd} 90.002u 0 130u 0 130.002u {vdd})
Vr1 r_trim1 0 PWL(0 0 90u 0 90.002u {vdd} 100u {vdd} 100.002u 0 130u 0 130.002u {vdd})
Vr2 r_trim2 0 PWL(0 0 100u 0 100.002u {vdd} 110u {vdd} 110.002u 0 130u 0 130.002u {vdd})
Vr3 r_trim3 0 PWL(0 0 110u 0 110.002u {vdd} 120u {vdd} 120.002u 0 130u 0 130.002u {vdd})
Vr4 r_trim4 0 PWL(0 {vdd} 60u {vdd} 60.002u 0 120u 0 120.002u {vdd})
Vrh r_half 0 PWL(0 {vdd} 70u {vdd} 70.002u 0)
Xt0_b r_trim0 0 0 vdd vdd t0_b sky130_fd_sc_hd__inv_1
Xt0 t0_b 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_1
Xt1_b r_trim1 0 0 vdd vdd t1_b sky130_fd_sc_hd__inv_1
Xt1 t1_b 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_1
Xt2_b r_trim2 0 0 vdd vdd t2_b sky130_fd_sc_hd__inv_1
Xt2 t2_b 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_1
Xt3_b r_trim3 0 0 vdd vdd t3_b sky130_fd_sc_hd__inv_1
Xt3 t3_b 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_1
Xt4_b r_trim4 0 0 vdd vdd t4_b sky130_fd_sc_hd__inv_1
Xt4 t4_b 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_1
Xhalf_b r_half 0 0 vdd vdd half_b sky130_fd_sc_hd__inv_1
Xhalf half_b 0 0 vdd vdd half sky130_fd_sc_hd__inv_1

* trim DAC and OTA
Xdac vdd 0 ib_dac t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b half half_b trimp trimn trimdac
Xota vdd 0 sump sumn outp outn vcmo ib_ota trimp trimn cm1 cm1_b cm2 cm2_b ota

* sampler phases, 30 ns gaps: reset Cf and all read capacitors, read CB + OB.b + OA.a, hold
* Every phase starts in its reset state, so the operating point at time zero is that of a reset.
Vcfr cfr 0 PULSE({vdd} 0 {cycle/2-30n} 2n 2n {cycle/2+58n} {cycle})
Vcfrb cfr_b 0 PULSE(0 {vdd} {cycle/2-30n} 2n 2n {cycle/2+58n} {cycle})
Vrs rs 0 PULSE({vdd} 0 {cycle/2-30n} 2n 2n {cycle/2+58n} {cycle})
Vrsb rs_b 0 PULSE(0 {vdd} {cycle/2-30n} 2n 2n {cycle/2+58n} {cycle})
Vrd rd 0 PULSE(0 {vdd} {cycle/2} 2n 2n {0.4*cycle} {cycle})
Vrdb rd_bar 0 PULSE({vdd} 0 {cycle/2} 2n 2n {0.4*cycle} {cycle})
Vint int_off 0 0
Vintb int_off_b 0 {vdd}

* CMFB phases, cm1 with the resets and cm2 with the readout and hold
* Each CMFB edge coincides with a sampler edge, which saves a quarter of the time steps. Both
* phases are high at time zero, so the operating point ties the outputs to VCMO and the CMFB node
* to its reference, and the output common mode starts 0.1 V from its settled level, not 0.8 V.
Vcm1 cm1 0 PULSE({vdd} 0 {cycle/2-30n} 2n 2n {cycle/2+58n} {cycle})
Vcm1b cm1_b 0 PULSE(0 {vdd} {cycle/2-30n} 2n 2n {cycle/2+58n} {cycle})
Vcm2 cm2 0 PULSE({vdd} 0 0 2n 2n {cycle/2-2n} {cycle})
Vcm2b cm2_b 0 PULSE(0 {vdd} 0 2n 2n {cycle/2-2n} {cycle})

* capacitor array, its integrate switches off and the transconductor side at VCMI
Vrda rd_a 0 0
Vrdab rd_a_b 0 {vdd}
Xsmp vdd 0 vcmi vcmi sump sumn outp outn vcmi vcmo int_off int_off_b int_off int_off_b int_off int_off_b
+ int_off int_off_b rd_a rd_a_b rd rd_bar rs rs_b rs rs_b cfr cfr_b sampler

* wire loads of the core
Cw_sump sump 0 30f
Cw_sumn sumn 0 30f
Cw_outp outp 0 50f
Cw_outn outn 0 50f
Cw_trimp trimp 0 20f
Cw_trimn trimn 0 20f

* SAR model behind a closed transmission gate, comparator input estimate
XSARNP outp vdd sar_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSARPP outp 0 sar_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSARNN outn vdd sar_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSARPN outn 0 sar_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSARCP sar_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XSARCN sar_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Ccmp_p outp 0 30f
Ccmp_n outn 0 30f

* At the default tolerance the held outputs moved by up to 0.01 mV with the time steps.
.option reltol=1e-4 klu
.tran 10n {start+8*cycle+100n} 0 1u
.save v(outp) v(outn) v(cfr) v(t0) v(t1) v(t2) v(t3) v(t4) v(half)

.control
run
let vout = v(outp) - v(outn)
wrdata dac_bits.txt vout v(cfr) v(t0) v(t1) v(t2) v(t3) v(t4) v(half)
.endc

.end
