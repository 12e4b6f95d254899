# Damaged copies of the nand2_1 reference, as a student might draw them. Run in Magic:
#   DAMAGE=<case> DULAB_OUT=<folder> magic ... tests/cases/damage/nand2_1.tcl
# writes <folder>/nand2_1.mag. Coordinates are the reference's (labs/nand2_1/layout.tcl).
set cases {
    spacing_cut      {paint locali 0.415 1.075 0.49 1.245}
    contact_removed  {erase polycont 1.0 1.075 1.17 1.245}
    inner_node_cut   {erase ndiff 0.57 0.235 0.81 0.885}
    one_contact_less {erase ndiffc 0.175 0.635 0.345 0.805
                      paint ndiff 0.175 0.635 0.345 0.805
                      paint locali 0.175 0.635 0.345 0.805}
    poly_relaxed     {paint poly 0.42 0.995 0.60 1.325}
}
# spacing_cut:      B's li1 pad reaches 0.125 um from Y's drop (li.3 is 0.17).
# contact_removed:  the only contact of A's pad to its gate.
# inner_node_cut:   the node between the two nfets (nand2 is symmetric: this stands for swapped inputs).
# one_contact_less: one of VGND's two nfet contacts; LVS still matches.
# poly_relaxed:     B's pad grows to 0.23 um from gate A: legal (poly.2 0.21), under the course's 0.25.
tech unlock scnmos
tech unlock scpmoshvt
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set out [file normalize $::env(DULAB_OUT)]
file mkdir $out
file copy -force [file join $root labs nand2_1 nand2_1.mag] [file join $out nand2_1.mag]
cd $out
load nand2_1
foreach {op type x1 y1 x2 y2} [dict get $cases $::env(DAMAGE)] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    $op $type
}
save nand2_1
quit -noprompt
