// Positive-edge sense-amplifier D flip-flop with true and complement outputs.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module node_settle__saff_1 (
    CLK,
    D,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Q,
    QN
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
    output reg QN;

    always @(posedge CLK) begin
        Q  <= D;
        QN <= ~D;
    end

endmodule
`endcelldefine

`default_nettype wire
