// dulab_block: a small registered logic cone in which every lab cell drives and is driven by
// sky130_fd_sc_hd cells, four instances of each lab cell (block/orient.tcl puts two of them on N
// and FS rows; tests/15_block.test.tcl checks both orientations and hd neighbours on both sides). Hand-written
// gate-level netlist: the flow skips Yosys (SYNTH_NETLIST_FILES), so every instance here reaches
// the routed netlist. Power pins are left to the flow's global connections.
module dulab_block (clk, a0, a1, a2, a3, a4, a5, y0, y1, y2, y3);
  input  clk, a0, a1, a2, a3, a4, a5;
  output y0, y1, y2, y3;
  wire q0, q1, q2, q3, q4, q5;
  wire n0, n1, n2, n3, n4, n5, n6, n7, n8, n9;
  wire m0, m1, m2, m3, m4, m5, m6, m7, m8, m9;
  wire k0, k1, k2, k3, k4, k5, k6, k7;

  // input registers (hd)
  sky130_fd_sc_hd__dfxtp_1 ff_a0 (.CLK(clk), .D(a0), .Q(q0));
  sky130_fd_sc_hd__dfxtp_1 ff_a1 (.CLK(clk), .D(a1), .Q(q1));
  sky130_fd_sc_hd__dfxtp_1 ff_a2 (.CLK(clk), .D(a2), .Q(q2));
  sky130_fd_sc_hd__dfxtp_1 ff_a3 (.CLK(clk), .D(a3), .Q(q3));
  sky130_fd_sc_hd__dfxtp_1 ff_a4 (.CLK(clk), .D(a4), .Q(q4));
  sky130_fd_sc_hd__dfxtp_1 ff_a5 (.CLK(clk), .D(a5), .Q(q5));

  // first rank: hd registers drive every lab cell
  nand2_1   u_n0 (.A(q0), .B(q1), .Y(n0));
  nor2_1    u_r0 (.A(q2), .B(q3), .Y(n1));
  aoi21_1   u_a0 (.A1(q0), .A2(q2), .B1(q4), .Y(n2));
  oai22_1   u_o0 (.A1(q1), .A2(q3), .B1(q4), .B2(q5), .Y(n3));
  bridge5_1 u_b0 (.A(q0), .B(q1), .C(q2), .D(q3), .E(q4), .Y(n4));

  // hd cells between ranks
  sky130_fd_sc_hd__inv_1   h_i0 (.A(n0), .Y(n5));
  sky130_fd_sc_hd__nand2_1 h_n0 (.A(n1), .B(n2), .Y(n6));
  sky130_fd_sc_hd__nor2_1  h_r0 (.A(n3), .B(n4), .Y(n7));
  sky130_fd_sc_hd__inv_2   h_i1 (.A(n4), .Y(n8));
  sky130_fd_sc_hd__a21oi_1 h_a0 (.A1(n2), .A2(n3), .B1(q5), .Y(n9));

  // second rank: lab cells driven by hd cells and by lab cells
  nand2_1   u_n1 (.A(n5), .B(n6), .Y(m0));
  nor2_1    u_r1 (.A(n7), .B(n0), .Y(m1));
  aoi21_1   u_a1 (.A1(n8), .A2(n9), .B1(n1), .Y(m2));
  oai22_1   u_o1 (.A1(n5), .A2(n2), .B1(n7), .B2(n9), .Y(m3));
  bridge5_1 u_b1 (.A(n5), .B(n6), .C(n7), .D(n8), .E(n3), .Y(m4));
  nand2_1   u_n2 (.A(m0), .B(m1), .Y(m5));
  nor2_1    u_r2 (.A(m2), .B(m3), .Y(m6));
  aoi21_1   u_a2 (.A1(m4), .A2(m0), .B1(m3), .Y(m7));
  oai22_1   u_o2 (.A1(m1), .A2(m2), .B1(m4), .B2(n9), .Y(m8));
  bridge5_1 u_b2 (.A(m0), .B(m1), .C(m2), .D(m3), .E(m4), .Y(m9));

  // third rank: lab cells into hd cells and back
  sky130_fd_sc_hd__inv_1   h_i2 (.A(m5), .Y(k0));
  sky130_fd_sc_hd__nand2_1 h_n1 (.A(m6), .B(m7), .Y(k1));
  sky130_fd_sc_hd__nor2_1  h_r1 (.A(m8), .B(m9), .Y(k2));
  nand2_1   u_n3 (.A(k0), .B(k1), .Y(k3));
  nor2_1    u_r3 (.A(k2), .B(m5), .Y(k4));
  aoi21_1   u_a3 (.A1(k0), .A2(k2), .B1(m9), .Y(k5));
  oai22_1   u_o3 (.A1(k1), .A2(m6), .B1(k2), .B2(m7), .Y(k6));
  bridge5_1 u_b3 (.A(k3), .B(k4), .C(k5), .D(k6), .E(k0), .Y(k7));

  // output registers (hd) driven by lab cells
  sky130_fd_sc_hd__dfxtp_1 ff_y0 (.CLK(clk), .D(k3), .Q(y0));
  sky130_fd_sc_hd__dfxtp_1 ff_y1 (.CLK(clk), .D(k5), .Q(y1));
  sky130_fd_sc_hd__dfxtp_1 ff_y2 (.CLK(clk), .D(k6), .Q(y2));
  sky130_fd_sc_hd__dfxtp_1 ff_y3 (.CLK(clk), .D(k7), .Q(y3));
endmodule
