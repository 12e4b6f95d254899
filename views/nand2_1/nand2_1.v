// nand2_1: written by tcl/verilog.tcl from labs/nand2_1/lab.tcl; do not edit.
`timescale 1ns / 1ps
module nand2_1 (A, B, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = !(A & B);
    // Delays: nand2_1__tt_025C_1v80.lib cell_rise/cell_fall at index_1[3] = 0.1224740000 ns input slew,
    // index_2[2] = 0.0034665900 pF load (nearest 0.1 ns and 0.005 pF).
    specify
        (A => Y) = (0.107815, 0.077195);
        (B => Y) = (0.116964, 0.077520);
    endspecify
endmodule
