# dulab rule table: the one place every check and every generator reads its numbers from.
# Lengths in um. Sourced by Magic, tclsh, netgen and OpenROAD scripts alike, so plain Tcl only.

# --- Template: sky130_fd_sc_hd abutment ---------------------------------------------------------
set rule(cell_height)      2.72   ;# hd row height
set rule(site_width)       0.46   ;# unithd site
set rule(site)             unithd
set rule(rail_width)       0.48   ;# met1 VPWR/VGND, centred on the cell's top and bottom edges
set rule(nwell_bottom)     1.305  ;# hd nwell edge, so wells of neighbours line up
set rule(nwell_overhang)   0.19   ;# nwell past the cell's sides and top, as the hd cells draw it
set rule(li_rail_width)    0.17   ;# li1 strap under each met1 rail
set rule(edge_diff)        0.135  ;# half of diff spacing (0.27): clean beside a mirrored neighbour
set rule(edge_poly)        0.105  ;# half of poly spacing (0.21)
# li1 routing grid of the hd tech LEF (pitch, offset); pins must cover one grid point.
set rule(li_pitch_x)       0.46
set rule(li_offset_x)      0.23
set rule(li_pitch_y)       0.34
set rule(li_offset_y)      0.17
set rule(pin_layer)        li1
# Pin access, as the router makes it: an mcon (ct.1) on the pin's li1 at a track point, with its met1
# landing (ct.4: 0.03 on two opposite sides, 0.06 on the other two) met1.2 clear of the cell's met1.
set rule(mcon_size)        0.17
set rule(mcon_m1_enc)      {0.03 0.06}
set rule(m1_space)         0.14
set rule(nfet)             sky130_fd_pr__nfet_01v8
set rule(pfet)             sky130_fd_pr__pfet_01v8_hvt
set rule(tap_cell)         sky130_fd_sc_hd__tapvpwrvgnd_1
set rule(power_pins)       {VPWR VGND VPB VNB}

# --- Contacts (licon on diffusion) --------------------------------------------------------------
set rule(contact_size)     0.17   ;# licon.1
set rule(contact_space)    0.17   ;# licon.2
set rule(contact_diff_enc) 0.04   ;# licon.5a: room for a cut counts at the smaller enclosure
set rule(contacts_min)     2      ;# yield: contacts on every terminal wide enough for this many

# --- Yield margins: DRC minimum plus a margin the course fixes here ----------------------------
set rule(poly_space_drc)     0.21 ;# poly.2
set rule(li_space_drc)       0.17 ;# li.3
set rule(poly_space_relaxed) 0.25
set rule(li_space_relaxed)   0.19

# --- Simulation ----------------------------------------------------------------------------------
# corner name (as the kit names its Liberty) -> model section, temperature, supply
set rule(corners) {
    tt_025C_1v80 {lib tt temp 25  vdd 1.80}
    ss_n40C_1v60 {lib ss temp -40 vdd 1.60}
}
set rule(delay_threshold)  0.5            ;# Liberty delay at 50 %
set rule(logic_high)       0.8            ;# truth table: a 1 is above 0.8 vdd, a 0 below 0.2 vdd
set rule(logic_low)        0.2
set rule(slew_lower)       0.2            ;# slew 20-80 %
set rule(slew_upper)       0.8
set rule(table_size)       7              ;# 7x7 NLDM tables on the kit's index grid
# An arc sensitised by several side-input vectors (aoi21 B1 with A1 A2 = 00, 01, 10) is measured
# under each; each of its delay and transition tables holds the slowest vector at every table point
# (each table on its own), as a sign-off library must not promise a delay some input state misses.
set rule(arc_vector)       worst
# A table point whose output has not settled by the end of its window is rerun with the window
# doubled, at most this many times (bridge5_1's three-pfet stacks need one doubling at small loads).
set rule(char_window_doublings) 3
# sim.tcl's max step over its one transient (every arc and vector side by side): 5 ps moved
# bridge5_1's delays by 0.1 ps against 1 ps and took 20 s where 1 ps took 51.
set rule(sim_step)         5e-12
# char.tcl's fixed step: 1/char_steps of a point's run at its usual windows, never below
# char_min_step. Against 20000, 2000 moved nand2_1's tables by 0.24 % at most (5.6 ps at the ss
# grid's largest load) and took a third of the time; a 5 ps floor instead moved them 2.3 %.
set rule(char_min_step)    1e-12
set rule(char_steps)       2000
# The table decks step adaptively: ngspice's truncation-error control with these options (its
# defaults, chgtol 1e-14 C above a whole small-load edge's charge and trtol 7, let 20-ps steps
# through a 20-ps edge), steps at most char_stretch x the fixed step. One oai22_1 vector's tt table
# against the fixed step: trtol 1 and stretch 2 moved delays and slews by up to 0.64 of
# rule(lib_tolerance) at 0.60 of the time; trtol 0.15 and stretch 32 by up to 0.31 at 0.36 (the
# settled tails take few steps, the edges more and finer ones).
set rule(char_lte)         {chgtol 1e-18 trtol 0.15}
set rule(char_stretch)     32
# Fixed steps where energies are fragile, {slew-row load-column} of the table (0-based: the fastest
# slew, the smallest load). The column (input power, indexed by slew alone, is read there) runs in
# the deck the tables were first made with, every vector and the quiet input at fixed steps, as
# does the documented point. The vectors whose energies the Liberty prints run again at the fixed
# step on the row, where a small-load fall energy of a few fJ moved by up to 4 % of the power
# entry under adaptive steps, and at every point whose power entry is under 1/char_fixed_ratio of
# the terms it is the difference of. An output power entry under char_power_floor (J) runs in the
# first deck as well: such an entry moves with any change of the deck around it (bridge5_1's E fall
# power at ss, 0.006 fJ, by 2 % between a deck of its vector alone and one of every vector; its A
# fall power, 0.15 fJ, by 0.7 % between its vector alone and beside the other chosen one).
set rule(char_fixed_lines) {0 0}
set rule(char_fixed_ratio) 3
set rule(char_power_floor) 3e-16
set rule(resim_tolerance)  {0.05 2e-12}   ;# one arc re-simulated: 5 % or 2 ps, the larger
set rule(lib_tolerance)    {0.01 0.5e-12} ;# committed Liberty vs regenerated: 1 % or 0.5 ps

# --- Liberty limits (char.tcl writes them, libcheck.tcl holds the file to them) --------------------
# Slew limit of every pin, and default_max_transition, in ns: the kit's hd value, which is also the
# last input slew of its index grid. An output's max_capacitance is the load at which its slowest
# output transition reaches this.
set rule(max_transition)   1.5
# @libcheck: tcl/libcheck.tcl's tolerances per entry type, {relative absolute}, absolute in SI units
# (s, F, W, J). A Liberty figure passes when |Liberty - simulated| <= max(relative x |simulated|,
# absolute). Over the five reference cells and their kit twins at tt and ss, libcheck's own benches
# and char.tcl's Liberty agree within 0.8 % (timing; 0.3 ps where 2 ps governs), 0.8 % (caps),
# 0.2 % (leakage above 1 fW; 0.3 fW below), 4.3 % (output internal power; 0.06 fJ where 0.1 fJ
# governs) and 1 % (input internal power).
# - timing (delays, slews, and the transition at max_capacitance): the issue's re-simulation limit.
# - capacitance: 2 %, room for a near tie between vectors; 0.02 fF (20 aF) governs only below 1 fF.
# - leakage: 5 %, or 1 fW: the datasheet's last printed digit (1e-6 nW) and about the resolution of
#   a supply current read at vdd (0.4 fA); states below it (ss, off stacks) are not told apart.
# - internal power: 5 %, or 0.1 fJ (1e-4 pJ): the split convention's fall energy crosses zero at
#   some load, where only an absolute limit means anything; 0.1 fJ is 1/30 of the smallest input
#   pin energy measured and 0.03 fF switched at 1.8 V.
set rule(libcheck_tolerance) [list \
    timing         $rule(resim_tolerance) \
    capacitance    {0.02 0.02e-15} \
    leakage        {0.05 1e-15} \
    internal_power {0.05 0.1e-15} \
]
# Vectors whose delay at the documented point lies within 1 % of the slowest are tied with it: which
# of them a characterisation finds slowest is numerical noise (oai22_1 ss: A1's 0001 and 0010 differ
# by 0.01 % there, their rise transitions by 6 %), so an output internal power table (from the
# vector slowest at the documented point) may hold any of them. Delay and transition tables need
# no tie: they hold the largest over every vector.
set rule(libcheck_vector_tie) 0.01

# --- DRC boundary cases (tests/45_drc_bounds) -------------------------------------------------
# Every rule of the layers the template and the reference cells draw, as the grader's two DRC rows
# see them: {name layer kind value magic klayout}. name is the sky130 rule (a suffix names the
# device or side drawn); value in um (area in um^2); magic and klayout are the names each deck
# gives the error for a structure one grid step (drc_grid) short of value, {} where that deck has
# no such rule. dulab.* is tcl/drcextra.tcl, counted in the drc_magic row with the kit's errors.
# tests/45_drc_bounds draws each rule just short and exactly at value (tests/cases/drc/draw.tcl).
set rule(drc_grid) 0.005
set rule(drc_bounds) {
    {nwell.1        nwell  width        0.84   nwell.1      nwell.1}
    {nwell.2a       nwell  spacing      1.27   nwell.2a     nwell.2a}
    {difftap.1      diff   width        0.15   diff/tap.1   difftap.1_a}
    {difftap.3      diff   spacing      0.27   diff/tap.3   difftap.3}
    {difftap.8      pdiff  enclosure    0.18   diff/tap.8   {}}
    {difftap.9      ndiff  spacing      0.34   diff/tap.9   {}}
    {poly.1a        poly   width        0.15   poly.1a      poly.1a}
    {poly.2         poly   spacing      0.21   poly.2       poly.2}
    {poly.4         poly   spacing      0.075  poly.4       {}}
    {poly.7.nfet    ndiff  extension    0.25   poly.7       {}}
    {poly.7.pfet    pdiff  extension    0.25   dulab.poly.7 {}}
    {poly.8.nfet    poly   extension    0.13   poly.8       {}}
    {poly.8.pfet    poly   extension    0.13   poly.8       {}}
    {licon.1        licon  width        0.17   licon.1      {}}
    {licon.2        licon  spacing      0.17   licon.2      licon.2}
    {licon.5a       licon  enclosure    0.04   licon.5a     {}}
    {licon.5c       licon  enclosure    0.06   licon.5c     {}}
    {licon.8        licon  enclosure    0.05   licon.8      {}}
    {licon.8a       licon  enclosure    0.08   licon.8a     {}}
    {licon.11a      licon  spacing      0.05   licon.11     {}}
    {licon.14       licon  spacing      0.19   licon.14     {}}
    {licon.9        licon  spacing      0.235  {{licon.9 + psdm.5a}} {}}
    {li.1           li1    width        0.17   li.1         li.1}
    {li.3           li1    spacing      0.17   li.3         li.3}
    {li.5           li1    enclosure    0.08   li.5         li.5}
    {li.6           li1    area         0.0561 li.6         li.6}
    {ct.1           mcon   width        0.17   mcon.1       {}}
    {ct.2           mcon   spacing      0.19   mcon.2       ct.2}
    {met1.1         met1   width        0.14   met1.1       m1.1}
    {met1.2         met1   spacing      0.14   met1.2       m1.2}
    {met1.4         met1   enclosure    0.03   met1.4       791_m1.4}
    {met1.5         met1   enclosure    0.06   met1.5       m1.5}
    {met1.6         met1   area         0.083  met1.6       m1.6}
    {nsd.1          nsdm   width        0.38   {}           nsdm.2}
    {nsd.2          nsdm   spacing      0.38   {}           nsdm.1}
    {psd.1          psdm   width        0.38   {}           psdm.2}
    {psd.2          psdm   spacing      0.38   {}           psdm.1}
    {hvtp.1         hvtp   width        0.38   {}           hvtp.1}
    {hvtp.2         hvtp   spacing      0.38   {}           hvtp.2}
    {npc.1          npc    width        0.27   {}           npc.1}
    {npc.2          npc    spacing      0.27   {}           npc.2}
}

# --- Block spec (block/, tests/15_block) --------------------------------------------------------
# The block's one spec. block/spec.tcl writes the block's SDC from it and hands its corners to the
# flow and to STA; tests/15_block holds the SDC the flow used, the flow's config, every Liberty's
# limits and the STA corner set to it. Times in ns, capacitance in pF (the Liberty units); the SDC the
# flow writes back has 4 decimals, so every figure here has at most 4.
set rule(block_clock_port)     clk
set rule(block_clock_period)   10.0
set rule(block_input_delay)    2.0    ;# after the clock edge, on every input but the clock
set rule(block_output_delay)   2.0    ;# before the next edge, on every output
# The block's ports are driven and loaded as a block from the kit's own flow would be: inputs by
# inv_2 (OpenLane's SYNTH_DRIVING_CELL for hd), outputs loaded by inv_16's input (33.4 fF).
set rule(block_driving_cell)   {sky130_fd_sc_hd__inv_2 Y}
set rule(block_output_load)    0.0334
# On-chip variation on cell delays, on top of each Liberty corner: a lab cell's tables are held to
# its re-simulation only within rule(resim_tolerance) (5 %), so any cell may run 5 % slower (late
# paths, setup) or faster (early paths, hold) than its table. Net delays are bounded by the RC
# corner instead, so they are not derated.
set rule(block_derate)         {early 0.95 late 1.05}
# Slew limit on every pin of the block: the Liberty's (each file's default_max_transition and each
# output's max_transition must equal it). Capacitance: each output's own Liberty max_capacitance
# (the load at which it reaches max_transition), so the SDC sets no design-wide one.
set rule(block_max_transition)  $rule(max_transition)
set rule(block_max_capacitance) liberty
# Liberty corner -> RC corner it is timed with: typical silicon with nominal wires, slow silicon
# with the worst (max R and C) wires. The first is the flow's own corner (ORFS places, resizes and
# extracts at it).
set rule(block_corners) {
    tt_025C_1v80 nom
    ss_n40C_1v60 max
}
# RC corner -> the kit's OpenRCX rules (libs.tech/openlane), the calibre-fitted set OpenLane picks.
set rule(block_rc_rules) {
    nom rules.openrcx.sky130A.nom.calibre
    max rules.openrcx.sky130A.max.calibre
}

# --- Points -------------------------------------------------------------------------------------
# check -> points; a pass earns them all, a fail none. Yield items lose points per fault.
set rule(points) {
    template    10
    drc_magic   15
    drc_klayout 10
    lvs         20
    devices      5
    sim         20
    euler       10
}
set rule(yield_points) {
    contacts     5
    spacing      5
}
set rule(deduct_single_contact) 1  ;# per terminal with one contact that had room for two
set rule(deduct_spacing)        1  ;# per relaxed poly or li1 spacing fault
set rule(deduct_break)          5  ;# per diffusion break above the Euler minimum
# The report's faults section names at most this many faults of one kind (one DRC rule, one
# yield kind, one corner's failing vectors), then how many more: enough to find and fix the first,
# short enough to read.
set rule(report_first)          3
# Copies (tcl/kxor.tcl, the report's copy row, worth 0 points): a layout whose diff, poly, li1 and
# met1, aligned by their bounding box in any orientation, XOR a kit hd cell to at most copy_area um^2
# once each layer's XOR is sized down by copy_tolerance um, is that kit cell: the total is 0. The
# tolerance erases slivers up to 2 x 5 nm wide (one layer moved a grid step or two, or a kit shape off
# Magic's 5 nm grid); the area is the smallest real edit, one li1 contact pad (0.17 x 0.17 = 0.0289),
# rounded down. The reference cells lie 0.70 (nand2_1, from the kit's nand2_1) to 9.8 um^2 (bridge5_1)
# from their nearest same-size kit cell after sizing.
set rule(copy_tolerance)        0.005
set rule(copy_area)             0.02
# Planes. The pull-up must conduct exactly when the pull-down does not (else the output fights or
# floats): a lab whose planes are not complementary fails the euler check. It need not be the
# pull-down's graph dual: bridge5_1's pull-up is drawn series-parallel as a student derives it
# from the bridge's cuts, complementary but not dual (8 pfets against the dual's 5), and the
# size difference is reported, not marked down.
set rule(require_complementary) 1
set rule(require_dual)          0

# --- Speed goals (issue 7), measured by bench/grade_time.tcl, never by a timed test -------------------
# Its committed record, bench/grade_time.txt, is what tests/70_figures holds unmet.txt against.
set rule(goal_grade_s)       10   ;# one lab's grade on one core
set rule(goal_course_min)    20   ;# 40 students x 16 labs on 8 cores
set rule(goal_char_core_s)   30   ;# char.tcl per lab cell-corner on average (issue 8), bench/char_time.tcl

# --- Order ----------------------------------------------------------------------------------------
# The cells every other check leans on: built, tested and routed first.
set rule(central_cells) {nand2_1 aoi21_1 oai22_1 bridge5_1 nor2_1}

# --- Cell generator (tcl/gen.tcl) -----------------------------------------------------------------
# The template's y levels, as the five reference cells measured them: the nfet diffusion ends at
# gen_ndiff_top and the pfet diffusion starts at gen_pdiff_bottom, so the poly contacts fit between
# (licon.14 0.19 from ndiff, licon.9 + psdm.5a 0.235 from pdiff) at gen_polycont_y.
set rule(gen_ndiff_top)        0.885
set rule(gen_pdiff_bottom)     1.485
set rule(gen_polycont_y)       1.075
# The one sizing the template draws, every lab's: single fingers at the widest the template allows
# (README, The template) at the kit's shortest gate.
set rule(gen_nfet_w)           0.65
set rule(gen_pfet_w)           1.00
set rule(gen_gate_l)           0.15
# DRC numbers the generator spaces by (the kit's rules, named): contact to gate inside areaid.sc
# (licon.11a), diffusion spacing at a break (difftap.3), diffusion past a contact at a row's end
# (licon.5c), poly past the diffusion (poly.8), poly around a poly contact (licon.8, licon.8a), li1
# around a contact on two opposite sides (li.5).
set rule(gen_gate_contact)     0.05
set rule(gen_diff_space)       0.27
set rule(gen_contact_diff_end) 0.06
set rule(gen_poly_endcap)      0.13
set rule(gen_contact_poly_enc)     0.05
set rule(gen_contact_poly_enc_end) 0.08
set rule(li_contact_enc)       0.08
# li1 kept this far inside the cell's side edges: half of li.3 plus a grid, so two cells abut clean.
set rule(gen_edge_li)          0.085
# Implant and well hints across the full width, with the hd cells' and the tap cell's edges (a corner
# 0.375 um from the tap's opposite implant fails nsdm.1/psdm.1 in the kit's KLayout deck): every
# reference cell draws these.
set rule(template_hints)       {NSDM -0.19 1.015  PSDM 1.355 2.91  HVTP 1.25 2.72  NPC 0.975 1.345}
