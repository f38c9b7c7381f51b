node_settle__sdff_1 setup for rising data at least D-Q delay, found by its own search
.include $ROOT/build/study_bench/reported.spice
.param clk_drv_scale = {sdff_clk_drv_scale}
.param d_drv_scale = {sdff_d_drv_scale}
.param clk_dummies = {sdff_clk_dummies}
.param d_dummies = {sdff_d_dummies}
.param data_rise = 1
.param rep_setup = {sdff_setup_rise}
.include $ROOT/benches/study_bench.inc

* UNIT AND LOAD COPIES
xdut clk d 0 0 vdut vdut q node_settle__sdff_1
xload1 clk_load q 0 0 vload vload q_load1 node_settle__sdff_1
xload2 clk_load q 0 0 vload vload q_load2 node_settle__sdff_1
xload3 clk_load q 0 0 vload vload q_load3 node_settle__sdff_1
xload4 clk_load q 0 0 vload vload q_load4 node_settle__sdff_1

.include $ROOT/benches/setup_search.inc
.end
