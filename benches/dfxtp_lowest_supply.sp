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

* UNIT
* The unit drives no load copies. At the clock's fall their D pins pull the MSFF's Q through
* mid-rail for a moment (to 0.70 V at tt and 1.8 V), which the check would read as a lost value.
xdut clk d 0 0 vdut vdut q sky130_fd_sc_hd__dfxtp_1

.control
set lowest_name = "sky130_fd_sc_hd__dfxtp_1 at tt"
.endc
.include $ROOT/benches/lowest_supply.inc
.end
