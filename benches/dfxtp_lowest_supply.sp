sky130_fd_sc_hd__dfxtp_1 captures at its lowest supply at tt and not 10 mV below
* CELL AND PROCESS
* The process and tag in the names below pick the search result that is confirmed. The search
* writes the point 10 mV below only where it ran it, so its two names start at -1 here and the
* reported figures replace them. A clean minimum that lacks them stops the run.
.param tt_dfxtp_below_v = -1
.param tt_dfxtp_below_period = -1
.include $ROOT/build/study_bench/reported.spice
.param lowest_v = {tt_dfxtp_lowest_v}
.param lowest_period = {tt_dfxtp_lowest_period}
.param lowest_kind = {tt_dfxtp_lowest_kind}
.param below_v = {tt_dfxtp_below_v}
.param below_period = {tt_dfxtp_below_period}
.param clk_drv_scale = {dfxtp_clk_drv_scale}
.param d_drv_scale = {dfxtp_d_drv_scale}
.param clk_dummies = {dfxtp_clk_dummies}
.param d_dummies = {dfxtp_d_dummies}
.param has_qn = 0
.include $ROOT/benches/study_bench.inc

* UNIT AND LOAD COPIES
xdut clk d 0 0 vdut vdut q sky130_fd_sc_hd__dfxtp_1
xload1 clk_load q 0 0 vload vload q_load1 sky130_fd_sc_hd__dfxtp_1
xload2 clk_load q 0 0 vload vload q_load2 sky130_fd_sc_hd__dfxtp_1
xload3 clk_load q 0 0 vload vload q_load3 sky130_fd_sc_hd__dfxtp_1
xload4 clk_load q 0 0 vload vload q_load4 sky130_fd_sc_hd__dfxtp_1

.control
set lowest_name = "sky130_fd_sc_hd__dfxtp_1 at tt"
.endc
.include $ROOT/benches/lowest_supply.inc
.end
