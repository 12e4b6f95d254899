# The 8-student class of tests/64_class.test.tcl, made at test time in build/class/.
#   student NAME KIND ?ARG?
# KIND: reference (labs/nand2_1/nand2_1.mag copied), damage CASE (tests/cases/nand2_1/cases.tcl's
# case drawn by tests/damage_draw.tcl), text (a text file named nand2_1.mag: refused), rename FILE
# (the reference under a wrong cell name: refused), kit CELL (the kit's own CELL.mag renamed
# nand2_1.mag), empty (a folder with no file). The expected grades are in expected.csv.
student alice       reference
student bob         damage spacing_cut
student carol       damage one_contact_less
student dave        text
student erin        rename nand2.mag
student "zoë O'Neil \$(touch pwned) `id`; \"x\"" reference
student kit         kit sky130_fd_sc_hd__nand2_1
student empty       empty
