// zr_buf_1: X = A
`timescale 1ns / 1ps
`celldefine
module zr_buf_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input A,
    output X
);
    assign X = A;
endmodule
`endcelldefine
