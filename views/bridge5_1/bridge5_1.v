// bridge5_1: written by tcl/verilog.tcl from labs/bridge5_1/lab.tcl; do not edit.
`timescale 1ns / 1ps
module bridge5_1 (A, B, C, D, E, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    input B;
    input C;
    input D;
    input E;
    output Y;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = !((A & B) | (A & C & E) | (D & E) | (B & C & D));
    // Delays: bridge5_1__tt_025C_1v80.lib cell_rise/cell_fall at index_1[3] = 0.1224740000 ns input slew,
    // index_2[3] = 0.0052412600 pF load (nearest 0.1 ns and 0.005 pF).
    specify
        (A => Y) = (0.400464, 0.157339);
        (B => Y) = (0.407219, 0.185511);
        (C => Y) = (0.378278, 0.186714);
        (D => Y) = (0.248131, 0.168718);
        (E => Y) = (0.293050, 0.192557);
    endspecify
endmodule
