// oai21_1: written by tcl/verilog.tcl from labs/oai21_1/lab.tcl; do not edit.
`timescale 1ns / 1ps
module oai21_1 (A1, A2, B1, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A1;
    input A2;
    input B1;
    output Y;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = !((A1 | A2) & B1);
    // Delays: oai21_1__tt_025C_1v80.lib cell_rise/cell_fall at index_1[3] = 0.1224740000 ns input slew,
    // index_2[3] = 0.0063473000 pF load (nearest 0.1 ns and 0.005 pF).
    specify
        (A1 => Y) = (0.244601, 0.113044);
        (A2 => Y) = (0.230349, 0.103336);
        (B1 => Y) = (0.132688, 0.109301);
    endspecify
endmodule
