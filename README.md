# dulab

Graded layout labs for SKY130 complex CMOS gates. A student draws a lab cell in Magic; dulab grades
the `.mag` with no human in the loop: template, DRC (Magic full style and the kit's KLayout deck),
LVS against the lab's xschem schematic, simulation after extraction with parasitics, diffusion breaks
against an Euler-path minimum, and yield points for single contacts and relaxed spacing. dulab also
ships the reference cells that prove the grader: each scores full marks, abuts sky130_fd_sc_hd, and
routes in a block with hd cells. The request it answers is `../shared/mission.txt`.

## The two commands

On a machine of this kind (the tools below on PATH, `PDK_ROOT`, `FLOW_HOME` and `PYTHON_EXE` set)
nothing needs installing:

    make                   # main job: grade every reference lab, regenerate its views into views/<lab>/
    tclsh tests/run.tcl    # the tests (also `make test`; .ci/run calls this): ends `N passed, N failed`

`tests/run.tcl` deletes `build/`, rebuilds every lab and the block from source (`make -jN block`),
then runs `tests/*.test.tcl` side by side and prints them in file order. `-j N` sets the cores
(default: all). A missing kit prints `NOKIT` and fails.

## Grading a student's layout

    bin/dulab grade nand2_1 path/to/nand2_1.mag [-o folder] [-j N]
    make grade LAB=nand2_1 MAG=path/to/nand2_1.mag [OUT=folder]

The report is written to `folder/report.txt` (default `build/grades/...`) and printed. The file must
be named after the lab's cell and carry every port (A, B, Y, VPWR, VGND, VPB, VNB for nand2_1); bad
input stops at once with one line naming the file and the fix, and a folder that already holds a
grade is never overwritten. The student's file is only read; grading works on a copy.

A report (`views/nand2_1/grade.txt` is the reference's):

    check        verdict  points  detail
    template     pass   10/10   12 checks
    drc_magic    pass   15/15   Magic drc(full) errors: bench_tap 0 , bench_array 0
    drc_klayout  pass   10/10   sky130A_mr.drc feol beol offgrid errors: bench_tap 0, bench_array 0
    lvs          pass   20/20   netgen: circuits match uniquely
    devices      pass    5/5    layout 4 schematic 4
    sim          pass   20/20   tt_025C_1v80 truth table matches, ss_n40C_1v60 truth table matches
    euler        pass   10/10   layout breaks n 0 p 0, minimum 0 (gate order A B)
    yield
    contacts     pass    5/5    0 terminals with one contact and room for 2
    spacing      pass    5/5    0 poly < 0.25 or li1 < 0.19 um
    total              100/100

Every number (template, margins, points, deductions, corners, tolerances) is in `rules.tcl`.

## What is where

| path | job |
|---|---|
| `rules.tcl` | the one rule table every check and generator reads |
| `labs/<cell>/` | `lab.tcl` (pins, function, nearest kit cell, sizing), `<cell>.sch` (xschem, the source of truth), `layout.tcl` (draws the reference in Magic), `<cell>.mag` (its output, committed) |
| `views/<cell>/` | regenerated views: LEF, CDL, Liberty tt and ss, Verilog with specify delays, datasheet, grade report |
| `tcl/grade.tcl` | Magic batch: template, DRC benches, GDS, extraction (LVS and RC), LEF, contact/spacing/break counts |
| `tcl/euler.tcl` | plane graphs from the netlist; Euler-trail minimum per plane and under one gate order; planarity, duality, complement, plane sizes |
| `tcl/lvs.tcl` | netgen against the xschem netlist; verdict from its report and JSON, property errors fail |
| `tcl/sim.tcl` | one ngspice deck per corner: exhaustive truth table against the Verilog model (iverilog), rise and fall of every arc; `--resim LIB` re-simulates the arcs against a Liberty |
| `tcl/char.tcl` | Liberty per corner: 7x7 NLDM on the kit's index grid, pin caps, leakage, internal power |
| `tcl/verilog.tcl`, `tcl/datasheet.tcl` | Verilog model with specify delays from the Liberty; datasheet against the kit cell |
| `tcl/libcmp.tcl`, `tcl/sta_check.tcl`, `tcl/lefcheck.tcl` | Liberty within tolerance; OpenSTA reads it with no warning; LEF pins on their layout shapes |
| `tcl/kdrc.tcl`, `tcl/kxor.tcl` | the kit's full KLayout deck, counted; XOR against every same-size kit cell |
| `tcl/cellgen.tcl`, `tcl/magrects.tcl`, `tcl/gdslayers.tcl`, `tcl/report.tcl` | template drawing procs, .mag geometry, GDS layers, the report |
| `lab.mk`, `Makefile` | one lab's steps; the nouns: a lab, `block`, `test`, `grade` |
| `block/` | ORFS run placing and routing every lab cell with hd cells, then OpenSTA, Magic and KLayout DRC, Magic + netgen LVS of the merged GDS |
| `tests/` | CI tests; `tests/cases/` inputs the project writes (damaged copies, Euler netlists) |
| `unmet.txt` | the one list of figures not yet met; CI prints it every run |

## The template (sky130_fd_sc_hd abutment)

Height 2.72 um, width a multiple of the 0.46 um unithd site, met1 rails 0.48 um wide on the cell
edges, signal pins on li1 covering an hd li1 track point, nfet_01v8 pull-downs and pfet_01v8_hvt
pull-ups (Magic's sc gate types, which give areaid.standardc from the abutment box), no taps inside,
VNB labelled on pwell, implant/hvtp/npc hints across the full width with the hd cells' edges.
DRC runs with the cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1` and on an abutment array (two
rows sharing VPWR, the upper flipped; each row tap | inv_1 | cell | mirrored cell | inv_1 | tap).

nand2_1 sizing: nfets 0.65 um (two in series), pfets 1.00 um. 0.65 is the widest nfet the template
allows with a legal poly-contact window between the planes (licon.14, licon.9 + psdm.5a); the pfet
width balances the worst-case rise against the fall. The layout is 3 sites, 3.7536 um2, as the kit's.

## Tools and where they come from

All are used where they lie on the machine; nothing of theirs is copied into the repository (run-time
copies, such as the rewritten hd CDL for block LVS, go under `build/`).
Magic 8.3 and Netgen 1.5 with `$PDK_ROOT/sky130A/libs.tech/{magic,netgen}`; xschem with the kit's
xschemrc; ngspice 45 with `libs.tech/combined/sky130.lib.spice`; Icarus Verilog (the Verilog model's
truth table); KLayout 0.30 with `libs.tech/klayout/drc/sky130A_mr.drc`, and `$PYTHON_EXE` (klayout
module) for the XOR; OpenROAD-flow-scripts in `$FLOW_HOME` (platform sky130hd) and OpenSTA; tclsh
8.6 with tcllib (json). Every package the mission names is served here: none was replaced.
