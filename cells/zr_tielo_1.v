// zr_tielo_1: LO = 0
`timescale 1ns / 1ps
`celldefine
module zr_tielo_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    output LO
);
    assign LO = 1'b0;
endmodule
`endcelldefine
