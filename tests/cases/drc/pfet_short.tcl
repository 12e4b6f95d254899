# pfet_short.tcl: a copy of a lab's reference layout whose rightmost hvt pfet keeps only EXT um of
# diffusion past its gate, with no contact there (a contact would need more room and trip the kit's
# licon rules): the one fault of poly.7 that no kit deck sees (tcl/drcextra.tcl says why).
#   DULAB_LAB=<lab> DULAB_EXT=<um> DULAB_OUT=<folder> magic -dnull -noconsole -rcfile ... pfet_short.tcl
# Writes <folder>/<lab>.mag for grade.tcl.
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root tcl magrects.tcl]
set lab $::env(DULAB_LAB)
set ext $::env(DULAB_EXT)
set out [file normalize $::env(DULAB_OUT)]
set src [file join $root labs $lab $lab.mag]
set rects [magrects::read $src]
set gate {}
foreach g [dict get $rects scpmoshvt] {
    if {$gate eq "" || [lindex $g 2] > [lindex $gate 2]} { set gate $g }
}
lassign $gate gx1 gy1 gx2 gy2
# The diffusion right of the gate, across its width: contacts become plain diffusion, then the
# diffusion past gx2 + ext goes.
set right [expr {$gx2 + $ext}]
set edge $gx2
foreach t {pdiff pdiffc} {
    foreach r [dict get $rects $t] {
        lassign $r x1 y1 x2 y2
        if {$x1 >= $gx2 - 1e-6 && $y1 < $gy2 && $y2 > $gy1} { set edge [expr {max($edge, $x2)}] }
    }
}
# Edited as a copy in the folder, so the lab's own file is never written.
file mkdir $out
file copy -force $src [file join $out $lab.mag]
cd $out
load $lab
proc um {v} { format %.3fum $v }
foreach r [dict get $rects pdiffc] {
    lassign $r x1 y1 x2 y2
    if {$x1 >= $gx2 - 1e-6 && $y1 < $gy2 && $y2 > $gy1} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        erase pdiffc
        paint pdiff
        paint locali
    }
}
box values [um $right] [um $gy1] [um $edge] [um $gy2]
erase pdiff
save $lab
quit -noprompt
