// dulab_block: a small registered logic cone in which the lab cells drive and are driven by
// sky130_fd_sc_hd cells. Hand-written gate-level netlist: the flow skips Yosys
// (SYNTH_NETLIST_FILES), so every lab-cell instance here reaches the routed netlist.
// Power pins are left to the flow's global connections (VPWR/VPB -> VDD, VGND/VNB -> VSS).
module dulab_block (clk, a0, a1, a2, a3, y0, y1);
  input  clk, a0, a1, a2, a3;
  output y0, y1;
  wire q0, q1, q2, q3;
  wire n0, n0b, n1, n2, n3, n4, n5, n6, n7, n8;

  // input registers (hd) drive the first rank of lab cells
  sky130_fd_sc_hd__dfxtp_1 ff_a0 (.CLK(clk), .D(a0), .Q(q0));
  sky130_fd_sc_hd__dfxtp_1 ff_a1 (.CLK(clk), .D(a1), .Q(q1));
  sky130_fd_sc_hd__dfxtp_1 ff_a2 (.CLK(clk), .D(a2), .Q(q2));
  sky130_fd_sc_hd__dfxtp_1 ff_a3 (.CLK(clk), .D(a3), .Q(q3));

  nand2_1                 u_n0  (.A(q0),  .B(q1),  .Y(n0));   // hd -> lab
  nand2_1                 u_n1  (.A(q2),  .B(q3),  .Y(n1));
  sky130_fd_sc_hd__inv_1  h_i0  (.A(n0),  .Y(n0b));           // lab -> hd
  nand2_1                 u_n2  (.A(n0b), .B(n1),  .Y(n2));   // hd and lab -> lab
  nand2_1                 u_n3  (.A(n2),  .B(q0),  .Y(n3));   // lab -> lab
  sky130_fd_sc_hd__nand2_1 h_n4 (.A(n3),  .B(n1),  .Y(n4));   // lab -> hd nand2, side by side
  sky130_fd_sc_hd__inv_2  h_i1  (.A(n2),  .Y(n5));
  nand2_1                 u_n4  (.A(n4),  .B(n5),  .Y(n6));   // hd -> lab
  nand2_1                 u_n5  (.A(n6),  .B(q3),  .Y(n7));
  sky130_fd_sc_hd__inv_1  h_i2  (.A(n7),  .Y(n8));

  // output registers (hd) driven by lab cells and hd cells
  sky130_fd_sc_hd__dfxtp_1 ff_y0 (.CLK(clk), .D(n6), .Q(y0));
  sky130_fd_sc_hd__dfxtp_1 ff_y1 (.CLK(clk), .D(n8), .Q(y1));
endmodule
