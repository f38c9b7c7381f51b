sky130_fd_sc_hd__dfxtp_1 clock-to-Q and D-to-Q at the reported offsets, driver gain, power and leakage
.include $ROOT/build/study_bench/reported.spice
.param clk_drv_scale = {dfxtp_clk_drv_scale}
.param d_drv_scale = {dfxtp_d_drv_scale}
.param rep_clk_cap = {dfxtp_clk_cap}
.param rep_d_cap = {dfxtp_d_cap}
.param clk_dummies = {dfxtp_clk_dummies}
.param d_dummies = {dfxtp_d_dummies}
.param rep_src_off_rise = {dfxtp_src_off_rise}
.param rep_src_off_fall = {dfxtp_src_off_fall}
.param rep_tcq_rise = {dfxtp_tcq_rise}
.param rep_tcq_fall = {dfxtp_tcq_fall}
.param rep_tdq_rise = {dfxtp_tdq_rise}
.param rep_tdq_fall = {dfxtp_tdq_fall}
.param rep_gain_clk = {dfxtp_gain_clk}
.param rep_gain_d = {dfxtp_gain_d}
.param rep_held_q_rise = {dfxtp_held_q_rise}
.param rep_held_q_fall = {dfxtp_held_q_fall}
.param rep_power = {dfxtp_power}
.param rep_power_stable = {dfxtp_power_stable}
.param rep_power_leak = {dfxtp_power_leak}
.param has_qn = 0
.include $ROOT/benches/study_bench.inc

* UNIT AND LOAD COPIES
xdut clk d 0 0 vdut vdut q sky130_fd_sc_hd__dfxtp_1
xload1 clk_load q 0 0 vload vload q_load1 sky130_fd_sc_hd__dfxtp_1
xload2 clk_load q 0 0 vload vload q_load2 sky130_fd_sc_hd__dfxtp_1
xload3 clk_load q 0 0 vload vload q_load3 sky130_fd_sc_hd__dfxtp_1
xload4 clk_load q 0 0 vload vload q_load4 sky130_fd_sc_hd__dfxtp_1

.include $ROOT/benches/timing_power.inc
.end
