Phase drivers from the logic: non-overlap gaps and edges

vsupply vdd 0 {vdd}

* Clock, reset and comparator through kit inverters
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 5u 10u)
xclk clk_src 0 0 vdd vdd clk_a sky130_fd_sc_hd__inv_1
vrst rst_src 0 pwl(0 {vdd} 3.2u {vdd} 3.201u 0)
xrst rst_src 0 0 vdd vdd rst_n_a sky130_fd_sc_hd__inv_1
xcomp 0 0 0 vdd vdd comp_a sky130_fd_sc_hd__inv_1

.include $ROOT/benches/common/logic.inc

xphases vdd 0 r_int_oa r_int_ca r_int_ob r_int_cb r_rd_a r_rd_b r_rs_a r_rs_b r_cfr r_cm r_cal r_stb
+ r_trim0 r_trim1 r_trim2 r_trim3 r_trim4 r_half int_oa int_oa_b int_ca int_ca_b int_ob int_ob_b
+ int_cb int_cb_b rd_a rd_a_b rd_b rd_b_b rs_a rs_a_b rs_b rs_b_b cfr cfr_b cm1 cm1_b cm2 cm2_b
+ ser ser_b sh sh_b stb t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b half half_b phases

* Switch gate loads, 100 fF each (load estimate)
.param cgate=100f
cl1 int_oa 0 {cgate}
cl2 int_oa_b 0 {cgate}
cl3 int_ca 0 {cgate}
cl4 int_ca_b 0 {cgate}
cl5 int_ob 0 {cgate}
cl6 int_ob_b 0 {cgate}
cl7 int_cb 0 {cgate}
cl8 int_cb_b 0 {cgate}
cl9 rd_a 0 {cgate}
cl10 rd_a_b 0 {cgate}
cl11 rd_b 0 {cgate}
cl12 rd_b_b 0 {cgate}
cl13 rs_a 0 {cgate}
cl14 rs_a_b 0 {cgate}
cl15 rs_b 0 {cgate}
cl16 rs_b_b 0 {cgate}
cl17 cfr 0 {cgate}
cl18 cfr_b 0 {cgate}
cl19 cm1 0 {cgate}
cl20 cm1_b 0 {cgate}
cl21 cm2 0 {cgate}
cl22 cm2_b 0 {cgate}
cl23 ser 0 {cgate}
cl24 ser_b 0 {cgate}
cl25 sh 0 {cgate}
cl26 sh_b 0 {cgate}
cl27 stb 0 {cgate}
cl28 t0 0 {cgate}
cl29 t0_b 0 {cgate}
cl30 t1 0 {cgate}
cl31 t1_b 0 {cgate}
cl32 t2 0 {cgate}
cl33 t2_b 0 {cgate}
cl34 t3 0 {cgate}
cl35 t3_b 0 {cgate}
cl36 t4 0 {cgate}
cl37 t4_b 0 {cgate}
cl38 half 0 {cgate}
cl39 half_b 0 {cgate}

.control
* Time the edges with the tolerance that XSPICE devices ask for
* The configurations keep ngspice's analog default for the long channel runs, whose coarser steps
* around an edge stretch the measured edge times here.
set xtrtol=1
set wr_singlescale
set wr_vecnames
tran 1n 62u 0 20n
wrdata phases.txt v(int_oa) v(int_oa_b) v(int_ca) v(int_ca_b) v(int_ob) v(int_ob_b) v(int_cb) v(int_cb_b)
+ v(rd_a) v(rd_a_b) v(rd_b) v(rd_b_b) v(rs_a) v(rs_a_b) v(rs_b) v(rs_b_b) v(cfr) v(cfr_b)
+ v(cm1) v(cm1_b) v(cm2) v(cm2_b) v(ser) v(ser_b) v(sh) v(sh_b) v(stb)
+ v(t0) v(t0_b) v(t1) v(t1_b) v(t2) v(t2_b) v(t3) v(t3_b) v(t4) v(t4_b) v(half) v(half_b) v(vdd)
.endc
.end
