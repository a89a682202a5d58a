// zr_tiehi_1: HI = 1
`timescale 1ns / 1ps
`celldefine
module zr_tiehi_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    output HI
);
    assign HI = 1'b1;
endmodule
`endcelldefine
