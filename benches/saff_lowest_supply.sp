node_settle__saff_1 captures at its lowest supply at tt and not 10 mV below
* CELL AND PROCESS
* The process and tag in the names below pick the search result that is confirmed. The search
* writes the point 10 mV below only where it ran it, so its two names start at -1 here and the
* reported figures replace them. A clean minimum that lacks them stops the run.
.param tt_saff_below_v = -1
.param tt_saff_below_period = -1
.include $ROOT/build/study_bench/reported.spice
.param lowest_v = {tt_saff_lowest_v}
.param lowest_period = {tt_saff_lowest_period}
.param lowest_kind = {tt_saff_lowest_kind}
.param below_v = {tt_saff_below_v}
.param below_period = {tt_saff_below_period}
.param clk_drv_scale = {saff_clk_drv_scale}
.param d_drv_scale = {saff_d_drv_scale}
.param clk_dummies = {saff_clk_dummies}
.param d_dummies = {saff_d_dummies}
.param has_qn = 1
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

.control
set lowest_name = "node_settle__saff_1 at tt"
.endc
.include $ROOT/benches/lowest_supply.inc
.end
