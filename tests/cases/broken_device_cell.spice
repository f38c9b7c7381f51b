* A flip-flop-shaped subcircuit whose output inverter's NMOS has lost its source node, so ngspice
* cannot build the device. Used as a plain-view cell beside a good one.
.subckt broken_device_cell CLK D VGND VNB VPB VPWR Q
xclk_n clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xclk_p clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xout_n Q D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xout_p Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
