// dulab_block: a small registered logic cone in which every lab cell drives and is driven by
// sky130_fd_sc_hd cells, four instances of each lab cell (block/orient.tcl puts two of them on N
// and FS rows; tests/15_block.test.tcl checks both orientations and hd neighbours on both sides). Hand-written
// gate-level netlist: the flow skips Yosys (SYNTH_NETLIST_FILES), so every instance here reaches
// the routed netlist. Power pins are left to the flow's global connections.
// The flow reads the copy block/netlist.tcl writes into the run folder for the labs of LAB_CELLS.
// A lab of issue 8 whose folder is absent is stood in for by its kit twin, whose pins and function
// are the lab's (the lab's schematic takes the twin's pin names): the cone and its ports stay whole
// and the block routes with the labs there are. A lab cell used here without such a line must exist.
// stand-in nand3_1  sky130_fd_sc_hd__nand3_1
// stand-in nor3_1   sky130_fd_sc_hd__nor3_1
// stand-in oai21_1  sky130_fd_sc_hd__o21ai_1
// stand-in aoi22_1  sky130_fd_sc_hd__a22oi_1
// stand-in aoi211_1 sky130_fd_sc_hd__a211oi_1
// stand-in oai211_1 sky130_fd_sc_hd__o211ai_1
module dulab_block (clk, a0, a1, a2, a3, a4, a5, y0, y1, y2, y3, y4, y5);
  input  clk, a0, a1, a2, a3, a4, a5;
  output y0, y1, y2, y3, y4, y5;
  wire q0, q1, q2, q3, q4, q5;
  wire n0, n1, n2, n3, n4, n5, n6, n7, n8, n9;
  wire m0, m1, m2, m3, m4, m5, m6, m7, m8, m9;
  wire k0, k1, k2, k3, k4, k5, k6, k7;
  wire s0, s1, s2, s3, s4, s5, s6, s7, s8, s9;
  wire r0, r1, r2, r3, r4, r5, r6, r7, r8, r9, r10, r11;
  wire g0, g1, g2, g3, e0, e1, e2, e3, e4, e5, f0, f1, f2;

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

  // The labs of issue 8, the same way: a first rank from the hd registers ...
  nand3_1  u_nd3_0  (.A(q0), .B(q1), .C(q5), .Y(s0));
  nor3_1   u_nr3_0  (.A(q1), .B(q2), .C(q4), .Y(s1));
  oai21_1  u_o21_0  (.A1(q2), .A2(q3), .B1(q0), .Y(s2));
  aoi22_1  u_a22_0  (.A1(q0), .A2(q4), .B1(q3), .B2(q5), .Y(s3));
  aoi211_1 u_a211_0 (.A1(q1), .A2(q5), .B1(q2), .C1(q3), .Y(s4));
  oai211_1 u_o211_0 (.A1(q4), .A2(q0), .B1(q1), .C1(q3), .Y(s5));

  // ... hd cells between ranks (one also reads the five's first rank) ...
  sky130_fd_sc_hd__inv_1   h_i3 (.A(s0), .Y(s6));
  sky130_fd_sc_hd__nand2_1 h_n2 (.A(s1), .B(s2), .Y(s7));
  sky130_fd_sc_hd__nor2_1  h_r2 (.A(s3), .B(s4), .Y(s8));
  sky130_fd_sc_hd__o21ai_1 h_o0 (.A1(s5), .A2(s0), .B1(n5), .Y(s9));

  // ... a second rank driven by hd cells and lab cells, then by lab cells alone ...
  nand3_1  u_nd3_1  (.A(s6), .B(s7), .C(s2), .Y(r0));
  nor3_1   u_nr3_1  (.A(s8), .B(s9), .C(s3), .Y(r1));
  oai21_1  u_o21_1  (.A1(s6), .A2(s4), .B1(s9), .Y(r2));
  aoi22_1  u_a22_1  (.A1(s7), .A2(s8), .B1(s5), .B2(s1), .Y(r3));
  aoi211_1 u_a211_1 (.A1(s9), .A2(s0), .B1(s6), .C1(s3), .Y(r4));
  oai211_1 u_o211_1 (.A1(s8), .A2(s2), .B1(s7), .C1(s4), .Y(r5));
  nand3_1  u_nd3_2  (.A(r0), .B(r1), .C(r2), .Y(r6));
  nor3_1   u_nr3_2  (.A(r3), .B(r4), .C(r5), .Y(r7));
  oai21_1  u_o21_2  (.A1(r1), .A2(r3), .B1(r5), .Y(r8));
  aoi22_1  u_a22_2  (.A1(r0), .A2(r2), .B1(r4), .B2(r6), .Y(r9));
  aoi211_1 u_a211_2 (.A1(r2), .A2(r5), .B1(r0), .C1(r7), .Y(r10));
  oai211_1 u_o211_2 (.A1(r3), .A2(r6), .B1(r1), .C1(r4), .Y(r11));

  // ... hd cells, a third rank into hd cells, and two more output registers.
  sky130_fd_sc_hd__inv_1   h_i4 (.A(r6), .Y(g0));
  sky130_fd_sc_hd__nand2_1 h_n3 (.A(r7), .B(r8), .Y(g1));
  sky130_fd_sc_hd__nor2_1  h_r3 (.A(r9), .B(r10), .Y(g2));
  sky130_fd_sc_hd__inv_1   h_i5 (.A(r11), .Y(g3));
  nand3_1  u_nd3_3  (.A(g0), .B(g1), .C(g2), .Y(e0));
  nor3_1   u_nr3_3  (.A(g3), .B(g0), .C(r8), .Y(e1));
  oai21_1  u_o21_3  (.A1(g1), .A2(g3), .B1(g2), .Y(e2));
  aoi22_1  u_a22_3  (.A1(g0), .A2(g2), .B1(g1), .B2(g3), .Y(e3));
  aoi211_1 u_a211_3 (.A1(g2), .A2(g1), .B1(g3), .C1(r10), .Y(e4));
  oai211_1 u_o211_3 (.A1(g3), .A2(g1), .B1(g0), .C1(r9), .Y(e5));
  sky130_fd_sc_hd__nand2_1 h_n4 (.A(e0), .B(e1), .Y(f0));
  sky130_fd_sc_hd__nor2_1  h_r4 (.A(e2), .B(e3), .Y(f1));
  sky130_fd_sc_hd__a21oi_1 h_a1 (.A1(e4), .A2(e5), .B1(f0), .Y(f2));
  sky130_fd_sc_hd__dfxtp_1 ff_y4 (.CLK(clk), .D(f1), .Q(y4));
  sky130_fd_sc_hd__dfxtp_1 ff_y5 (.CLK(clk), .D(f2), .Q(y5));
endmodule
