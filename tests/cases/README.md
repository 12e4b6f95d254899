# Test inputs the project writes itself

- `euler/`: small SPICE netlists for `tcl/euler.tcl` (expected figures derived in `tests/20_euler.test.tcl`).
- `bounds/`: the layout gates at their limits, one grid past and just inside (format in
  `bounds/README.md`), graded by `tests/50_layout_bounds.test.tcl`.
- `drc/`: Magic Tcl drawing each DRC rule of `rule(drc_bounds)` one grid step short and at the rule
  (`draw.tcl`), and nand2_1 with a pfet's diffusion short of poly.7 (`pfet_short.tcl`), for
  `tests/45_drc_bounds.test.tcl`.
- `template/`: the template checks that cannot be fooled (issue 7 part 3): nand2_1 drawn wider, with
  shapes outside the box, with pfet_01v8, hierarchical, and with `use` lines of kit cells
  (`nand2_1.tcl` for `tests/damage_draw.tcl`, `text.tcl` written as text), for `tests/52_template.test.tcl`.
- `report/`: nand2_1 with diffusion near either edge, for `tests/67_report.test.tcl`.
- `crash/`: layouts on which this machine's Magic crashes (extresist on shorted ports), same format as
  `<lab>/cases.tcl`, for `tests/66_crash.test.tcl`.
- `<lab>/cases.tcl`: damaged copies of a lab's reference layout, as a student might hand them in, with
  the verdicts each must get. `tests/damage_draw.tcl` draws one in Magic from `labs/<lab>/<lab>.mag`;
  `tests/60_damage.test.tcl` grades each with `dulab grade` and compares the report.

A case is one Tcl command:

    case NAME KIND FAILS WHY EDITS

- `KIND` is `planted:<error>` (the mission's planted student errors: `bridge_device_removed`,
  `inputs_swapped`, `added_break`, `one_contact_less`, `poly_relaxed`) or `ci:<damage>` (the damage
  every cell gets in CI: `spacing_cut`, `only_contact_removed`, and `inputs_swapped` for a cell whose
  inputs are not interchangeable or `inner_node_cut` for one whose are).
- `FAILS` is the exact set of report rows that must fail (`template drc_magic drc_klayout lvs devices
  sim euler contacts spacing`); every other row must pass, and the total must drop below full marks.
- `WHY` says what the edit does to the cell and why each row in `FAILS` fails.
- `EDITS` is Magic Tcl run on the loaded copy, with `paint_um TYPE x1 y1 x2 y2`,
  `erase_um TYPE x1 y1 x2 y2` (um) and `swap_labels P Q` (two port labels trade names).
