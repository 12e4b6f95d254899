// nor2_1: written by tcl/verilog.tcl from labs/nor2_1/lab.tcl; do not edit.
`timescale 1ns / 1ps
module nor2_1 (A, B, Y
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
    assign Y = !(A | B);
    // Delays: nor2_1__tt_025C_1v80.lib cell_rise/cell_fall at index_1[3] = 0.1224740000 ns input slew,
    // index_2[3] = 0.0065600900 pF load (nearest 0.1 ns and 0.005 pF).
    specify
        (A => Y) = (0.211154, 0.084084);
        (B => Y) = (0.197319, 0.078301);
    endspecify
endmodule
