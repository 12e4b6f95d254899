# Boundary cases of the layout gates (issue 6, part 1)

Each gate of the grader is tried one manufacturing grid (the kit tech LEF's MANUFACTURINGGRID) past its
limit, on each side where it has two, and at or just inside it. `tests/50_layout_bounds.test.tcl` draws
every case with `tests/damage_draw.tcl` (DULAB_CASES names the file here), grades it only as far as
its row needs (lab.mk's magic.result, plus lvs.result for devices and euler.result for euler) and reads
the row with `tcl/report.tcl`.

`template.inc`, which every lab's file sources, holds the reference (inside the height, width,
devices and euler gates) and the abutment box one grid off in height and width. `<lab>.tcl` holds
the cases of one lab, each one Tcl command in the format of `tests/cases/README.md`:

    case NAME KIND FAILS WHY EDITS

- `KIND` is `SIDE:GATE:ROW`. SIDE is `inside` (at the limit or just inside it: ROW must pass) or
  `past` (one grid past it: ROW must fail). GATE names the limit (height, width, rail, pin_track,
  pin_access, poly_space, li_space, contacts, devices, euler); ROW is the report row that holds it
  (template, spacing, contacts, devices, euler). Every GATE has both sides.
- `FAILS` is empty for an inside case. For a past case it names what fails, as the test checks it:
  - `template.*`: the exact set of template checks of magic.result that fail;
  - `spacing.poly` / `spacing.li`: one relaxed-spacing fault of that class, at the margin less one grid;
  - `contacts.N`: N terminals with one contact and room for rule(contacts_min);
  - `devices.more` / `devices.fewer`: the layout has one device more / fewer than the schematic;
  - `euler.one_break`: the layout's breaks are the Euler minimum plus one.
- `WHY` says where the case stands against its limit.
- `EDITS` is Magic Tcl (helpers and variables in `tests/damage_draw.tcl`). Limits come from `rule(...)`
  and the grid from `$grid`, never as numbers; other coordinates are the reference's
  (`labs/<lab>/layout.tcl`). Cases with the same EDITS (the reference itself) are drawn and graded once.
