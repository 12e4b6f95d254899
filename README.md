# dulab

Graded layout labs for SKY130 complex CMOS gates. A student draws a lab cell in Magic; dulab grades
the `.mag` with no human in the loop: template, DRC (Magic full style and the kit's KLayout deck),
LVS against the lab's xschem schematic, simulation after extraction with parasitics, diffusion breaks
against an Euler-path minimum, and yield points for single contacts and relaxed spacing. dulab also
ships the reference cells that prove the grader: each scores full marks, abuts sky130_fd_sc_hd, and
routes in a block with hd cells. The request it answers is `../shared/mission.txt`.

## The two commands

On a machine of this kind (the tools below on PATH, `PDK_ROOT`, `FLOW_HOME` and `PYTHON_EXE` set)
nothing needs installing; `.ci/run` first checks every tool the run calls (`.ci/tools.tcl`: each one's
version, Debian's package installed for any that is missing and has one, else one line naming it):

    make                   # main job: grade every reference lab, regenerate its views into views/<lab>/
    tclsh tests/run.tcl    # the tests (also `make test`; .ci/run calls this): ends `N passed, N failed`

`tests/run.tcl` deletes `build/`, rebuilds every lab, the abutment bench and the block from source
(`make -jN` of the central cells of `rule(central_cells)` first, then `make -jN block abut`, which builds
the other labs side by side with the block that routes them all), then runs
`tests/*.test.tcl` side by side and prints them in file order. `-j N` sets the cores (default: all).
A missing kit prints `NOKIT` and fails. `DULAB_LABS="aoi21_1"` narrows a test to some labs when
developing (CI leaves it unset).

## Grading a student's layout

    bin/dulab grade nand2_1 path/to/nand2_1.mag [-o folder] [-j N]
    make grade LAB=nand2_1 MAG=path/to/nand2_1.mag [OUT=folder]

The report is written to `folder/report.txt` (default `build/grades/...`) and printed. The file must
be named after the lab's cell and carry every port (A, B, Y, VPWR, VGND, VPB, VNB for nand2_1); bad
input stops at once with one line `dulab: FILE: what; fix` and exit code 2, and a folder that already
holds a grade is never overwritten. The student's file is only read: its bytes (and those of its own
subcells, from its folder) are copied to `folder/in/`, and only that fixed name reaches make, so a path
with spaces, quotes, `$`, `;`, backquotes or non-ASCII is data, never code (`tests/65_hostile`).
Subcells are allowed from the student's own folder only, flattened before grading. `-j N` caps the
cores; `make -jN` passes N down as J (the ngspice decks of one characterisation) unless J is given.

A whole class, one run folder and one core per student:

    bin/dulab class nand2_1 FOLDER [-o OUT] [-j N]

grades every `FOLDER/<student>/nand2_1.mag` side by side into `OUT/sNNN-<name>/attempt-K/`, and writes
`OUT/gradebook.csv` (student, folder, lab, total, each check's points, attempt, status, reason) and
`OUT/summary.txt` (count, mean, median, range, a histogram, and near-identical pairs for the staff,
not deducted). Run again, an unchanged file is not re-graded; a changed one is graded as a new
attempt and the old kept; a refused file gets a 0 row with its one-line reason; a crash in one never
stops the others. `bench/grade_time.tcl [LAB] [-j N] [-students S]` prints one grade's time on one core
with each step's share, a class of 16's, and with `-students S` a course of S students x every lab and what
that rate gives for 40 x 16 (goals: under 10 s, under 20 min on 8 cores).

A report (`views/nand2_1/grade.txt` is the reference's), and one line of each kind below it
(`tests/67_report` and `tests/67_faults` check the faults section; the same file graded twice gives
byte-identical reports but for the `layout` line):

    dulab grade report
    lab     nand2_1
    layout  labs/nand2_1/nand2_1.mag

    check        verdict  points  detail
    template     pass   10/10   15 checks
    drc_magic    pass   15/15   Magic drc(full) and dulab.poly.7 errors: bench_tap 0 , bench_array 0
    drc_klayout  pass   10/10   sky130A_mr.drc feol beol offgrid errors: bench_tap 0, bench_array 0
    lvs          pass   20/20   netgen: circuits match uniquely
    devices      pass    5/5    layout 2 nfet_01v8 + 2 pfet_01v8_hvt, schematic 2 nfet_01v8 + 2 pfet_01v8_hvt
    sim          pass   20/20   tt_025C_1v80 truth table matches, ss_n40C_1v60 truth table matches
    euler        pass   10/10   layout breaks n 0 p 0, minimum 0 (one minimal gate order: A B)
    copy         pass    0/0    no kit hd cell matches (12 of the same size compared in every orientation; nearest sky130_fd_sc_hd__nand2_1 N differs by 0.6954 um^2, limit 0.02 um^2 of XOR on diff, poly, li1, met1)
    yield
    contacts     pass    5/5    0 terminals with one contact and room for 2
    spacing      pass    5/5    0 poly < 0.25 or li1 < 0.19 um

    planes  planar_pd 1, planar_pu 1, sp_pd 1, sp_pu 1, dual 1, complementary 1, n_pd 2, n_pu 2, size_diff 0
    total              100/100

### Reading a report

- `lab`: the lab graded. `layout`: the file graded (a student's copy under the run folder's `in/`).
- `check verdict points detail`: one row a check. A check passes whole or earns nothing, except the
  yield rows and euler, which lose `rule(deduct_*)` points per fault. Points are `rule(points)`.
- `template`: the template checks (`tcl/grade.tcl`), counted when all pass, else each failing one
  named: `template.bbox` (the abutment box, FIXED_BBOX, at 0,0 and 2.72 um high, whole sites),
  `template.width` (`lab(sites)` sites), `template.outside` (nothing past the box but the template's
  overhangs), `template.rail.VPWR`/`VGND` (met1 0.48 um over the whole edge, no wider),
  `template.pin.<P>` (every port; rails on met1, bodies on their wells, signals on li1 over an hd
  track point with a pin access point), `template.notap` (no tap inside), `template.areaid`
  (areaid.standardc over the box), `template.subcells` (only the student's own, flattened), and
  `template.magic` when Magic stopped before the checks ended: its reason (a Tcl error, or the signal
  and the phase it crashed in, `tcl/magicfail.tcl`); then nothing unchecked earns points: total 0.
- `drc_magic`: Magic's full-style DRC and dulab's own poly.7 on hvt pfets, errors counted on the cell
  between two tap cells (`bench_tap`) and on the abutment array (`bench_array`). `drc_klayout`: the
  kit's KLayout deck, FEOL, BEOL and off-grid, on the same two benches. Pass only on 0 and 0.
- `lvs`: netgen against the lab's xschem netlist; it passes only on `Circuits match uniquely` with no
  property error, unmatched pin, net or device. `devices`: transistors per model on each side, equal.
- `sim`: the Magic-extracted netlist with R and C, simulated at every corner of `rule(corners)`: every
  input vector's output level against the Verilog model (`rule(logic_high)`, `rule(logic_low)` of
  vdd), and every arc under every sensitising side-input vector must switch and end at its rail.
- `euler`: diffusion breaks counted in the layout (`n`, `p`) against the fewest any one gate order
  gives both planes (`tcl/euler.tcl`), with one such order; the planes must be complementary.
- `copy`: the XOR against every same-size kit cell (worth 0 points; a copy makes the total 0).
- `yield`: the course's yield rules, on top of DRC. `contacts`: diffusion terminals with one contact
  where there is room for `rule(contacts_min)`. `spacing`: poly and li1 pairs closer than the course's
  margins (`rule(poly_space_relaxed)`, `rule(li_space_relaxed)`), the rail straps of the rows above and
  below included.
- `planes`: what euler.tcl found of the schematic: each plane planar (`planar_pd`, `planar_pu`),
  series-parallel (`sp_pd`, `sp_pu`), the pull-up the pull-down's dual (`dual`) and its complement
  (`complementary`), the transistors in each (`n_pd`, `n_pu`) and their difference (`size_diff`).
- `total`: the points earned out of 100.
- `faults (what to fix ...)`: below the total when anything failed, one line a fault under its row,
  the first `rule(report_first)` of each kind and then `and N more ...`; x, y in um from the cell's
  lower left corner, in the cell's own frame whichever bench found it:
  - `drc_magic`, `drc_klayout`: the rule (Magic's rule id and meaning, or the KLayout deck's
    category and description), how many on each bench, and where the first ones are, with the
    neighbour a fault at an edge is seen beside.
  - `lvs`: nets with no match on the other side, named by the device terminals they reach (a
    layout net, whose Magic name such as a_109_47# a student cannot find, also by where it lies);
    transistors with no match (model, gate, the nets it sits between, W and L); pins on the wrong
    net; property errors with both values. `devices`: how many of a model on each side, and the
    gates of the missing or extra ones.
  - `sim`: per corner, each failing vector with its inputs, the level wanted and the level seen;
    each failing arc edge with its side inputs and what the output did. `no netlist with
    parasitics: ...` when the RC extraction (`tcl/parasitics.tcl`, a Magic of its own) stopped, with
    its reason: extresist crashes Magic on layouts whose ports short, and Magic's warnings name them.
  - `euler`: each plane's gate order as drawn, `|` at a break, where each break lies (between which
    gates, at which x), and the minimum with one gate order that reaches it.
  - `contacts`: each terminal by its box and the gates beside it, its contacts and its room.
    `spacing`: the layer, the distance, where the gap is, and the two shapes (or the rail strap).
  - a failed row with no fault line of its own repeats its detail.

The copy row is worth no points: the cell's diff, poly, li1 and met1 (flattened, written from its
paint) are XOR'ed with every kit hd cell whose bounding box of those layers has the same size, in
each orientation that keeps it (N, FN, S, FS and the four rotations), aligned by that box so a shift
does not hide a copy; each layer's XOR is sized down by `rule(copy_tolerance)` (slivers of a few nm
vanish). At most `rule(copy_area)` um^2 left is a copy: the row fails naming the kit cell and its
orientation, and the total is 0 (also when the check could not run). `tcl/kxor.tcl --pair A.gds
B.gds CELL` (or `--pairs CELL A.gds B.gds ...`) compares submissions with each other the same way.
Every number (template, margins, points, deductions, corners, tolerances) is in `rules.tcl`. The
relaxed li1 margin is kept against the rail straps of the rows above and below as well: every cell
draws its li1 strap the full width, so a strap opened inside a cell gains nothing once placed.
Planes: the pull-up must be the complement of the pull-down (else the euler check fails); it need
not be its dual (`rule(require_dual) 0`): bridge5_1's pull-up is drawn series-parallel as a student
derives it and scores full marks, and the report's `planes` line shows duality and size difference.

## The reference labs

| lab | function | sites (kit twin) | planes | breaks (minimum) |
|---|---|---|---|---|
| nand2_1 | !(A & B) | 3 (nand2_1: 3) | 2 + 2, dual | 0 (0) |
| aoi21_1 | !((A1 & A2) \| B1) | 5 (a21oi_1: 4) | 3 + 3, dual | 0 (0) |
| oai22_1 | !((A1 \| A2) & (B1 \| B2)) | 6 (o22ai_1: 5) | 4 + 4, dual | 0 (0) |
| bridge5_1 | !(A&B \| A&C&E \| D&E \| B&C&D) | 10 (a221oi_1: 7) | 5 bridge + 8 series-parallel, not dual | 1 (1) |
| nor2_1 | !(A \| B) | 4 (nor2_1: 3) | 2 + 2, dual | 0 (0) |

Every transistor is a single finger at the widest the template allows (nfet 0.65, pfet 1.00 um), as
the kit twins are. The course's yield rules cost area the kit does not pay: two contacts on every
terminal with room for two and li1 0.19 um apart (also from the rail strap) leave no 3-site nor2,
and poly pads 0.25 um from their neighbours' gates widen aoi21, oai22 and bridge5 by a site or more
(each lab's `lab.tcl` and `layout.tcl` give the measurement). Those misses are rows of `unmet.txt`.
bridge5_1's C is the bridge device; its kit twin a221oi_1 is the nearest in function size (five
inputs, a five-nfet single-stage pull-down), compared on area and worst delays only.

Every gate is tested just past its limit on each side, and just inside (the limits read from `rules.tcl`):
each DRC rule of the layers the template and the cells draw one grid step short and at the rule, in
both decks (`tests/45_drc_bounds`); template height, width, rail width and pin position one grid off,
relaxed spacing one grid under the margin, a terminal just wide enough for two contacts drawn with one
and one grid narrower, a device more and fewer, a break above the Euler minimum (`tests/50_layout_bounds`);
Liberty numbers just past 1 % and 0.5 ps, Verilog specify one digit off, the LEF one database unit off,
a truth-table output just past the logic thresholds (`tests/55_file_bounds`); each libcheck tolerance
(`tests/35_libcheck`); the block's slack just negative (`tests/15_block`).

Damaged copies of each reference, as a student might hand them in, are in `tests/cases/<lab>/cases.tcl`
with the exact report rows each must fail (format in `tests/cases/README.md`), including the
mission's planted errors (bridge device C removed, aoi21 A1/B1 swapped, an added diffusion break,
one contact of two removed, poly spacing under the course margin but legal).

## Generated labs (tcl/gen.tcl)

Six labs are drawn by the cell generator from their schematic's netlist, with no hand change:

| lab | function | sites (kit twin) | planes | breaks (minimum) | gate order | met1 |
|---|---|---|---|---|---|---|
| nand3_1 | !(A & B & C) | 5 (nand3_1: 4) | 3 + 3, dual | 0 (0) | A B C | none |
| nor3_1 | !(A \| B \| C) | 5 (nor3_1: 4) | 3 + 3, dual | 0 (0) | A B C | none |
| oai21_1 | !((A1 \| A2) & B1) | 5 (o21ai_1: 4) | 3 + 3, dual | 0 (0) | A1 A2 B1 | n1 in the nfet row |
| aoi22_1 | !((A1 & A2) \| (B1 & B2)) | 6 (a22oi_1: 6) | 4 + 4, dual | 0 (0) | A2 A1 B1 B2 | none |
| aoi211_1 | !((A1 & A2) \| B1 \| C1) | 6 (a211oi_1: 6) | 4 + 4, dual | 0 (0) | A2 A1 B1 C1 | Y in the nfet row |
| oai211_1 | !((A1 \| A2) & B1 & C1) | 6 (o211ai_1: 6) | 4 + 4, dual | 0 (0) | A1 A2 B1 C1 | n1 in the nfet row |

`labs/<cell>/layout.tcl` is three lines: `gen::cell LABDIR NETLIST -out DIR` in Magic, with the
netlist xschem writes (lab.mk's layout target hands it in as `DULAB_SCH`); a hand change would go
there with its reason. A generation takes 10-30 ms to plan and about 10 ms to draw (Magic's start-up,
about 0.5 s, is most of a run); `<cell>.gen.txt` beside the .mag says the order, sites, breaks and
times. What it does:

- Placement: one poly column per input, one order for both planes. Without `-order`, every order
  that reaches euler.tcl's common minimum of breaks is tried (euler's own first), each device
  turned so that neighbours share their common net, a break only where they share none. A terminal
  is contacted unless it is a series node nothing else reaches; a contacted one gets two cuts.
- Routing on li1 in levels the template leaves at the relaxed 0.19 um margin: in the nfet row one
  bar at the lower cuts (their li1 is enclosed at the sides, as the strap's margin leaves no 0.08
  below); in the pfet row one bar along the bottom and one along the top, which may pass a column
  of another net whose contacts keep to the other half; between the planes vertical climbs, each
  between two poly pads, joined to the net's columns at that slot by stubs so that a column stays
  beside its gate. A bar cannot pass another net's column in the nfet row (two contacts fill its
  height), so a net split by a VGND column there with no way round through the pfet row (oai21_1's
  and oai211_1's n1, aoi211_1's Y) is joined on met1, one bar over the upper cuts, clear of every
  pin's access point. Each routing is scored by met1 joins and climbs; the six cheapest of each
  order and orientation are placed, and the narrowest wins, then the cheapest: met1 is used only
  where li1 cannot join a net or would cost a site.
- x positions: every spacing (contact to gate, gates, poly pads 0.25 um apart and from the other
  gates, li1 0.19 um between nets, a break's 0.27 um of diffusion, the cell's edges) is a difference
  constraint between items in their left-to-right order, solved for the least x of each (longest
  paths); pad li1 that covers no li1 track, or an output over none, is pushed right to the next.
  The width is the fewest sites that hold the result.
- Numbers: `rules.tcl` (`gen_*`, `template_hints` and the template and yield entries).

Why the three-input cells take 5 sites, not the kit's 4: the middle input's pad sits in the one
strip where poly contacts fit, 0.25 um (`rule(poly_space_relaxed)`) from both outer gates, so their
inner edges are at least 0.77 um apart; with a contact column outside each outer gate that is
1.86 um of the 1.84 four sites give. The four-input cells fit the kit's 6. On the hand-drawn
references the generator reaches the same widths (nand2_1 3, aoi21_1 5, oai22_1 6, nor2_1 4 sites);
it does not draw bridge5_1 (an input there drives two pfets). `tests/22_gen` holds it to its job:
breaks equal to the minimum, devices per model, W and L as the schematic's, the committed .mag equal
to a fresh one, and an order with one break more (`-order`) drawn, matching the schematic, and
marked down by the grader's euler row.

## What is where

| path | job |
|---|---|
| `rules.tcl` | the one rule table every check and generator reads |
| `labs/<cell>/` | `lab.tcl` (pins, function, nearest kit cell, sizing), `<cell>.sch` (xschem, the source of truth), `layout.tcl` (draws the reference in Magic), `<cell>.mag` (its output, committed) |
| `views/<cell>/` | regenerated views: LEF, CDL, Liberty tt and ss, Verilog with specify delays, datasheet, grade report |
| `tcl/grade.tcl` | Magic batch: template, DRC benches, GDS, extraction (LVS and RC), LEF, contact/spacing/break counts |
| `tcl/euler.tcl` | plane graphs from the netlist; Euler-trail minimum per plane and under one gate order; planarity, duality, complement, plane sizes |
| `tcl/lvs.tcl` | netgen against the xschem netlist; verdict from its report and JSON, property errors fail; `fault lvs` lines name unmatched nets on each side (a layout net by the device terminals it reaches and its x, y from the extraction), unpaired transistors (model, gate, W/L), pins netgen could not pair, property errors with both values; `fault devices` names the gates of missing or extra transistors |
| `tcl/sim.tcl` | one ngspice deck per corner: exhaustive truth table against the Verilog model (iverilog), rise and fall of every arc under every sensitising side-input vector; `fault sim` lines: each failing vector with its inputs, the level wanted and seen, each failing input edge with its side inputs and what the output did |
| `tcl/models.tcl` | the kit's model section of a corner cut to the devices a deck calls, written into the run folder by `sp::header` (`tcl/spice.tcl`) for sim.tcl's and char.tcl's decks; a device the section does not define stops the run with one line naming netlist and device |
| `tcl/char.tcl` | Liberty per corner: 7x7 NLDM on the kit's index grid, each delay and transition table holding at every point the slowest sensitising vector there, pin caps, leakage per state from every supply and well pin, internal power (VPWR and VPB), max_capacitance where the output transition reaches max_transition, the kit's header attributes, a footprint per function; one adaptively stepped deck per vector, fixed steps where power entries are fragile (`rule(char_*)`); `bench/char_time.tcl` prints its core-seconds per cell and corner |
| `tcl/libcheck.tcl` | the independent check of every Liberty entry type and every figure the datasheet prints, on ngspice benches of its own (no code shared with char.tcl or sim.tcl), tolerances `rule(libcheck_tolerance)`; `--measured` compares another Liberty against a saved measurement without simulating |
| `tcl/verilog.tcl`, `tcl/datasheet.tcl` | Verilog model with specify delays from the Liberty; datasheet against the kit twin: our Liberty, the twin's own layout through the same extraction and char.tcl (`tcl/kitrc.tcl`, `tcl/kitlab.tcl`), the kit's Liberty, and every sensitising vector's delay |
| `tcl/parasitics.tcl`, `tcl/magicfail.tcl` | the RC extraction of a grade in a Magic of its own, so a crash costs only the sim row; why a Magic run stopped, in one line (signal, phase, shorted ports it warned of) |
| `tcl/extract.tcl` | the one Magic extraction (LVS netlist, and R and C for simulation) of a graded cell and of its kit twin |
| `tcl/abut.tcl` | the library's abutment bench (`make abut`): every ordered pair of lab cells, each also mirrored, rows flipped, hd cells at the row ends |
| `tcl/libcmp.tcl`, `tcl/sta_check.tcl`, `tcl/lefcheck.tcl` | Liberty within tolerance; OpenSTA reads it with no warning; LEF pins on their layout shapes |
| `tcl/kdrc.tcl`, `tcl/kxor.tcl` | the kit's full KLayout deck, counted (`-benches`: both benches of a grade in one run of the deck); copies: XOR against every kit cell in every orientation (the copy row), or between two submissions |
| `tcl/drcfault.tcl` | DRC errors of the benches as faults: each box back in the cell's frame through its instance, where it is seen, each rule's count and first places (Magic's and KLayout's alike) |
| `tcl/drcextra.tcl` | dulab's own DRC for a rule the grader relies on that neither kit deck checks (poly.7 on hvt pfets), counted in the drc_magic row |
| `tcl/gen.tcl` | the cell generator: placement from the Euler order, li1/met1 routing, x positions, drawing (see Generated labs) |
| `tcl/cellgen.tcl`, `tcl/magrects.tcl`, `tcl/gdslayers.tcl`, `tcl/report.tcl` | template drawing procs, .mag geometry, GDS layers, the report |
| `lab.mk`, `Makefile` | one lab's steps; the nouns: a lab, `block`, `abut`, `test`, `grade` |
| `block/` | ORFS run placing and routing every lab cell with hd cells, then OpenSTA at tt (nominal RC) and ss (max RC) from one SPEF per RC corner (`rcx.tcl`), Magic and KLayout DRC, Magic + netgen LVS of the merged GDS; the SDC is written from the spec (`spec.tcl`, `rule(block_*)` in rules.tcl); `netlist.tcl` writes the flow's netlist for the labs present (an absent generated lab stands in as its kit twin, a lab cell with no instance is an error); `orient.tcl` holds two instances of each lab cell in N and FS rows with hd cells beside them |
| `tests/` | CI tests; `tests/cases/` inputs the project writes (damaged copies per lab, boundary cases of the layout gates in `bounds/`, DRC rule structures in `drc/`, Euler netlists); `tests/damage_draw.tcl` draws a damaged copy in Magic |
| `unmet.txt` | the one list of figures not yet met; CI prints it every run |

## The template (sky130_fd_sc_hd abutment)

Height 2.72 um, width the lab's own number of 0.46 um unithd sites (`lab(sites)` in its lab.tcl), met1 rails 0.48 um wide on the cell
edges, signal pins on li1 covering an hd li1 track point and with a pin access point as the router
looks for one (an mcon wholly on the pin's li1, its met1 landing clear of the cell's met1; a pin whose
net climbs to met1 is written on met1 in the LEF), nfet_01v8 pull-downs and pfet_01v8_hvt
pull-ups (Magic's sc gate types, which give areaid.standardc from the abutment box), no taps inside,
VNB labelled on pwell, implant/hvtp/npc hints across the full width with the hd cells' edges.
No shape outside the abutment box but what the hd cells draw there (template.outside): nwell
rule(nwell_overhang) past the sides and top, the met1 rails rule(rail_width)/2 and their li1 straps
rule(li_rail_width)/2 past the bottom and top edges, pwell down to the li1 strap's edge. Subcells
only from the layout's own folder (template.subcells: a `use` of a kit cell, however written, is
refused), flattened before anything is checked or extracted. The devices row counts transistors per
model on both sides and names a model the schematic does not have (pfet_01v8 for rule(pfet)).
DRC runs with the cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1` and on an abutment array (two
rows sharing VPWR, the upper flipped; each row tap | inv_1 | cell | mirrored cell | inv_1 | tap).
`make abut` puts every ordered pair of lab cells side by side in all four mirrorings, each pair in
a row and in the flipped row above, between taps and inv_1, through Magic's full DRC and the kit's
KLayout deck. The block (`make block`) places four instances of every lab cell among hd cells; its
test checks that each lab cell sits in both row orientations with hd cells abutting on both sides.

0.65 um is the widest nfet the template allows with a legal poly-contact window between the planes
(licon.14, licon.9 + psdm.5a); 1.00 um the widest pfet under the hd nwell edge.

## Tools and where they come from

All are used where they lie on the machine; nothing of theirs is copied into the repository (run-time
copies, such as the rewritten hd CDL for block LVS, go under `build/`).
Magic 8.3 and Netgen 1.5 with `$PDK_ROOT/sky130A/libs.tech/{magic,netgen}`; xschem with the kit's
xschemrc; ngspice 45 with `libs.tech/combined/sky130.lib.spice`; Icarus Verilog (the Verilog model's
truth table); KLayout 0.30 with `libs.tech/klayout/drc/sky130A_mr.drc`, and `$PYTHON_EXE` (klayout
module) for the XOR; OpenROAD-flow-scripts in `$FLOW_HOME` (platform sky130hd) and OpenSTA; tclsh
8.6 with tcllib (json). Every package the mission names is served here: none was replaced.

ngspice spends 4-8 s reading the whole combined library, and a cell calls two of its devices. So
sim.tcl's and char.tcl's decks `.include` a cut of the corner's section instead (`tcl/models.tcl`,
read from the kit as it lies at every run and written into the run folder in under 0.1 s): every
card of the section and of the files it includes, in order, with only the `.subckt` blocks the
netlist never reaches left out. ngspice loads it in about 0.1 s and prints the same figures to 16
digits (`tests/32_models`, each corner); the Liberty files char.tcl writes are byte-identical
(nand2_1, bridge5_1, both corners). libcheck.tcl, their independent check, still loads the whole
library.
