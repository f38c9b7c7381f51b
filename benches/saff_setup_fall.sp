node_settle__saff_1 setup for falling data at least D-Q delay, found by its own search
.include $ROOT/build/study_bench/reported.spice
.param clk_drv_scale = {saff_clk_drv_scale}
.param d_drv_scale = {saff_d_drv_scale}
.param clk_dummies = {saff_clk_dummies}
.param d_dummies = {saff_d_dummies}
.param data_rise = 0
.param rep_setup = {saff_setup_fall}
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

.include $ROOT/benches/setup_search.inc
.end
