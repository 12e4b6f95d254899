# lvs.tcl: netgen LVS of a layout netlist against the xschem netlist, with the kit's setup.
#   tclsh tcl/lvs.tcl LAYOUT.spice SCHEMATIC.spice CELL OUTDIR
# Netgen exits 0 whatever it finds, so the verdict is read from its report and JSON: a pass needs
# "Circuits match uniquely", no property errors, no unmatched pin, no bad net or element.
# Prints `lvs pass|fail why` and `devices pass|fail layout N schematic M`; exits 1 on a failure.
package require json
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root rules.tcl]

proc die {msg} { puts stderr "lvs.tcl: $msg"; exit 2 }
lassign $argv lay sch cell outdir
if {[llength $argv] != 4} { die "usage: tclsh tcl/lvs.tcl LAYOUT.spice SCHEMATIC.spice CELL OUTDIR" }
foreach f [list $lay $sch] { if {![file readable $f]} { die "$f: no such netlist; run the step that writes it first" } }
file mkdir $outdir
set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
set report [file join $outdir lvs.out]
set json [file join $outdir lvs.json]
file delete -force $report $json
catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" $setup $report -json >& [file join $outdir netgen.log]}

# The subckt's ports and transistors, each {name model d g s b w l mult} (w, l in um; m and nf
# multiply the fingers), from a netlist's X or M cards.
proc netlist {file cell} {
    set f [open $file]; set text [read $f]; close $f
    set text [string map [list "\n+" " "] $text]
    set in 0; set ports {}; set devs {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line - name rest]} {
            set in [expr {$name eq $cell}]
            if {$in} { set ports [lmap w [regexp -all -inline {\S+} $rest] { expr {[string match *=* $w] ? [continue] : $w} }] }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^[xm]\S*\s.*(nfet|pfet)} $line]} continue
        set words [lmap w [regexp -all -inline {\S+} $line] { expr {[string match *=* $w] ? [continue] : $w} }]
        set dev [dict create name [lindex $words 0] model [lindex $words end] w "" l ""]
        foreach t {d g s b} w [lrange $words 1 4] { dict set dev $t $w }
        foreach key {w l} {
            if {[regexp -nocase "\\s$key=(\[0-9.e+-\]+)" $line - v]} { dict set dev $key $v }
        }
        set mult 1
        foreach key {m nf mult} {
            if {[regexp -nocase "\\s$key=(\[0-9.e+-\]+)" $line - v]} { set mult [expr {$mult * $v}] }
        }
        dict set dev mult [expr {int(round($mult))}]
        lappend devs $dev
    }
    dict create ports $ports devs $devs
}
# Transistor fingers by model (the card's last word without '=').
proc fets {net} {
    set n [dict create]
    foreach d [dict get $net devs] { dict incr n [dict get $d model] [dict get $d mult] }
    return $n
}
# "2 nfet_01v8 + 2 pfet_01v8_hvt": counts by model, the kit's primitive prefix left off.
proc counts {d} {
    if {![dict size $d]} { return "no devices" }
    join [lmap m [lsort [dict keys $d]] { format "%d %s" [dict get $d $m] [regsub {^sky130_fd_pr__} $m {}] }] " + "
}

set why {}
if {![file exists $report]} {
    lappend why "netgen wrote no report (see netgen.log)"
} else {
    set f [open $report]; set text [read $f]; close $f
    if {![regexp {Final result: Circuits match uniquely\.} $text]} {
        regexp {Final result: ([^\n]*)} $text - res
        lappend why "netgen: [expr {[info exists res] ? $res : {no final result}}]"
    }
    if {[regexp {Property errors were found} $text]} { lappend why "property errors (device sizes differ)" }
    if {[regexp {failed pin matching} $text]} { lappend why "pin matching failed" }
}
if {[file exists $json]} {
    set f [open $json]; set data [::json::json2dict [read $f]]; close $f
    foreach entry $data {
        foreach key {badnets badelements} {
            if {[dict exists $entry $key] && [llength [dict get $entry $key]]} { lappend why "[llength [dict get $entry $key]] $key" }
        }
        if {[dict exists $entry properties]} { lappend why "property mismatches" }
        if {[string match "*(no matching pin)*" $entry]} { lappend why "unmatched pin" }
    }
} else {
    lappend why "netgen wrote no JSON"
}
set why [lsort -unique $why]
puts "lvs [expr {$why eq {} ? {pass} : {fail}}] [join $why {; }]"
set layout [netlist $lay $cell]
set schematic [netlist $sch $cell]
set nl [fets $layout]
set ns [fets $schematic]
# A model the schematic does not have is named against the one of its kind the lab asks for, with
# the rules.tcl entry that sets it.
set dev {}
foreach m [lsort [dict keys $nl]] {
    if {[dict exists $ns $m]} continue
    set kind [string tolower [regexp -inline -nocase {[np]fet} $m]]
    set asked [lmap s [dict keys $ns] { expr {[string match -nocase *$kind* $s] ? $s : [continue]} }]
    set rk [lmap k {nfet pfet} { expr {$::rule($k) in $asked ? "rule($k)" : [continue]} }]
    lappend dev "layout has $m, the lab asks [expr {$asked eq {} ? "no $kind" : [join $asked { or }]}][expr {$rk eq {} ? {} : " (rules.tcl [join $rk { }])"}]"
}
set ok [expr {[dict size $ns] > 0 && [lsort -stride 2 $nl] eq [lsort -stride 2 $ns]}]
puts "devices [expr {$ok ? {pass} : {fail}}] layout [counts $nl], schematic [counts $ns][expr {$dev eq {} ? {} : "; [join $dev {; }]"}]"

# --- Faults a student can act on: `fault lvs TEXT` and `fault devices TEXT` lines -------------------
# A layout net carries Magic's name (a_109_47#), which a student cannot find: each net is said by the
# device terminals it reaches, and placed where the extraction put it (CELL.ext beside the netlist:
# a node's name point, a pin's label corner, a transistor's gate corner; x, y in um). The first
# rule(report_first) of each kind are written, then how many more, each kind in a fixed order.
proc model {m} { regsub {^sky130_fd_pr__} $m {} }
proc kind {m} { string tolower [regexp -inline -nocase {[np]fet} $m] }
proc nets {net} {
    set all [dict get $net ports]
    foreach d [dict get $net devs] { foreach t {d g s b} { lappend all [dict get $d $t] } }
    lsort -unique $all
}
# Where the extraction put each node and transistor of the layout: dict node,NAME and dev,NAME ->
# "x, y". Ext coordinates are Magic's internal units (the scale line's last figure, 1e-8 um each);
# the unit is trusted only when every extracted transistor's width in it is one the netlist has.
proc places {extfile layout} {
    if {![file readable $extfile]} { return {} }
    set f [open $extfile]; set text [read $f]; close $f
    if {![regexp -line {^scale \S+ \S+ (\S+)$} $text - ls] || ![string is double -strict $ls]} { return {} }
    set unit [expr {$ls * 1e-8}]
    set xy {}
    foreach {- n x y} [regexp -all -line -inline {^node "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) } $text] {
        dict set xy node,$n [list $x $y]
    }
    foreach {- n x y} [regexp -all -line -inline {^port "([^"]+)" \d+ (-?\d+) (-?\d+) } $text] {
        dict set xy node,$n [list $x $y]
    }
    set widths [lsort -unique [lmap d [dict get $layout devs] { format %.4f [dict get $d w] }]]
    set pool {}
    foreach {- m x y rest} [regexp -all -line -inline {^device \S+ (\S+) (-?\d+) (-?\d+) \S+ \S+ (.*)$} $text] {
        if {![regexp {\mw=(\d+)} $rest - w]} { return {} }
        set w [format %.4f [expr {$w * $unit}]]
        if {$w ni $widths} { return {} }
        lassign [regexp -all -inline {"[^"]*"} $rest] - g t1 t2
        set key [list $m [string trim $g \"] [lsort [list [string trim $t1 \"] [string trim $t2 \"]]] $w]
        dict lappend pool $key [list $x $y]
    }
    foreach d [dict get $layout devs] {
        set key [list [dict get $d model] [dict get $d g] [lsort [list [dict get $d d] [dict get $d s]]] [format %.4f [dict get $d w]]]
        if {![dict exists $pool $key] || ![llength [dict get $pool $key]]} continue
        dict set xy dev,[dict get $d name] [lindex [dict get $pool $key] 0]
        dict set pool $key [lrange [dict get $pool $key] 1 end]
    }
    dict map {k v} $xy { format "%.3f, %.3f" [expr {[lindex $v 0] * $unit}] [expr {[lindex $v 1] * $unit}] }
}
proc at {key} { expr {[dict exists $::xy $key] ? " at ([dict get $::xy $key])" : ""} }
# What net NAME reaches, in words: "gate of the pfet between VPWR and Y, drain of 2 nfets gated by B".
# SAME 1 gives the form the two netlists are compared in: drain and source alike (Magic's pick of
# which is which means nothing), and a net that is not a pin of both only "an inner net" (the two
# sides name those differently).
proc reach {net name {same 0}} {
    set say [list apply {{same n} { expr {!$same || $n in $::both ? $n : "an inner net"} }} $same]
    set seen [dict create]
    foreach d [dict get $net devs] {
        foreach t {g d s b} {
            if {[dict get $d $t] ne $name} continue
            switch $t {
                g { set key [list 0 gate "between [join [lsort [list [{*}$say [dict get $d d]] [{*}$say [dict get $d s]]]] { and }]"] }
                b { set key [list 3 body ""] }
                default {
                    set key [expr {$same ? [list 1 "drain or source"] : $t eq "d" ? [list 1 drain] : [list 2 source]}]
                    lappend key "gated by [{*}$say [dict get $d g]]"
                }
            }
            dict incr seen [linsert $key end [kind [dict get $d model]]] [dict get $d mult]
        }
    }
    set out {}
    foreach key [lsort -dictionary [dict keys $seen]] {
        lassign $key - term rest k
        set n [dict get $seen $key]
        lappend out [string trimright [expr {$n == 1 ? "$term of the $k $rest" : "$term of $n ${k}s $rest"}]]
    }
    expr {$out eq {} ? "no device" : [join $out {, }]}
}
# A transistor in words: "nfet_01v8 gated by C between n1 and n2, W 0.65 L 0.15".
# WHERE (" at (x, y)") follows the nets; SIZES 0 leaves W and L to the caller.
proc device {d {where ""} {sizes 1}} {
    set say [format "%s gated by %s between %s%s" [model [dict get $d model]] [dict get $d g] \
        [join [lsort [list [dict get $d d] [dict get $d s]]] { and }] $where]
    expr {$sizes ? [format "%s, W %g L %g" $say [dict get $d w] [dict get $d l]] : $say}
}
# A schematic transistor by its instance name in xschem (the netlist's card adds an X).
proc sname {d} { regsub {^[Xx]} [dict get $d name] {} }
# Netgen names an instance MODEL:NAME, with a card's leading X dropped.
proc lookup {net name} {
    regsub {^[^:]*:} $name {} n
    foreach d [dict get $net devs] {
        if {[string equal -nocase [dict get $d name] $n] || [string equal -nocase [dict get $d name] X$n]} { return $d }
    }
    return {}
}
proc first {kind lines} {
    set n $::rule(report_first)
    set out [lrange $lines 0 [expr {$n - 1}]]
    set more [expr {[llength $lines] - $n}]
    if {$more > 0} { lappend out "and $more more $kind[expr {$more > 1 ? "s" : ""}]" }
    return $out
}

set xy [places [file join [file dirname $lay] $cell.ext] $layout]
set lports [dict get $layout ports]; set sports [dict get $schematic ports]
set both [lmap p $lports { expr {$p in $sports ? $p : [continue]} }]
set top {}
if {[info exists data]} {
    foreach entry $data { if {[dict exists $entry name] && [dict get $entry name] eq [list $cell $cell]} { set top $entry } }
}
proc part {key} { expr {[dict exists $::top $key] ? [dict get $::top $key] : {}} }

# Nets: the schematic's with no layout net of their name, the layout's with no schematic net of
# theirs, then nets of one name that reach other terminals on the two sides.
set lnet {}; set snet {}
foreach group [part badnets] {
    foreach frag [lindex $group 0] { lappend lnet [lindex $frag 0] }
    foreach frag [lindex $group 1] { lappend snet [lindex $frag 0] }
}
set lall [nets $layout]; set sall [nets $schematic]
set netf {}
foreach n [lsort -dictionary -unique $snet] {
    if {$n ne "(no matching net)" && $n ni $lall} { lappend netf "schematic net $n ([reach $schematic $n]) has no match in the layout" }
}
foreach n [lsort -dictionary -unique $lnet] {
    if {$n ne "(no matching net)" && $n ni $sall} { lappend netf "layout net $n[at node,$n] ([reach $layout $n]) has no match in the schematic" }
}
foreach n [lsort -dictionary -unique [concat $lnet $snet]] {
    if {$n ni $lall || $n ni $sall || [reach $layout $n 1] eq [reach $schematic $n 1]} continue
    lappend netf "net $n reaches [reach $layout $n] in the layout[at node,$n], but [reach $schematic $n] in the schematic"
}

# Transistors netgen could not pair, paired here by model and gate pin (W and L alike first): what
# is left on either side is missing from the other.
set ldev {}; set sdev {}
foreach group [part badelements] {
    foreach i [lindex $group 0] { set d [lookup $layout [lindex $i 0]]; if {$d ne {}} { lappend ldev $d } }
    foreach i [lindex $group 1] { set d [lookup $schematic [lindex $i 0]]; if {$d ne {}} { lappend sdev $d } }
}
proc gkey {d} { list [dict get $d model] [expr {[dict get $d g] in $::both ? [dict get $d g] : "*"}] }
proc byname {devs} { lsort -dictionary -command {apply {{a b} { string compare [dict get $a name] [dict get $b name] }}} $devs }
set left {}
set ldev [byname $ldev]
foreach s [byname $sdev] {
    set best -1
    set k -1
    foreach l $ldev {
        incr k
        if {[gkey $l] ne [gkey $s]} continue
        if {$best < 0} { set best $k }
        if {[dict get $l w] == [dict get $s w] && [dict get $l l] == [dict get $s l]} { set best $k; break }
    }
    if {$best < 0} { lappend left "schematic device [sname $s], [device $s], has no match in the layout"; continue }
    set ldev [lreplace $ldev $best $best]
}
foreach l $ldev { lappend left "layout [device $l [at dev,[dict get $l name]]], has no match in the schematic" }
set devf $left

# Pins (the top cell's pin table in the report): which net each pin netgen could not pair is on.
# While nets or devices differ netgen's pairing of pins means little: the pins are only named.
set pinf {}
set pinrows {}
if {[info exists text] && [set at [string last "\nSubcircuit pins:" $text]] >= 0} {
    set started 0
    foreach line [lrange [split [string range $text $at end] \n] 2 end] {
        if {[regexp {^-+\|-+$} $line]} { set started 1; continue }
        if {[regexp {^-+$} $line]} break
        if {!$started || [set bar [string first | $line]] < 0} continue
        set cells [lmap c [list [string range $line 0 $bar-1] [string range $line $bar+1 end]] {
            string trim [string map {**Mismatch** {}} $c]
        }]
        if {[lindex $cells 0] ne [lindex $cells 1]} { lappend pinrows $cells }
    }
}
proc side {c} {
    if {[regexp {^\(no pin, node is (.*)\)$} $c - n]} { return [list "" $n] }
    if {$c eq "(no matching pin)"} { return {"" ""} }
    list $c $c
}
if {[llength $pinrows] && ([llength [part badnets]] || [llength [part badelements]])} {
    set names [lsort -dictionary -unique [lmap c [concat {*}$pinrows] { expr {[lindex [side $c] 0] eq "" ? [continue] : [lindex [side $c] 0]} }]]
    if {[llength $names]} { lappend pinf "pins [join $names {, }] not paired while the nets and devices differ: fix those first" }
} else {
    foreach row $pinrows {
        lassign [side [lindex $row 0]] lp ln
        lassign [side [lindex $row 1]] sp sn
        if {$lp ne "" && $sp ne ""} {
            lappend pinf "layout pin $lp[at node,$lp] is on the net the schematic calls $sp"
        } elseif {$lp ne "" && $sn ne ""} {
            lappend pinf "layout pin $lp[at node,$lp] is on the schematic's inner net $sn ([reach $schematic $sn])"
        } elseif {$ln ne "" && $sp ne ""} {
            lappend pinf "schematic pin $sp is on layout net $ln[at node,$ln] ([reach $layout $ln]), which has no $sp label"
        } elseif {$lp ne ""} {
            lappend pinf "layout pin $lp[at node,$lp] reaches [reach $layout $lp] and matches no schematic pin"
        } elseif {$sp ne ""} {
            lappend pinf "schematic pin $sp ([reach $schematic $sp]) has no layout net"
        }
    }
    set pinf [lsort -dictionary $pinf]
}

# Property errors: which transistor, which property, the value on each side.
set propf {}
foreach pair [part properties] {
    lassign $pair l s
    set ld [lookup $layout [lindex $l 0]]; set sd [lookup $schematic [lindex $s 0]]
    set lv [lindex $l 1]; set sv [lindex $s 1]
    set lsay [join [lmap p $lv { format "%s %s" [string toupper [lindex $p 0]] [lindex $p 1] }] { and }]
    set ssay [join [lmap p $sv { format "%s %s" [string toupper [lindex $p 0]] [lindex $p 1] }] { and }]
    lappend propf [format "layout %s has %s where the schematic's %s has %s" \
        [expr {$ld eq {} ? [lindex $l 0] : [device $ld [at dev,[dict get $ld name]] 0]}] $lsay [expr {$sd eq {} ? [lindex $s 0] : [sname $sd]}] $ssay]
}
set propf [lsort -dictionary $propf]

foreach line [concat [first "unmatched net" $netf] [first "unmatched device" $devf] \
        [first "pin fault" $pinf] [first "property error" $propf]] {
    puts "fault lvs $line"
}

# Device counts per model: which gates the missing or extra transistors have.
set devcf {}
foreach m [lsort [dict keys [dict merge $nl $ns]]] {
    set a [expr {[dict exists $nl $m] ? [dict get $nl $m] : 0}]
    set b [expr {[dict exists $ns $m] ? [dict get $ns $m] : 0}]
    if {$a == $b} continue
    set gl [dict create]; set gs [dict create]; set names [dict create]
    foreach d [dict get $layout devs] { if {[dict get $d model] eq $m} { dict incr gl [lindex [gkey $d] 1] [dict get $d mult] } }
    foreach d [dict get $schematic devs] {
        if {[dict get $d model] ne $m} continue
        dict incr gs [lindex [gkey $d] 1] [dict get $d mult]
        dict lappend names [lindex [gkey $d] 1] [sname $d]
    }
    set what {}
    foreach g [lsort -dictionary [dict keys [dict merge $gl $gs]]] {
        set x [expr {[dict exists $gl $g] ? [dict get $gl $g] : 0}]
        set y [expr {[dict exists $gs $g] ? [dict get $gs $g] : 0}]
        set by [expr {$g eq "*" ? "an inner net" : $g}]
        set k [kind $m]
        if {$x < $y} {
            lappend what "missing [expr {$y - $x}] $k[expr {$y - $x > 1 ? "s" : ""}] gated by $by (the schematic's [join [dict get $names $g] {, }])"
        } elseif {$x > $y} {
            lappend what "[expr {$x - $y}] extra $k[expr {$x - $y > 1 ? "s" : ""}] gated by $by (the schematic has $y)"
        }
    }
    lappend devcf "[model $m]: $a in the layout, $b in the schematic[expr {$what eq {} ? "" : ": [join $what {; }]"}]"
}
foreach line [first "device model" $devcf] { puts "fault devices $line" }
exit [expr {$why eq {} && $ok ? 0 : 1}]
