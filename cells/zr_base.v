// zr_base: the uncommitted base block, no logic
`timescale 1ns / 1ps
`celldefine
module zr_base (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
`endif
);
endmodule
`endcelldefine
