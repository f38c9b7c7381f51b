* A flip-flop whose subcircuit line gives D before CLK, unlike the kit's order
.subckt node_settle__swapped_1 D CLK VGND VNB VPB VPWR Q
Xbuf_n Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbuf_p Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
