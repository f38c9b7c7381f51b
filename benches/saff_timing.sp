node_settle__saff_1 clock-to-Q, clock-to-QN, D-to-Q and D-to-QN at the reported offsets, driver gain, power and leakage
.include $ROOT/build/study_bench/reported.spice
.param clk_drv_scale = {saff_clk_drv_scale}
.param d_drv_scale = {saff_d_drv_scale}
.param rep_clk_cap = {saff_clk_cap}
.param rep_d_cap = {saff_d_cap}
.param clk_dummies = {saff_clk_dummies}
.param d_dummies = {saff_d_dummies}
.param rep_src_off_rise = {saff_src_off_rise}
.param rep_src_off_fall = {saff_src_off_fall}
.param rep_tcq_rise = {saff_tcq_rise}
.param rep_tcq_fall = {saff_tcq_fall}
.param rep_tdq_rise = {saff_tdq_rise}
.param rep_tdq_fall = {saff_tdq_fall}
.param rep_gain_clk = {saff_gain_clk}
.param rep_gain_d = {saff_gain_d}
.param rep_held_q_rise = {saff_held_q_rise}
.param rep_held_q_fall = {saff_held_q_fall}
.param rep_power = {saff_power}
.param rep_power_stable = {saff_power_stable}
.param rep_power_leak = {saff_power_leak}
.param has_qn = 1
.csparam rep_tcqn_rise = {saff_tcqn_rise}
.csparam rep_tcqn_fall = {saff_tcqn_fall}
.csparam rep_tdqn_rise = {saff_tdqn_rise}
.csparam rep_tdqn_fall = {saff_tdqn_fall}
.csparam rep_held_qn_rise = {saff_held_qn_rise}
.csparam rep_held_qn_fall = {saff_held_qn_fall}
.include $ROOT/benches/study_bench.inc

* UNIT AND LOAD COPIES, FOUR ON Q AND FOUR ON QN
xdut clk d 0 0 vdut vdut q qn node_settle__saff_1
xload1 clk_load q 0 0 vload vload q_load1 qn_load1 node_settle__saff_1
xload2 clk_load q 0 0 vload vload q_load2 qn_load2 node_settle__saff_1
xload3 clk_load q 0 0 vload vload q_load3 qn_load3 node_settle__saff_1
xload4 clk_load q 0 0 vload vload q_load4 qn_load4 node_settle__saff_1
xload_qn1 clk_load qn 0 0 vload vload q_load_qn1 qn_load_qn1 node_settle__saff_1
xload_qn2 clk_load qn 0 0 vload vload q_load_qn2 qn_load_qn2 node_settle__saff_1
xload_qn3 clk_load qn 0 0 vload vload q_load_qn3 qn_load_qn3 node_settle__saff_1
xload_qn4 clk_load qn 0 0 vload vload q_load_qn4 qn_load_qn4 node_settle__saff_1

.include $ROOT/benches/timing_power.inc
.end
