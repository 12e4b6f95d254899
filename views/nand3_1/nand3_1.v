// nand3_1: written by tcl/verilog.tcl from labs/nand3_1/lab.tcl; do not edit.
`timescale 1ns / 1ps
module nand3_1 (A, B, C, Y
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
    assign Y = !(A & B & C);
    // Delays: nand3_1__tt_025C_1v80.lib cell_rise/cell_fall at index_1[3] = 0.1224740000 ns input slew,
    // index_2[2] = 0.0033208800 pF load (nearest 0.1 ns and 0.005 pF).
    specify
        (A => Y) = (0.112311, 0.095842);
        (B => Y) = (0.124643, 0.102962);
        (C => Y) = (0.131634, 0.103381);
    endspecify
endmodule
