# The report's faults section names what a student did (issue 7 part 6): for LVS the nets, devices
# and pins by name, for simulation the failing input vectors and the level seen. Each fact expected
# here is worked out from the case and the lab (the swap applied to the lab's function, the bridge
# device found in the schematic, the cut plane's inner net), never pasted from a run. Damaged copies
# come from tests/cases/<lab>/cases.tcl, drawn by tests/damage_draw.tcl and graded by `dulab grade`;
# two of them are graded twice, and the two reports must be the same bytes but for the layout line.
# A property error (a transistor's width changed in the reference's extracted netlist) goes through
# tcl/lvs.tcl alone.
source [file join [file dirname [info script]] lib.tcl]
need_kit faults
cd $::root
set j [expr {[info exists env(DULAB_J)] ? $env(DULAB_J) : [exec nproc]}]
set corners [dict keys $::rule(corners)]
set first $::rule(report_first)

# The cases whose faults are checked, and the two graded twice.
set kinds {planted:inputs_swapped ci:inputs_swapped planted:bridge_device_removed ci:inner_node_cut}
set twice {planted:inputs_swapped planted:bridge_device_removed}
proc case {name kind fails why edits} {
    if {$kind in $::kinds} { lappend ::cases [list $::cell $name $kind $edits] }
}
set cases {}
foreach cell [labs] {
    if {[file exists tests/cases/$cell/cases.tcl]} { source tests/cases/$cell/cases.tcl }
}
set runs {}
foreach c $cases {
    lappend runs [list {*}$c a]
    if {[lindex $c 2] in $twice} { lappend runs [list {*}$c b] }
}
proc start {r} {
    lassign $r cell name kind edits copy
    draw_and_grade $cell $name [file normalize build/faults/$cell/$name/$copy]
}
pool $runs $j start

# The faults section of a report: a list of {row text}.
proc faults {report} {
    set at [string first "\nfaults (" $report]
    if {$at < 0} { return {} }
    set out {}
    foreach line [lrange [split [string range $report $at end] \n] 2 end] {
        if {[regexp {^(\S+)\s+(.*)$} $line - row text]} { lappend out [list $row $text] }
    }
    return $out
}
proc of {faults row} { lmap f $faults { expr {[lindex $f 0] eq $row ? [lindex $f 1] : [continue]} } }
# The lab's function as Tcl: OUT -> expression over the array v(INPUT).
proc function {cell} {
    source labs/$cell/lab.tcl
    set out {}
    foreach stmt [split $lab(function) ";\n"] {
        if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $stmt - y e]} continue
        foreach i $lab(inputs) { regsub -all "\\m$i\\M" $e "\$v($i)" e }
        dict set out $y $e
    }
    list $lab(inputs) $out
}
proc value {e bits ins} {
    foreach i $ins b $bits { set v($i) $b }
    expr "($e) ? 1 : 0"
}
# Every input vector in the order sim.tcl tests them: counting, the first input the high bit.
proc vectors {n} {
    lmap k [lsearch -all [lrepeat [expr {1 << $n}] x] x] {
        split [string range [format %0*b $n $k] end-[expr {$n - 1}] end] ""
    }
}
proc words {ins bits} { join [lmap i $ins b $bits { format %s=%s $i $b }] " " }
# The schematic netlist's transistors: {name model d g s b}.
proc schematic {cell} {
    set text [string map [list "\n+" " "] [readfile build/$cell/sch/$cell.spice]]
    set devs {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*[np]fet\S*)} $line - n d g s b m]} {
            lappend devs [list $n $m $d $g $s $b]
        }
    }
    return $devs
}
# Levels as the report prints them.
proc threshold {corner which} { expr {$::rule(logic_$which) * [dict get $::rule(corners) $corner vdd]} }
# Check a corner's vector faults against the vectors that must fail: WANT is a list of
# {bits expected}, and TEST a command prefix given the expected bit and the level seen.
proc check_vectors {id corner ins y sim want test} {
    set got [lmap t $sim { expr {[string match "$corner: inputs *" $t] || [regexp "^$corner: and \\d+ more failing vectors?\$" $t] ? $t : [continue]} }]
    set n [llength $want]
    check $id.$corner.vector_count {$n > 0 && [llength $got] == min($n, $::first) + ($n > $::first)} \
        "[llength $got] vector faults for $n failing vectors: $got"
    foreach w [lrange $want 0 [expr {$::first - 1}]] t [lrange $got 0 [expr {$::first - 1}]] {
        lassign $w bits e
        set head "$corner: inputs [words $ins $bits]: $y should be $e ("
        set ok [expr {[string first $head $t] == 0 && [regexp { is (-?[0-9.]+) V$} $t - level] && [{*}$test $e $level]}]
        check $id.$corner.vector.[join $bits ""] {$ok} "wanted '$head... is <level>' with a level that fails, got '$t'"
        unset -nocomplain level
    }
    if {$n > $::first} {
        set more [expr {$n - $::first}]
        check $id.$corner.vector_more {[lindex $got end] eq "$corner: and $more more failing vector[expr {$more > 1 ? "s" : ""}]"} "last: [lindex $got end]"
    }
}

foreach c $cases {
    lassign $c cell name kind edits
    set id $cell.faults.$name
    set report [readfile build/faults/$cell/$name/a/grade/report.txt]
    if {$report eq ""} { fail $id "no report (see build/faults/$cell/$name/a)"; continue }
    set f [faults $report]
    set lvs [of $f lvs]; set sim [of $f sim]; set devices [of $f devices]
    lassign [function $cell] ins fn
    set y [lindex [dict keys $fn] 0]
    set e [dict get $fn $y]

    switch -glob -- $kind {
        *:inputs_swapped {
            # Two pin labels traded: each layout pin sits on the other's net, and the cell computes
            # the lab's function with the two inputs exchanged.
            if {![regexp {swap_labels\s+(\S+)\s+(\S+)} $edits - p q]} { fail $id "no swap_labels in its edits"; continue }
            foreach {a b} [list $p $q $q $p] {
                check $id.lvs.pin_$a {[lsearch -regexp $lvs "^layout pin $a at \\(\[0-9.\]+, \[0-9.\]+\\) is on the net the schematic calls $b\$"] >= 0} \
                    "no lvs fault saying layout pin $a is on the schematic's $b: $lvs"
            }
            set want {}
            set arcs {}
            foreach bits [vectors [llength $ins]] {
                set sw [lmap i $ins { expr {$i eq $p ? [lindex $bits [lsearch $ins $q]] : $i eq $q ? [lindex $bits [lsearch $ins $p]] : [lindex $bits [lsearch $ins $i]]} }]
                set good [value $e $bits $ins]; set got [value $e $sw $ins]
                if {$good != $got} { lappend want [list $bits $good $got] }
            }
            # The swapped cell drives its output to a rail: the level seen is past the other threshold.
            foreach corner $corners {
                set test [list apply {{corner e level} {
                    expr {$e ? $level < [threshold $corner low] : $level > [threshold $corner high]}
                }} $corner]
                check_vectors $id.sim $corner $ins $y $sim [lmap w $want { lrange $w 0 1 }] $test
            }
            # Each arc (input, side vector) of the lab's function whose two levels the swapped cell
            # does not give fails on both input edges, in sim.tcl's order.
            foreach in $ins {
                set k [lsearch $ins $in]
                foreach bits [vectors [llength $ins]] {
                    if {[lindex $bits $k]} continue
                    set b1 [lreplace $bits $k $k 1]
                    set f0 [value $e $bits $ins]; set f1 [value $e $b1 $ins]
                    if {$f0 == $f1} continue
                    set sw [lmap v [list $bits $b1] { lmap i $ins { expr {$i eq $p ? [lindex $v [lsearch $ins $q]] : $i eq $q ? [lindex $v [lsearch $ins $p]] : [lindex $v [lsearch $ins $i]]} } }]
                    if {[value $e [lindex $sw 0] $ins] == $f0 && [value $e [lindex $sw 1] $ins] == $f1} continue
                    set sides [words [lreplace $ins $k $k] [lreplace $bits $k $k]]
                    set with [expr {$sides eq "" ? "" : " with $sides"}]
                    lappend arcs "$in rising$with: $y should [expr {$f1 ? "rise" : "fall"}] "
                    lappend arcs "$in falling$with: $y should [expr {$f1 ? "fall" : "rise"}] "
                }
            }
            foreach corner $corners {
                set got [lmap t $sim { expr {[regexp "^$corner: \\S+ (rising|falling)" $t] || [regexp "^$corner: and \\d+ more failing arc edges?\$" $t] ? $t : [continue]} }]
                set n [llength $arcs]
                set ok [expr {[llength $got] == min($n, $first) + ($n > $first)}]
                foreach a [lrange $arcs 0 [expr {$first - 1}]] t $got {
                    if {[string first "$corner: $a" $t] != 0} { set ok 0 }
                }
                set more [expr {$n - $first}]
                if {$more > 0 && [lindex $got end] ne "$corner: and $more more failing arc edge[expr {$more > 1 ? "s" : ""}]"} { set ok 0 }
                check $id.sim.$corner.arcs {$ok && $n > 0} "wanted $n failing arc edges starting '[lrange $arcs 0 2]', got: $got"
            }
        }
        *:bridge_device_removed {
            # The bridge device: the nfet whose drain and source are both inner nets (neither the
            # output nor a supply). Without it the pull-down is the function with its gate at 0,
            # and where that is off while the lab wants 0, neither plane drives the output.
            set nf [lmap d [schematic $cell] { expr {[string match *nfet* [lindex $d 1]] ? $d : [continue]} }]
            set bridge [lmap d $nf { expr {[lindex $d 2] ni [list $y VGND] && [lindex $d 4] ni [list $y VGND] ? $d : [continue]} }]
            if {[llength $bridge] != 1} { fail $id "no single bridge nfet in build/$cell/sch/$cell.spice: $bridge"; continue }
            lassign [lindex $bridge 0] dev model - g
            set n [llength $nf]
            set devline [lsearch -inline $devices "[regsub {^sky130_fd_pr__} $model {}]: *"]
            check $id.devices.count {[string match "*: [expr {$n - 1}] in the layout, $n in the schematic: *" $devline]} "devices faults: $devices"
            check $id.devices.missing {[string match "*missing 1 nfet gated by $g (the schematic's $dev)*" $devline]} "devices faults: $devices"
            check $id.lvs.device {[lsearch -glob $lvs "schematic device $dev, * gated by $g between *, has no match in the layout"] >= 0} "lvs faults: $lvs"
            set want {}
            foreach bits [vectors [llength $ins]] {
                set cut [lreplace $bits [lsearch $ins $g] [lsearch $ins $g] 0]
                # !f is the pull-down's conduction; with the bridge gone it conducts as !f(g=0).
                if {![value $e $bits $ins] && [value $e $cut $ins]} { lappend want [list $bits 0] }
            }
            foreach corner $corners {
                set test [list apply {{corner e level} { expr {$level >= [threshold $corner low]} }} $corner]
                check_vectors $id.sim $corner $ins $y $sim $want $test
            }
        }
        ci:inner_node_cut {
            # The cut plane's inner nets in the schematic: not pins, reached only by the drains
            # and sources of that plane's transistors. One is named, with the gates of the
            # transistors it joins, and the layout has pieces of it, placed inside the cell.
            set plane [expr {[regexp {erase_um\s+ndiff} $edits] ? "nfet" : [regexp {erase_um\s+pdiff} $edits] ? "pfet" : ""}]
            if {$plane eq ""} { fail $id "no ndiff or pdiff erased in its edits"; continue }
            source labs/$cell/lab.tcl
            set pins [concat $lab(inputs) $lab(outputs) VPWR VGND VPB VNB]
            set devs [schematic $cell]
            set inner {}
            foreach d $devs {
                foreach t {2 4} {
                    set net [lindex $d $t]
                    if {$net in $pins} continue
                    set touch [lmap x $devs { expr {$net in [lrange $x 2 5] ? $x : [continue]} }]
                    set only [expr {[llength [lmap x $touch { expr {[string match *$plane* [lindex $x 1]] && $net ni [list [lindex $x 3] [lindex $x 5]] ? [continue] : $x} }]] == 0}]
                    if {$only} { dict set inner $net [lsort [lmap x $touch { lindex $x 3 }]] }
                }
            }
            set named 0
            dict for {net gates} $inner {
                set t [lsearch -inline -glob $lvs "schematic net $net (*) has no match in the layout"]
                if {$t ne "" && [llength [lmap g $gates { expr {[string match "*$plane gated by $g*" $t] ? $g : [continue]} }]] == [llength $gates]} { set named 1 }
            }
            check $id.lvs.inner_net {$named} "no lvs fault names the schematic's [dict keys $inner] with the gates of its ${plane}s: $lvs"
            set w [expr {$lab(sites) * $::rule(site_width)}]; set h $::rule(cell_height)
            set pieces 0
            foreach t $lvs {
                if {[regexp {^layout net (\S+) at \((-?[0-9.]+), (-?[0-9.]+)\) \((.*)\) has no match in the schematic$} $t - - x yy reach] &&
                    $x >= 0 && $x <= $w && $yy >= 0 && $yy <= $h && [string match "*$plane gated by*" $reach]} { incr pieces }
            }
            # The report names the first rule(report_first) unmatched nets, the schematic's first: in
            # a three-high stack the cut leaves two schematic nets unmatched, so the second layout
            # piece may only be counted in 'and N more unmatched nets' (layout nets come after the
            # schematic's there).
            set more 0
            foreach t $lvs { regexp {^and (\d+) more unmatched nets?$} $t - more }
            check $id.lvs.layout_pieces {$pieces >= 2 || ($pieces >= 1 && $pieces + $more >= 2)} \
                "wanted two layout nets of the cut $plane plane, placed in the cell, with no match (named, or counted after a named one): $lvs"
        }
    }
    if {$kind in $twice} {
        set again [readfile build/faults/$cell/$name/b/grade/report.txt]
        set strip {apply {{r} { regsub -line -all {^layout .*$} $r {} }}}
        check $id.reproducible {$again ne "" && [{*}$strip $report] eq [{*}$strip $again]} \
            "build/faults/$cell/$name/a and b: the reports differ beyond the layout line"
    }
}

# A property error: the first nfet of the reference nand2_1's extracted netlist made 20 % narrower.
set g build/nand2_1/grade
set net [readfile $g/nand2_1.lvs.spice]
if {$net eq ""} {
    fail faults.lvs.property "no $g/nand2_1.lvs.spice: build nand2_1 first"
} elseif {![regexp -line {^(X\S+) (\S+) (\S+) (\S+) (\S+) (\S*nfet\S*) .*\mw=([0-9.]+)} $net line - - gate - - - w]} {
    fail faults.lvs.property "no nfet card in $g/nand2_1.lvs.spice"
} else {
    set narrow [format %g [expr {$w * 0.8}]]
    set d build/faults/property
    file mkdir $d
    set f [open $d/nand2_1.lvs.spice w]
    puts -nonewline $f [string map [list $line [regsub {\mw=[0-9.]+} $line "w=$narrow"]] $net]
    close $f
    lassign [run tclsh tcl/lvs.tcl $d/nand2_1.lvs.spice build/nand2_1/sch/nand2_1.spice nand2_1 $d/lvs] rc out
    set sdev [lsearch -inline -index 3 [lmap x [schematic nand2_1] { expr {[string match *nfet* [lindex $x 1]] ? $x : [continue]} }] $gate]
    set ok [regexp -line "^fault lvs layout nfet_01v8 gated by $gate between \[^,\]* has W (\\S+) where the schematic's (\\S+) has W (\\S+)\$" $out - lw sname sw]
    check faults.lvs.property {$rc == 1 && $ok && $lw == $narrow && $sname eq [lindex $sdev 0] && abs($sw - $w) < 1e-9} \
        "rc $rc, wanted W $narrow against [lindex $sdev 0]'s $w: $out"
}
