node_settle__msff_1 captures at its lowest supply at ss and not 10 mV below
* CELL AND PROCESS
* The process and tag in the names below pick the search result that is confirmed. The search
* writes the point 10 mV below only where it ran it, so its two names start at -1 here and the
* reported figures replace them. A clean minimum that lacks them stops the run.
.param ss_msff_below_v = -1
.param ss_msff_below_period = -1
.include $ROOT/build/study_bench/reported.spice
.param lowest_v = {ss_msff_lowest_v}
.param lowest_period = {ss_msff_lowest_period}
.param lowest_kind = {ss_msff_lowest_kind}
.param below_v = {ss_msff_below_v}
.param below_period = {ss_msff_below_period}
.param clk_drv_scale = {msff_clk_drv_scale}
.param d_drv_scale = {msff_d_drv_scale}
.param clk_dummies = {msff_clk_dummies}
.param d_dummies = {msff_d_dummies}
.param has_qn = 0
.include $ROOT/benches/study_bench.inc

* UNIT AND LOAD COPIES
xdut clk d 0 0 vdut vdut q node_settle__msff_1
xload1 clk_load q 0 0 vload vload q_load1 node_settle__msff_1
xload2 clk_load q 0 0 vload vload q_load2 node_settle__msff_1
xload3 clk_load q 0 0 vload vload q_load3 node_settle__msff_1
xload4 clk_load q 0 0 vload vload q_load4 node_settle__msff_1

.control
set lowest_name = "node_settle__msff_1 at ss"
.endc
.include $ROOT/benches/lowest_supply.inc
.end
