* cal_sar in the loop: its Icarus image under d_cosim
* Nodes: clk, rst_n and l_dout in; l_trim5..l_trim0, l_round, l_cal and l_done out, to sar_io.

* bridge thresholds at half the supply, edges and delays set
abin [clk rst_n l_dout] [d_clk d_rst_n d_dout] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* ngspice lowers the case of sim_args, so the image is named from the run folder, which always lies
* five levels below build/ (build/signoff/CONFIG/spec/BENCH/POINT), and never by an absolute path.
asar [d_clk d_rst_n d_dout] [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_round d_cal d_done] sar
.model sar d_cosim simulation="ivlng" sim_args=["../../../../../cal_sar.vvp"]
about [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_round d_cal d_done]
+ [l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_round l_cal l_done] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n
