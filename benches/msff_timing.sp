node_settle__msff_1 clock-to-Q and D-to-Q at the reported offsets, driver gain, power and leakage
.include $ROOT/build/study_bench/reported.spice
.param clk_drv_scale = {msff_clk_drv_scale}
.param d_drv_scale = {msff_d_drv_scale}
.param rep_clk_cap = {msff_clk_cap}
.param rep_d_cap = {msff_d_cap}
.param clk_dummies = {msff_clk_dummies}
.param d_dummies = {msff_d_dummies}
.param rep_src_off_rise = {msff_src_off_rise}
.param rep_src_off_fall = {msff_src_off_fall}
.param rep_tcq_rise = {msff_tcq_rise}
.param rep_tcq_fall = {msff_tcq_fall}
.param rep_tdq_rise = {msff_tdq_rise}
.param rep_tdq_fall = {msff_tdq_fall}
.param rep_gain_clk = {msff_gain_clk}
.param rep_gain_d = {msff_gain_d}
.param rep_held_q_rise = {msff_held_q_rise}
.param rep_held_q_fall = {msff_held_q_fall}
.param rep_power = {msff_power}
.param rep_power_stable = {msff_power_stable}
.param rep_power_leak = {msff_power_leak}
.param has_qn = 0
.include $ROOT/benches/study_bench.inc

* UNIT AND LOAD COPIES
xdut clk d 0 0 vdut vdut q node_settle__msff_1
xload1 clk_load q 0 0 vload vload q_load1 node_settle__msff_1
xload2 clk_load q 0 0 vload vload q_load2 node_settle__msff_1
xload3 clk_load q 0 0 vload vload q_load3 node_settle__msff_1
xload4 clk_load q 0 0 vload vload q_load4 node_settle__msff_1

.include $ROOT/benches/timing_power.inc
.end
