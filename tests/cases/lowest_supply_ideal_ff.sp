* The lowest-supply check on an ideal master-slave flop whose Q holds 0 unless its supply is above
* works_above, so it captures at a supply above works_above and never below it. With
* transparent = 1, Q follows D directly. tests/scripts/test_lowest_supply.sh writes the reported
* figures and sets the case's parameters.
.include build/models/tt.spice
.param vdd = 1.8
.param works_above = 1.195
.param transparent = 0
.temp 25
.param tt_ideal_below_v = -1
.param tt_ideal_below_period = -1
.include REPORTED
.param lowest_v = {tt_ideal_lowest_v}
.param lowest_period = {tt_ideal_lowest_period}
.param lowest_kind = {tt_ideal_lowest_kind}
.param below_v = {tt_ideal_below_v}
.param below_period = {tt_ideal_below_period}
.param clk_drv_scale = 1
.param d_drv_scale = 1
.param clk_dummies = 0
.param d_dummies = 0
.param has_qn = 0
.include benches/study_bench.inc

* IDEAL MASTER-SLAVE FLOP
* The master tracks D while CLK is below 0.2 V, and the slave takes the master's level while CLK is
* above 0.6 V.
.subckt ideal_ff CLK D VGND VNB VPB VPWR Q
smaster D master VGND CLK track
cmaster master VGND 10f
eslave_in slave_in VGND master VGND 1
sslave slave_in slave CLK VGND hold
cslave slave VGND 10f
bout Q VGND v = v(VPWR) > {works_above} ? ({transparent} > 0.5 ? v(D) : v(slave)) : 0
cpin_clk CLK VGND 1f
cpin_d D VGND 1f
.model track sw vt=-0.2 vh=0.01 ron=100 roff=1e12
.model hold sw vt=0.6 vh=0.01 ron=100 roff=1e12
.ends

xdut clk d 0 0 vdut vdut q ideal_ff

.control
set lowest_name = "the ideal flop at tt"
.endc
.include benches/lowest_supply.inc
.end
