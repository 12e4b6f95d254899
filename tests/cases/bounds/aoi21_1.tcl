# aoi21_1 boundary cases (format: tests/cases/bounds/README.md): the abutment box (template.inc),
# and one break above the Euler minimum, which the reference draws (0 for the gate order A1 A2 B1).
source [file join [file dirname [info script]] template.inc]

case added_break past:euler:euler {euler.one_break} \
    "tests/cases/aoi21_1/cases.tcl's added_break: B1's nfet on an island of its own, one break
     above the minimum" {
    eval [case_edits tests/cases/aoi21_1/cases.tcl added_break]
}
