// aoi22_1: written by tcl/verilog.tcl from labs/aoi22_1/lab.tcl; do not edit.
`timescale 1ns / 1ps
module aoi22_1 (A1, A2, B1, B2, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A1;
    input A2;
    input B1;
    input B2;
    output Y;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = !((A1 & A2) | (B1 & B2));
    // Delays: aoi22_1__tt_025C_1v80.lib cell_rise/cell_fall at index_1[3] = 0.1224740000 ns input slew,
    // index_2[3] = 0.0066639400 pF load (nearest 0.1 ns and 0.005 pF).
    specify
        (A1 => Y) = (0.270990, 0.123283);
        (A2 => Y) = (0.296220, 0.122994);
        (B1 => Y) = (0.237667, 0.103503);
        (B2 => Y) = (0.264493, 0.104233);
    endspecify
endmodule
