.subckt node_settle__heavy_clock_1 CLK D VGND VNB VPB VPWR Q
* The MSFF of cells/ with a heavy clock input. CLK drives the true phase of every transmission
* gate itself, through 1.2 um input and slave gates, beside a wide inverter for the complement.
* The gates' channel charge then depends on the data they pass, so the pin takes more charge at
* a capturing clock edge than with D held, and its input capacitance is about 11.7 fF.

* LOCAL CLOCK
Xclk_inv_n clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
Xclk_inv_p clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18

* INPUT GATE, OPEN WHILE CLK LOW
Xin_tg_n master clkb D VNB sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xin_tg_p master CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* MASTER LATCH
Xmaster_inv_n master_b master VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_inv_p master_b master VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* master feedback, closed while CLK high
Xmaster_fb_n master_fb master_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_fb_p master_fb master_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_tg_n master CLK master_fb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_tg_p master clkb master_fb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLAVE GATE, OPEN WHILE CLK HIGH
Xslave_in_n slave CLK master_b VNB sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xslave_in_p slave clkb master_b VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* SLAVE LATCH
Xslave_inv_n slave_b slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_inv_p slave_b slave VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave feedback, closed while CLK low
Xslave_fb_n slave_fb slave_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_fb_p slave_fb slave_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_tg_n slave clkb slave_fb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_tg_p slave CLK slave_fb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
Xout_n Q slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xout_p Q slave VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
