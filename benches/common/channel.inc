* Rapsic channel on its testbench, with its logic in co-simulation
* The including deck defines vdd, iref, clk_src, rst_src, in_p_src, in_n_src and the parameter t_w0,
* the start of window 0 (the second rising clock edge after rst_n rises).
.include $ROOT/benches/common/channel_core.inc
.include $ROOT/benches/common/logic.inc
