* An ideal master-slave flop whose data passes an RC delay of 350 ps, so in the bench's sweep it
* captures only with the data source about 450 ps or more ahead of the clock source.
.subckt node_settle__late_data_1 CLK D VGND VNB VPB VPWR Q
ed_copy d_copy VGND D VGND 1
rd_delay d_copy d_late 35k
cd_delay d_late VGND 10f
smaster d_late master VGND CLK track
cmaster master VGND 10f
eslave_in slave_in VGND master VGND 1
sslave slave_in slave CLK VGND hold
cslave slave VGND 10f
eout Q VGND slave VGND 1
cpin_clk CLK VGND 1f
cpin_d D VGND 1f
.model track sw vt=-0.9 vh=0.01 ron=100 roff=1e12
.model hold sw vt=0.9 vh=0.01 ron=100 roff=1e12
.ends
