// zr_aoi21_1: Y = !((A1 & A2) | B1)
`timescale 1ns / 1ps
`celldefine
module zr_aoi21_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input A1,
    input A2,
    input B1,
    output Y
);
    assign Y = !((A1 & A2) | B1);
endmodule
`endcelldefine
