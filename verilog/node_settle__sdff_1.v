// Positive-edge semi-dynamic D flip-flop with conditional shut-off.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module node_settle__sdff_1 (
    CLK,
    D,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Q
);

    input  CLK;
    input  D;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif
    output reg Q;

    always @(posedge CLK)
        Q <= D;

endmodule
`endcelldefine

`default_nettype wire
