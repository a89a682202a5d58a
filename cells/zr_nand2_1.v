// zr_nand2_1: Y = !(A & B)
`timescale 1ns / 1ps
`celldefine
module zr_nand2_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input A,
    input B,
    output Y
);
    assign Y = !(A & B);
endmodule
`endcelldefine
