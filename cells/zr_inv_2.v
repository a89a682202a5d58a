// zr_inv_2: Y = !A
`timescale 1ns / 1ps
`celldefine
module zr_inv_2 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input A,
    output Y
);
    assign Y = !A;
endmodule
`endcelldefine
