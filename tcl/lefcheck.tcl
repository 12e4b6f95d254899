# lefcheck.tcl: every pin shape of a LEF lies on the layout's own shape of that pin.
#   tclsh tcl/lefcheck.tcl CELL.lef FLAT.mag
# A pin rectangle counts as on its shape when the layout's shapes on that layer, connected to the
# port label of the same name, cover it entirely. Prints `lef pass|fail why`; exits 1 on a miss.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root rules.tcl]
source [file join $root tcl magrects.tcl]
lassign $argv lef mag
foreach f [list $lef $mag] {
    if {![file readable $f]} { puts stderr "lefcheck.tcl: $f: cannot read; write the LEF and flat layout first"; exit 2 }
}
set rects [magrects::read $mag]
set class {li1 li met1 m1}
set mtype {li1 locali met1 metal1}

# The pin net's shapes on class CLS: the shape under the label on its own layer, or, on the other
# of li1 and met1, the shapes that share an mcon (viali, in both classes) with it. A pin whose net
# climbs to met1 is written on met1 (lef write -toplayer), while its label stays on li1.
proc netshape {rects label cls} {
    set lcls [expr {[lindex $label 1] eq "locali" ? "li" : "m1"}]
    set lrect [lindex $label 2]
    set own [magrects::under [magrects::shapes [magrects::of $rects $lcls]] $lrect]
    if {$cls eq $lcls} { return $own }
    set vias [expr {[dict exists $rects viali] ? [dict get $rects viali] : {}}]
    set out {}
    foreach s [magrects::shapes [magrects::of $rects $cls]] {
        foreach r $s { if {$r in $vias && $r in $own} { lappend out {*}$s; break } }
    }
    return $out
}
set f [open $lef]; set text [read $f]; close $f
set why {}
set npins 0
foreach {- pin body} [regexp -all -inline {PIN (\S+)\n(.*?)\n\s*END \1\n} $text] {
    set layer ""
    foreach line [split $body \n] {
        if {[regexp {LAYER (\S+)} $line - layer]} continue
        if {![regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line - x1 y1 x2 y2]} continue
        if {![dict exists $class $layer]} continue
        incr npins
        set label [lsearch -inline -index 0 [dict get $rects labels] $pin]
        if {$label eq "" || [lindex $label 1] ni {locali metal1}} {
            lappend why "$pin: no li1 or met1 label in the layout"
            continue
        }
        set shape [netshape $rects $label [dict get $class $layer]]
        set r [list $x1 $y1 $x2 $y2]
        set area [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {abs([magrects::covered $r $shape] - $area) > 1e-6} { lappend why "$pin: $layer $r is off its shape" }
    }
}
if {$npins == 0} { lappend why "no pin rectangles on li1 or met1" }
puts "lef [expr {$why eq {} ? {pass} : {fail}}] [join $why {; }]"
exit [expr {$why ne {}}]
