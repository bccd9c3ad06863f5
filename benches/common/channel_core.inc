* Rapsic channel on its testbench, without its logic
* The including deck defines vdd, iref, clk_src, rst_src, in_p_src, in_n_src and the parameter t_w0,
* the start of window 0 (the second rising clock edge after rst_n rises).

* clock and reset through kit inverters
Xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
Xclk2 clk_b 0 0 vdd vdd clk_a sky130_fd_sc_hd__inv_2
Xrst1 rst_src 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_2
Xrst2 rst_b 0 0 vdd vdd rst_n_a sky130_fd_sc_hd__inv_2

* input through the source impedance
Rin_p in_p_src inp 10k
Rin_n in_n_src inn 10k

* the IP on its own supply branch
* Every cell is included, so a configuration that lists only some of them keeps the rest.
.include $ROOT/cells/bias.spice
.include $ROOT/cells/gm.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/phases.spice
.include $ROOT/cells/sampler.spice
.include $ROOT/cells/rapsic_core.spice
Vmeas vdd vdd_ip 0
Xcore vdd_ip 0 inp inn outp outn iref r_int_oa r_int_ca r_int_ob r_int_cb r_rd_a r_rd_b r_rs_a r_rs_b r_cfr r_cm r_cal r_stb r_trim0 r_trim1 r_trim2 r_trim3 r_trim4 r_half comp_a rapsic_core

* SAR model: 2 pF a side behind a transmission gate, closed 1 to 3 us into each valid interval
Vsar_s sar_s_src 0 PULSE(0 {vdd} {t_w0+16u} 2n 2n 2u 20u)
Vsar_r sar_r_src 0 PULSE(0 {vdd} {t_w0+21u} 2n 2n 12u 20u)
Xsar_s1 sar_s_src 0 0 vdd vdd sar_sb sky130_fd_sc_hd__inv_2
Xsar_s2 sar_sb 0 0 vdd vdd sar_s sky130_fd_sc_hd__inv_2
Xsar_r1 sar_r_src 0 0 vdd vdd sar_rb sky130_fd_sc_hd__inv_2
Xsar_r2 sar_rb 0 0 vdd vdd sar_r sky130_fd_sc_hd__inv_2
XSARNP outp sar_s sar_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSARPP outp sar_sb sar_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSARNN outn sar_s sar_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSARPN outn sar_sb sar_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSARCP sar_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XSARCN sar_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Vsar_mid sar_mid 0 {vdd/2}
XSARRP sar_p sar_r sar_mid 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSARRN sar_n sar_r sar_mid 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
