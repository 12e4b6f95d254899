// nor3_1: written by tcl/verilog.tcl from labs/nor3_1/lab.tcl; do not edit.
`timescale 1ns / 1ps
module nor3_1 (A, B, C, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    input B;
    input C;
    output Y;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = !(A | B | C);
    // Delays: nor3_1__tt_025C_1v80.lib cell_rise/cell_fall at index_1[3] = 0.1224740000 ns input slew,
    // index_2[3] = 0.0051085700 pF load (nearest 0.1 ns and 0.005 pF).
    specify
        (A => Y) = (0.297027, 0.085222);
        (B => Y) = (0.286366, 0.083020);
        (C => Y) = (0.249071, 0.077150);
    endspecify
endmodule
