# datasheet.tcl: one page comparing a lab cell with its kit twin (lab(kit_cell)). Reported only.
#   tclsh tcl/datasheet.tcl --lab labs/nand2_1 --views build/nand2_1/views --kitviews build/nand2_1/kit
#                           --sims build/nand2_1/grade/sim > datasheet.txt
# --views:    our views: CELL__<corner>.lib for each corner of rules.tcl, CELL.lef for the area.
# --kitviews: the kit twin's own layout through dulab's extraction and char.tcl: KIT__<corner>.lib
#             (lab.mk builds them). This is the fair column: both cells see the same extraction,
#             models and benches, so the ratio speaks of the layouts alone.
# --sims:     sim.tcl's reports (<corner>.report) of our cell: the delay of every sensitising vector.
# The kit's Liberty and LEF come from PDK_ROOT. Delays are read at the documented point (lib::point
# on each file's own grid). Where the kit twin's pins differ from ours (bridge5_1), arcs are not
# paired; the worst delays are.

source [file join [file dirname [file normalize [info script]]] spice.tcl]

foreach k {views kitviews sims} { set o($k) "" }
sp::opts $argv {lab views kitviews sims} o
set labd [sp::lab $o(lab)]
set cell [dict get $labd cell]; set kcell [dict get $labd kit_cell]
set corners [dict keys $::rule(corners)]
set files {}
foreach corner $corners {
    dict set files ours $corner [file join $o(views) ${cell}__$corner.lib]
    dict set files kitlay $corner [file join $o(kitviews) ${kcell}__$corner.lib]
    dict set files sim $corner [file join $o(sims) $corner.report]
}
dict set files lef [file join $o(views) $cell.lef]
dict for {what f} $files {
    foreach x [expr {$what eq "lef" ? [list $f] : [dict values $f]}] {
        if {![file readable $x]} { sp::die "$x: cannot read: build the lab's views first (make $cell)" }
    }
}

proc lefsize {file name} {
    set f [open $file]; set t [read $f]; close $f
    if {[regexp -indices -line "^MACRO\\s+$name\\s*$" $t at] &&
        [regexp -start [lindex $at 0] {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { return [list $w $h] }
    return {}
}
lassign [lefsize [dict get $files lef] $cell] w h
if {$w eq ""} { sp::die "[dict get $files lef]: no MACRO $cell with SIZE" }
set kitlef [file join [sp::kit] libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
lassign [lefsize $kitlef $kcell] kw kh
set sw $::rule(site_width)

# Each source: label -> corner -> cell node.
set src {}
foreach corner $corners {
    dict set src ours $corner [lib::cell [lib::load [dict get $files ours $corner]]]
    dict set src kitlay $corner [lib::cell [lib::load [dict get $files kitlay $corner]]]
    dict set src kitlib $corner [lib::kit_cell [sp::kit_lib $corner] $kcell]
}
proc arcs {node} {
    set r {}
    foreach pin [lib::find $node g pin] {
        foreach tm [lib::find $pin g timing] { lappend r [list [lib::attr $tm related_pin] [lindex $pin 2 0]] }
    }
    return $r
}
proc at {node out in type} {
    if {[catch {lib::table $node $out $in $type} t]} { return "" }
    lassign [lib::point [lindex $t 0] [lindex $t 1]] i j
    lindex $t 2 $i $j
}
proc pt {node} {
    lassign [lib::grid $node] idx1 idx2
    lassign [lib::point $idx1 $idx2] i j
    format "%.4f ns/%.5f pF" [lindex $idx1 $i] [lindex $idx2 $j]
}
proc ns {x} { if {$x eq ""} { return "      -" }; format %7.4f $x }
proc ratio {a b} { if {$a eq "" || $b eq "" || $b == 0} { return "     -" }; format %6.2f [expr {$a / $b}] }

set P "dulab datasheet: $cell, kit twin $kcell (reported only, no pass mark)\n"
append P "function   [dict get $labd function]\n"
append P "area       ours [format %.4f [expr {$w*$h}]] um2 ($w x $h um, [expr {round($w/$sw)}] sites);\
kit [format %.4f [expr {$kw*$kh}]] um2 ($kw x $kh um, [expr {round($kw/$sw)}] sites); ratio [format %.2f [expr {$w*$h/($kw*$kh)}]]\n\n"
append P "Delays and slews, ns, 50 % and 20-80 %, at the point nearest 0.1 ns and 5 fF of each file's grid:\n"
append P "  ours   our Liberty of our cell after Magic RC extraction (char.tcl)\n"
append P "  kitlay the kit twin's own layout through the same extraction and char.tcl: the fair comparison\n"
append P "  kitlib the kit's own Liberty\n"
set paired [expr {[lsort [arcs [dict get $src ours [lindex $corners 0]]]] eq [lsort [arcs [dict get $src kitlib [lindex $corners 0]]]]}]
if {!$paired} { append P "  The kit twin's pins differ from ours: arcs are listed apart, and only worst delays are paired.\n" }
append P [format "\n%-13s %-7s %-15s %7s %7s %7s %6s %6s\n" corner arc edge ours kitlay kitlib /kitlay /kitlib]
set worst {}
foreach corner $corners {
    set list [arcs [dict get $src ours $corner]]
    if {!$paired} { lappend list {*}[lmap a [arcs [dict get $src kitlib $corner]] { concat $a kit }] }
    foreach a $list {
        lassign $a in out kitonly
        foreach type {cell_rise cell_fall rise_transition fall_transition} {
            set v {}
            foreach s {ours kitlay kitlib} {
                set use [expr {$paired || ($kitonly ne "") == ($s ne "ours")}]
                lappend v [expr {$use ? [at [dict get $src $s $corner] $out $in $type] : ""}]
            }
            lassign $v vo vl vk
            append P [format "%-13s %-7s %-15s %s %s %s %s %s\n" $corner "$in->$out" $type [ns $vo] [ns $vl] [ns $vk] [ratio $vo $vl] [ratio $vo $vk]]
            if {![string match cell_* $type]} continue
            foreach s {ours kitlay kitlib} x $v {
                if {$x ne "" && (![dict exists $worst $corner $s] || $x > [lindex [dict get $worst $corner $s] 0])} {
                    dict set worst $corner $s [list $x "$in->$out $type"]
                }
            }
        }
    }
}

append P "\nWorst cell delay, ns (each file at its own documented point)\n"
foreach corner $corners {
    set line [format "%-13s" $corner]
    foreach s {ours kitlay kitlib} {
        lassign [dict get $worst $corner $s] x why
        append line " $s [format %.4f $x] ($why);"
    }
    set wo [lindex [dict get $worst $corner ours] 0]
    append line " ours/kitlay [ratio $wo [lindex [dict get $worst $corner kitlay] 0]], ours/kitlib [ratio $wo [lindex [dict get $worst $corner kitlib] 0]]"
    append P "[string trim $line]\n"
}

# Every sensitising vector, from sim.tcl's independent deck at the same point; * marks the vector
# whose delay the Liberty's table holds (the worst of its arc and edge).
append P "\nEvery sensitising vector (sim.tcl), ns; * the slowest of its arc and edge, which the Liberty holds\n"
foreach corner $corners {
    set f [open [dict get $files sim $corner]]; set rep [read $f]; close $f
    set worst {}
    foreach {- in out v} [regexp -all -inline -line {^arc (\S+) -> (\S+) worst: cell_rise \S+ \(([^)]*)\)} $rep] { dict set worst $in,$out,rise $v }
    foreach {- in out v} [regexp -all -inline -line {^arc (\S+) -> (\S+) worst: .* cell_fall \S+ \(([^)]*)\)} $rep] { dict set worst $in,$out,fall $v }
    foreach {- in out sense v r f} [regexp -all -inline -line {^arc (\S+) -> (\S+) (\S+) vector ([^:]*): cell_rise (\S+) cell_fall (\S+)} $rep] {
        set mr [expr {[dict exists $worst $in,$out,rise] && [dict get $worst $in,$out,rise] eq $v ? "*" : " "}]
        set mf [expr {[dict exists $worst $in,$out,fall] && [dict get $worst $in,$out,fall] eq $v ? "*" : " "}]
        append P [format "%-13s %-7s %-22s rise %s%s fall %s%s\n" $corner "$in->$out" $v $r $mr $f $mf]
    }
}

append P "\nInput pin capacitance, fF (mean of rise and fall)\n"
foreach corner $corners {
    set line [format "%-13s" $corner]
    foreach s {ours kitlay kitlib} {
        append line " $s"
        foreach pin [lib::find [dict get $src $s $corner] g pin] {
            if {[lib::attr $pin direction] ne "input"} continue
            append line " [lindex $pin 2 0] [format %.2f [expr {1000 * [lib::attr $pin capacitance]}]]"
        }
        append line ";"
    }
    append P "$line\n"
}
append P "\nCell leakage (mean over input states), nW; every supply and well pin (VPWR, VPB, VGND, VNB)\n"
foreach corner $corners {
    set line [format "%-13s" $corner]
    foreach s {ours kitlay kitlib} {
        append line " $s [format %.4g [lib::attr [dict get $src $s $corner] cell_leakage_power]];"
    }
    append P "$line\n"
}
# Per input state, where the twin's pins are ours (the when strings pair up). Ratios span decades.
proc lratio {a b} { if {$a eq "" || $b eq "" || $b == 0} { return "      -" }; format %7.3g [expr {$a / $b}] }
proc leaks {node} {
    set r {}
    foreach g [lib::find $node g leakage_power] { dict set r [lib::attr $g when] [lib::attr $g value] }
    return $r
}
if {$paired} {
    append P "\nLeakage per input state, nW\n"
    append P [format "%-13s %-22s %11s %11s %11s %7s %7s\n" corner state ours kitlay kitlib /kitlay /kitlib]
    foreach corner $corners {
        set l {}
        foreach s {ours kitlay kitlib} { dict set l $s [leaks [dict get $src $s $corner]] }
        foreach w [lsort [dict keys [dict get $l ours]]] {
            set v [lmap s {ours kitlay kitlib} {expr {[dict exists $l $s $w] ? [dict get $l $s $w] : ""}}]
            lassign $v vo vl vk
            append P [format "%-13s %-22s %11s %11s %11s %s %s\n" $corner $w \
                {*}[lmap x $v {expr {$x eq "" ? "-" : [format %.4g $x]}}] [lratio $vo $vl] [lratio $vo $vk]]
        }
    }
}
puts -nonewline $P
