* The direct setup search on an ideal master-slave flop whose clock and data pass through RC delays
* (clk_r and d_r with 10 fF). tests/scripts/test_setup_search_ends.sh sets them for each case.
.include build/models/tt.spice
.param vdd = 1.8
.param time_scale = 1
.param bench_period = 3n
.param pn_ratio = 3.83
.param clk_drv_scale = 1
.param d_drv_scale = 1
.param clk_dummies = 0
.param d_dummies = 0
.param data_rise = 1
.param rep_setup = 0
.param clk_r = 15k
.param d_r = 1
.temp 25
.include benches/study_bench.inc

* IDEAL MASTER-SLAVE FLOP
.subckt ideal_ff CLK D VGND VNB VPB VPWR Q
eclk clk_copy VGND CLK VGND 1
rdelay clk_copy clk_late {clk_r}
cdelay clk_late VGND 10f
ed_copy d_copy VGND D VGND 1
rd_delay d_copy d_late {d_r}
cd_delay d_late VGND 10f
smaster d_late master VGND clk_late track
cmaster master VGND 10f
eslave_in slave_in VGND master VGND 1
sslave slave_in slave clk_late VGND hold
cslave slave VGND 10f
eout Q VGND slave VGND 1
cpin_clk CLK VGND 1f
cpin_d D VGND 1f
.model track sw vt=-0.9 vh=0.01 ron=100 roff=1e12
.model hold sw vt=0.9 vh=0.01 ron=100 roff=1e12
.ends

xdut clk d 0 0 vdut vdut q ideal_ff
xload1 clk_load q 0 0 vload vload q_load1 ideal_ff
.include benches/setup_search.inc
.end
