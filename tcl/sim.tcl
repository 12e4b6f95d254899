# sim.tcl: one ngspice deck per corner: exhaustive truth table plus delay and slew of every arc.
#   tclsh tcl/sim.tcl --lab labs/nand2_1 --netlist F --subckt NAME --corner C --out DIR
# Writes DIR/<corner>.cir (run in DIR/<corner>/) and DIR/<corner>.report.
# Exit 0: every vector matches the Verilog model (iverilog) and every arc switches (each edge
# ends past its logic level, each slew is positive);
# 1: a mismatch; 2: bad input (one line naming the file and the fix).
#
# Truth table: DC operating point per input vector (alter, then op), on its own DUT instance;
# high > rule(logic_high) vdd, low < rule(logic_low) vdd. A cut node floats to a middle voltage in DC, which a transient
# could hide by holding charge.
# Arcs: one DUT per arc and sensitising side-input vector (every one, not the first), all in one
# transient; each arc's worst (slowest) vector per output edge is what a Liberty table must hold.
# Slew and load are the documented Liberty point (lib::point on the kit grid of the corner), so
# these delays compare directly with a Liberty entry. The re-simulation check of a Liberty is
# tcl/libcheck.tcl, which shares no bench code with this file or char.tcl.

source [file join [file dirname [file normalize [info script]]] spice.tcl]

sp::opts $argv {lab netlist subckt corner out} o

set labd [sp::lab $o(lab)]
set c [sp::corner $o(corner)]
set vdd [dict get $c vdd]
set run [file normalize [file join $o(out) $o(corner)]]
set pins [sp::prepare $run $o(netlist) $o(subckt) $labd]
set truth [sp::truth $o(lab) [file join $run verilog]]
set arcs [sp::arcs $labd $truth]
set ins [dict get $labd inputs]; set outs [dict get $labd outputs]

# The point: from the kit's grid for this corner, as char.tcl's tables.
set grid [sp::kit_lib $o(corner)]
if {![file readable $grid]} { sp::die "$grid: cannot read: install the kit (its Liberty gives the index grid)" }
set gcell [lib::kit_cell $grid [dict get $labd kit_cell]]
lassign [lib::grid $gcell] idx1 idx2
lassign [lib::point $idx1 $idx2] pi pj
set slew [lindex $idx1 $pi]; set load [lindex $idx2 $pj]

# Times in seconds. A window per output edge, long enough for a weak stack on this load to settle,
# with 2 ns to spare for the slow tail of a three-high stack (bridge5_1's pull-up).
set ramp [expr {[sp::ramp $slew] * 1e-9}]
set cl [expr {$load * 1e-12}]
set td 0.1e-9
set w [expr {1.5 * $ramp + 1e5 * $cl + 2e-9}]
set tstop [expr {$td + 2 * $ramp + 2 * $w}]

set d [sp::header "dulab sim [dict get $labd cell] $o(corner)" $o(corner) $run]
append d "* truth table DUT\n"
foreach i $ins { append d "vtt_$i tt_$i 0 0\n" }
set m {}
foreach i $ins { dict set m $i tt_$i }
foreach y $outs { dict set m $y tt_$y }
append d [sp::inst tt $pins $o(subckt) $m]
# duts: {arc vector sense} for DUT a$k
set duts {}
set k 0
foreach a $arcs {
    foreach sv [dict get $a sides] {
        lassign $sv v sense
        append d "* arc [dict get $a in] -> [dict get $a out], side inputs $v\n"
        append d "va$k in$k 0 pulse(0 $vdd $td $ramp $ramp [expr {$w}] 1)\n"
        set m [sp::vecmap $labd $v [dict get $a in] in$k]
        dict set m [dict get $a out] y$k
        append d [sp::inst a$k $pins $o(subckt) $m]
        append d "cl$k y$k 0 $cl\n"
        lappend duts [list $a $v $sense]
        incr k
    }
}
append d ".control\n"
foreach row $truth {
    lassign $row v
    foreach i $ins b [split $v ""] { append d "alter vtt_$i = [expr {$b * $vdd}]\n" }
    append d "op\n"
    foreach y $outs { append d "echo \"R tt_${v}_$y \$&v(tt_$y)\"\n" }
}
append d "tran [sp::maxstep] $tstop\n"
set k 0
foreach dut $duts {
    set first [expr {[lindex $dut 2] eq "positive_unate" ? "rise" : "fall"}]
    append d [sp::meas_arc a$k in$k y$k $vdd $first]
    # Where the output sits at the end of each edge's window: an output that never reaches the far
    # rail has no delay worth the name, whatever crossings the measures found.
    append d "meas tran a${k}_end1 find v(y$k) at=[expr {$td + $ramp + $w}]\n"
    append d "meas tran a${k}_end2 find v(y$k) at=[expr {$tstop - 0.01 * $w}]\n"
    append d "echo \"R a${k}_end1 \$&a${k}_end1\"\necho \"R a${k}_end2 \$&a${k}_end2\"\n"
    incr k
}
append d ".endc\n.end\n"
foreach f [list [file join $o(out) $o(corner).cir] [file join $run deck.cir]] {
    set fh [open $f w]; puts -nonewline $fh $d; close $fh
}

set t0 [clock milliseconds]
set res [sp::results [dict get [sp::run_all [list $run] 1] $run]]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

set fail 0
# Faults a student can act on, in words, printed after the report (not in it): each failing vector
# and each input edge of a failing arc, first rule(report_first) of each kind.
set hi [expr {$::rule(logic_high)*$vdd}]; set lo [expr {$::rule(logic_low)*$vdd}]
proc volts {x} { string map {-0.000 0.000} [format "%.3f V" $x] }
proc level {e} { expr {$e ? "above [volts $::hi]" : "below [volts $::lo]"} }
set vfaults {}; set afaults {}
set rep "sim [dict get $labd cell] corner $o(corner) netlist [file normalize $o(netlist)] subckt $o(subckt)\n"
append rep "truth table (DC op; high > [format %.3f [expr {$::rule(logic_high)*$vdd}]] V, low < [format %.3f [expr {$::rule(logic_low)*$vdd}]] V), inputs [join $ins { }] -> [join $outs { }]\n"
foreach row $truth {
    lassign $row v want
    set line "vector [join [split $v {}] { }] ->"
    set ok 1
    set seen {}
    foreach y $outs e [split $want ""] {
        set got [expr {[dict exists $res tt_${v}_$y] ? [dict get $res tt_${v}_$y] : ""}]
        if {![string is double -strict $got]} { set ok 0; append line " $y=$e got none"; lappend seen "$y should be $e, ngspice gave no level"; continue }
        set pass [expr {$e ? $got > $::rule(logic_high)*$vdd : $got < $::rule(logic_low)*$vdd}]
        if {!$pass} { set ok 0; lappend seen "$y should be $e ([level $e]), is [volts $got]" }
        append line " $y=$e got [format %.3f $got] V"
    }
    if {!$ok} { lappend vfaults "$o(corner): inputs [join [lmap i $ins b [split $v {}] { format %s=%s $i $b }]]: [join $seen {; }]" }
    append rep "$line [expr {$ok ? {pass} : {FAIL}}]\n"
    if {!$ok} { incr fail }
}
append rep "arcs at input slew $slew ns, load $load pF (index $pi, $pj); delays 50 %, slews 20-80 %, ns; every sensitising vector, then each arc's worst\n"
set k 0
foreach a $arcs {
    set in [dict get $a in]; set out [dict get $a out]
    set worst {}
    foreach sv [dict get $a sides] {
        lassign $sv v sense
        set line "arc $in -> $out $sense vector [sp::sidename $labd $v $in]:"
        set ok 1
        foreach w {cell_rise cell_fall rise_transition fall_transition} {
            set x [dict get $res a${k}_$w]
            if {![string is double -strict $x]} { set ok 0; append line " $w none"; continue }
            append line " $w [format %.4f [expr {$x*1e9}]]"
            # A slew is a time between two crossings of one edge: never zero or negative.
            if {[string match *transition $w] && $x <= 0} { set ok 0; append line " (not an edge)" }
            if {$w in {cell_rise cell_fall} && (![dict exists $worst $w] || $x > [lindex [dict get $worst $w] 0])} {
                dict set worst $w [list $x $v]
            }
        }
        # Each edge ends at its far rail, within the truth table's logic levels.
        set first [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        foreach e {end1 end2} edge [list $first [expr {$first eq "rise" ? "fall" : "rise"}]] {
            set x [expr {[dict exists $res a${k}_$e] ? [dict get $res a${k}_$e] : ""}]
            set good [expr {[string is double -strict $x] &&
                            ($edge eq "rise" ? $x > $::rule(logic_high)*$vdd : $x < $::rule(logic_low)*$vdd)}]
            if {!$good} { set ok 0; append line " $edge ends at [expr {[string is double -strict $x] ? [format %.3f $x] : "none"}] V" }
        }
        append rep "$line [expr {$ok ? {pass} : {FAIL}}]\n"
        if {!$ok} { incr fail }
        # The same measures per input edge: the input rises in the first window, falls in the second.
        set other [expr {$first eq "rise" ? "fall" : "rise"}]
        set sides [string map {", " " "} [sp::sidename $labd $v $in]]
        foreach inedge {rising falling} edge [list $first $other] e {end1 end2} {
            set dl [dict get $res a${k}_cell_$edge]; set t [dict get $res a${k}_${edge}_transition]
            set x [expr {[dict exists $res a${k}_$e] ? [dict get $res a${k}_$e] : ""}]
            set seen {}
            if {![string is double -strict $dl]} {
                lappend seen "no 50 % crossing"
            } elseif {![string is double -strict $t] || $t <= 0} {
                lappend seen "no 20-80 % edge"
            }
            set bad [expr {![string is double -strict $x] || ($edge eq "rise" ? $x <= $hi : $x >= $lo)}]
            if {![llength $seen] && !$bad} continue
            # The level at the end, good or bad: an output that never crossed shows where it stayed.
            lappend seen [expr {[string is double -strict $x] ? "ends at [volts $x]" : "no level at the end"}]
            lappend afaults "$o(corner): $in $inedge[expr {$sides eq "" ? "" : " with $sides"}]: $out should $edge [level [expr {$edge eq "rise"}]], [join $seen {, }]"
        }
        incr k
    }
    set line "arc $in -> $out worst:"
    set ok 1
    foreach w {cell_rise cell_fall} {
        if {![dict exists $worst $w]} { set ok 0; append line " $w none"; continue }
        lassign [dict get $worst $w] x v
        append line " $w [format %.4f [expr {$x*1e9}]] ([sp::sidename $labd $v $in])"
    }
    append rep "$line [expr {$ok ? {pass} : {FAIL}}]\n"
    if {!$ok} { incr fail }
}
append rep "result: [expr {$fail ? {FAIL} : {pass}}] ($fail failing lines); ngspice [format %.1f $secs] s\n"
set fh [open [file join $o(out) $o(corner).report] w]; puts -nonewline $fh $rep; close $fh
puts -nonewline $rep
# ngspice that gave no level at all (a netlist it could not run) is one fault, not one per vector.
if {$fail && ![dict size $res]} {
    set vfaults [list "$o(corner): ngspice gave no results (its log: [file tail $o(out)]/$o(corner)/ngspice.log)"]
    set afaults {}
}
foreach {kind list} [list "failing vector" $vfaults "failing arc edge" $afaults] {
    foreach f [lrange $list 0 [expr {$::rule(report_first) - 1}]] { puts "fault sim $f" }
    set more [expr {[llength $list] - $::rule(report_first)}]
    if {$more > 0} { puts "fault sim $o(corner): and $more more $kind[expr {$more > 1 ? "s" : ""}]" }
}
exit [expr {$fail ? 1 : 0}]
