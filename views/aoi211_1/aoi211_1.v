// aoi211_1: written by tcl/verilog.tcl from labs/aoi211_1/lab.tcl; do not edit.
`timescale 1ns / 1ps
module aoi211_1 (A1, A2, B1, C1, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A1;
    input A2;
    input B1;
    input C1;
    output Y;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = !((A1 & A2) | B1 | C1);
    // Delays: aoi211_1__tt_025C_1v80.lib cell_rise/cell_fall at index_1[3] = 0.1224740000 ns input slew,
    // index_2[3] = 0.0048794200 pF load (nearest 0.1 ns and 0.005 pF).
    specify
        (A1 => Y) = (0.303157, 0.109537);
        (A2 => Y) = (0.346542, 0.108585);
        (B1 => Y) = (0.325856, 0.082071);
        (C1 => Y) = (0.289402, 0.075891);
    endspecify
endmodule
