// zr_tap_1: well taps, no logic
`timescale 1ns / 1ps
`celldefine
module zr_tap_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VPWR
`endif
);
endmodule
`endcelldefine
