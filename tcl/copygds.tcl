# copygds.tcl (Magic): the graded cell's GDS for the copy check, drawn from its paint.
#   cd RUN_DIR && DULAB_CELL=nand2_1 magic -dnull -noconsole -rcfile <sky130A.magicrc> copygds.tcl
# Reads RUN_DIR/<cell>.mag (grade.tcl's copy of the student's file) and writes RUN_DIR/copy.gds.
# A .mag with GDS_FILE, GDS_START and GDS_END (as every kit .mag has) makes `gds write` copy those
# bytes of that file instead of the paint: the kit's nand2_1 under the lab's name came out as a GDS
# no reader accepts (its structure header written twice), so the copy check could not name it.
set cell $env(DULAB_CELL)
if {[catch {
    if {[file isdirectory src]} { addpath src }
    load $cell
    foreach p {GDS_FILE GDS_START GDS_END} { property $p "" }
    gds write copy.gds
} err]} {
    puts stderr "copygds: $err"
}
quit -noprompt
