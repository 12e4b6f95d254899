// oai22_1: written by tcl/verilog.tcl from labs/oai22_1/lab.tcl; do not edit.
`timescale 1ns / 1ps
module oai22_1 (A1, A2, B1, B2, Y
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
    assign Y = !((A1 | A2) & (B1 | B2));
    // Delays: oai22_1__tt_025C_1v80.lib cell_rise/cell_fall at index_1[3] = 0.1224740000 ns input slew,
    // index_2[3] = 0.0060519500 pF load (nearest 0.1 ns and 0.005 pF).
    specify
        (A1 => Y) = (0.211272, 0.118279);
        (A2 => Y) = (0.195490, 0.109226);
        (B1 => Y) = (0.265232, 0.127275);
        (B2 => Y) = (0.250015, 0.118890);
    endspecify
endmodule
