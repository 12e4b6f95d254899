# char.tcl: the Liberty file for one corner, from our own ngspice runs.
#   tclsh tcl/char.tcl --lab labs/nand2_1 --netlist F --subckt NAME --corner C
#                      (--area UM2 | --lef FILE) --out FILE.lib --work DIR [-j N] [--pick worst]
#                      [--points grid|doc]
# Decks: per arc and sensitising side-input vector a table deck of one DUT stepped adaptively over
# the table (one ngspice foreach/alter loop, so the models load once per deck); per arc a quiet
# deck (the input's own power, fixed steps) and, where power entries are fragile, decks at fixed
# steps (see "Pass 2" and "Pass 3" below); one static deck (leakage per input vector, two DC points
# each). They run in parallel, -j at a time (default: nproc), each in its own folder under --work
# with one ngspice thread.
#
# Conventions, chosen to read like the kit's own files:
# - Index grid: the kit Liberty's index_1/index_2 for lab(kit_cell) at this corner.
# - Slew 20-80 %, delay 50 %; the input is a linear ramp whose 0-100 % time is slew/0.6.
# - Each arc's side inputs: every vector that sensitises it (sp::arcs) is simulated at every table
#   point; each delay and transition table holds at each point the slowest vector there, each table
#   on its own (rule(arc_vector)). --pick fastest takes the fastest instead: only for the test that
#   such a Liberty is caught.
# - Pin capacitance: charge drawn through the pin over each edge / vdd, on the sensitised arc at the
#   documented point (lib::point), under the vector slowest there for the output edge that input edge
#   makes; capacitance is the mean of rise and fall. Output internal power takes the same vector.
# - Output internal energy: supply energy (VPWR and VPB from one source) over the edge minus
#   C*vdd^2/2, the convention the kit's tables follow (rise and fall power tend to +/- C*vdd^2/2 at
#   large load). Input pin energy: supply energy with the other inputs at a vector where the output
#   does not move (the quiet deck, at the smallest load's windows: the Liberty's input power
#   tables have the slew as their only index).
# - Leakage, per input vector, in nW: the power the supply and well pins deliver in DC, sum of V*I
#   over VPWR, VPB, VGND, VNB (and the inputs held at vdd), each pin with a source of its own; an
#   off pfet's drain leaks into the n-well (VPB), far more than into VPWR (nand2_1 A&B, tt: VPB
#   3.0 pA, VPWR 0.009 pA). cell_leakage_power is the mean over vectors.
#   Resolution: a current read at a pin held at vdd passes a small extracted or BSIM body resistor
#   (0.54 ohm rail, 50 ohm rbpb) whose drop is the difference of two node voltages near vdd, rounded
#   to 2.2e-16 V: 4e-16 A, more than a whole ss state (2e-18 to 1e-16 A). So each vector is solved
#   twice, with node 0 at VGND (ground frame) and at VPWR (supply frame: every source shifted by
#   -vdd; the circuit sees only differences), and read where the pins sit at 0 V: the ground frame
#   gives vdd x the current returned through VGND, VNB and the low inputs, the supply frame vdd x
#   the current delivered by VPWR, VPB and the high inputs (equal by KCL, the models having no gate
#   current). A vector takes the frame at the rail of its off network (output high: the pull-down
#   is off and its stack nodes sit near VGND, ground frame; output low: supply frame), or the other
#   frame when that solution draws input current (> leak_input_limit: ngspice's pseudo-transient
#   fall-back, no DC point). gmin 1e-18 S: 1e-15 adds 1.6e-15 A per reverse-biased junction, more
#   than an ss state's own leakage (states collapsed to counts of junctions); 1e-21 gave points
#   off by 1e5 at ss (bridge5_1) and moved no tt figure by 0.1 %. Both frames of every vector are
#   kept in <work>/<corner>/static/leakage.txt. Over the five labs and their kit twins they agree
#   to 0.13 % at tt; at ss to 0.3 % above 1e-6 nW, within 2.6x from 1e-7 to 1e-6 nW and 5.1x
#   below (the method's floor, three decades under the states that set cell_leakage_power).
# - max_transition of every pin and default_max_transition: rule(max_transition). An output's
#   max_capacitance is the load at which the slowest output transition of any arc and edge, over
#   every input slew of the table up to rule(max_transition), reaches rule(max_transition) (linear
#   between the table's load points), or the last load when none does.
# - Header as the kit's: switching_power_split_model true (output internal power excludes C*V^2/2,
#   above); defaults 0 for leakage and pin caps, as every cell and pin states its own; fanout load 1;
#   in_place_swap_mode match_footprint, with cell_footprint the function (the name less its drive:
#   dulab__nand2), so a resizer may swap a later nand2_2 in.
# - Steps: the fixed step is 1/rule(char_steps) of a point's run at its usual windows, but no less
#   than rule(char_min_step). The table decks step adaptively (ngspice's truncation-error control
#   under rule(char_lte), steps up to rule(char_stretch) fixed steps): a DUT's edges get fine steps
#   and its settled tail coarse ones, at about a third of the fixed steps' cost, delays and slews
#   within a third of rule(lib_tolerance) of them (rules.tcl). Energies are not as robust where an
#   entry is small: the vectors they come from run again at the fixed step there, or the whole
#   deck does (Pass 1 to 3 below). Every limit is a count (steps per run, doublings), never a time.
# - Windows: each edge gets 1.5 ramps + 100 kohm x load + 1.5 ns (the slow tail of a three-high
#   stack at ss needs it, and the second edge starts from what the first left: bridge5_1's rise
#   delays moved 6 % when the 1.5 ns became 0.3 ns, its pull-up's inner nodes still drifting); a point
#   whose output has not settled within 5 % of the far rail is run again with windows twice as
#   long, at most rule(char_window_doublings) times (a count), and the run fails if it still has not.

source [file join [file dirname [file normalize [info script]]] spice.tcl]

set o(j) [exec nproc]
set o(area) ""
set o(lef) ""
set o(pick) $::rule(arc_vector)
set o(points) grid
sp::opts $argv {lab netlist subckt corner area lef out work j pick points} o
if {$o(pick) ni {worst fastest}} { sp::die "--pick $o(pick): give worst (the Liberty's rule) or fastest" }
if {($o(area) eq "") == ($o(lef) eq "")} { sp::die "char.tcl: give exactly one of --area UM2 or --lef FILE" }

# Leakage deck (see the header): ngspice options, and the input current that marks a point as no
# DC solution.
set leak_options "gmin=1e-18"
set leak_input_limit 1e-15
set labd [sp::lab $o(lab)]
set cell [dict get $labd cell]
set c [sp::corner $o(corner)]
set vdd [dict get $c vdd]
set ins [dict get $labd inputs]; set outs [dict get $labd outputs]

if {$o(lef) ne ""} {
    if {![file readable $o(lef)]} { sp::die "$o(lef): cannot read: give the cell's LEF or --area" }
    set f [open $o(lef)]; set t [read $f]; close $f
    foreach name [list $cell $o(subckt)] {
        if {[regexp -indices -line "^MACRO\\s+$name\\s*$" $t at] && [regexp -start [lindex $at 0] {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> lw lh]} break
    }
    if {![info exists lw]} { sp::die "$o(lef): no MACRO $cell with SIZE: give the cell's LEF or --area" }
    set area [expr {$lw * $lh}]
} elseif {![string is double -strict $o(area)] || $o(area) <= 0} {
    sp::die "--area $o(area): give the cell area in um^2 (width x height of the abutment box)"
} else { set area $o(area) }

set kitlib [sp::kit_lib $o(corner)]
if {![file readable $kitlib]} { sp::die "$kitlib: cannot read: the kit Liberty gives the index grid" }
lassign [lib::grid [lib::kit_cell $kitlib [dict get $labd kit_cell]]] idx1 idx2
lassign [lib::point $idx1 $idx2] pi pj
# --points doc: only the documented point, as 1x1 tables. For the kit twin's own layout, which the
# datasheet reads at that point alone; a library's own Liberty is always the whole grid.
if {$o(points) eq "doc"} {
    set idx1 [list [lindex $idx1 $pi]]; set idx2 [list [lindex $idx2 $pj]]
    set pi 0; set pj 0
} elseif {$o(points) ne "grid"} { sp::die "--points $o(points): give grid (the default) or doc" }

file mkdir $o(work)
set work [file normalize $o(work)]
set truth [sp::truth $o(lab) [file join $work $o(corner) verilog]]
set arcs [sp::arcs $labd $truth]
if {![llength $arcs]} { sp::die "[file join $o(lab) lab.tcl]: no input moves an output: check lab(function)" }

proc fmtlist {l} { join [lmap x $l {format %.10f $x}] ", " }

# Window per edge: the ramp and a weak stack charging the load (100 kohm) with margin; ngspice
# control-language lines that set r (ramp), c (load) and the window times from them. The fixed
# step st is 1/rule(char_steps) of the run (never below rule(char_min_step)); an adaptive deck lets
# ngspice's truncation-error control step up to rule(char_stretch) x st (sm).
proc windows {scale stretch} {
    set d "  let w = $scale*(1.5*r + 1e5*c + 1.5e-9)\n  let tm = 0.1e-9 + r + w\n  let ts = tm + r + w\n  let te = ts - 0.01*w\n"
    set floor [sp::maxstep $::rule(char_min_step)]
    append d "  let st = ts/$::rule(char_steps)\n  if st < $floor\n   let st = $floor\n  end\n"
    append d "  let sm = $stretch*st\n"
    foreach v {r c w tm ts te st sm} { append d "  set ${v}v = \"\$&$v\"\n" }
    return $d
}
# meas lines of one DUT's delays (input node IN, output node OUT) for both edges, named
# <tag>cell_rise and <tag>cell_fall.
proc meas {tag in out first} {
    global vdd
    set h [format %.6g [expr {$vdd * $::rule(delay_threshold)}]]
    set second [expr {$first eq "fall" ? "rise" : "fall"}]
    set d ""
    foreach {inedge edge} [list rise $first fall $second] {
        append d "  meas tran ${tag}cell_$edge trig v($in) val=$h $inedge=1 targ v($out) val=$h $edge=1\n"
    }
    return $d
}
set first_of {positive_unate rise negative_unate fall}

# ---- table decks --------------------------------------------------------------------------------
# Every DUT of a deck hangs on one input ramp (through a 0 V source of its own that reads its pin
# charge), with its own load and its own supply source (VPWR and VPB), so the models load once per
# deck and every vector sees the same stimulus. A deck runs a list of table points {i j scale
# ?vectors?} (0-based), each in its own transient of one ngspice foreach/alter loop (a transient
# depends on nothing the ones before it did), whose windows are scale times the usual. It holds
# the DUTs of the vectors its points name (every vector of the arc when none are named), and the
# quiet DUT (an input edge that moves no output, for the input pin's own power, on a ramp of its
# own) when one names vector q. Values echo as "R <vector> <name> <i> <j> <value>", the quiet
# DUT's as "R q eq_rise|eq_fall ...".
# MODE fixed: every step at most the fixed step, the deck as the tables were first made with (the
# same cards in the same order); adaptive: ngspice's truncation-error control with rule(char_lte)
# picks the steps, up to rule(char_stretch) fixed steps (see windows).
proc tabledeck {dir a points mode} {
    global o labd cell vdd first_of
    set pins [sp::prepare $dir $o(netlist) $o(subckt) $labd]
    set in [dict get $a in]; set out [dict get $a out]
    set all [lmap s [dict get $a sides] {lindex $s 0}]
    set vecs {}
    # (Vectors are bit strings: no expr may see one, it reads 0101 as a number.)
    foreach p $points {
        set pv $all
        if {[llength $p] > 3} { set pv [lindex $p 3] }
        foreach v $pv { if {$v ni $vecs} { lappend vecs $v } }
    }
    set sides {}
    foreach s [dict get $a sides] { if {[lindex $s 0] in $vecs} { lappend sides $s } }
    set quiet [expr {"q" in $vecs}]
    set d [sp::header "dulab char $cell $o(corner) arc $in -> $out ($mode steps), side inputs [join $vecs {, }]" $o(corner) $dir]
    set stretch 1
    if {$mode eq "adaptive"} {
        append d ".option [join [lmap {k v} $::rule(char_lte) {format %s=%s $k $v}]]\n"
        set stretch $::rule(char_stretch)
    }
    append d "va in 0 pulse(0 $vdd 0.1n 10p 10p 1n 1)\n"
    set n 0
    foreach sv $sides {
        set m [sp::vecmap $labd [lindex $sv 0] $in in$n]
        dict set m $out y$n
        # The well is supplied with the rail: the drain junctions' charge goes through VPB.
        dict set m VPWR vs$n
        dict set m VPB vs$n
        append d "vi$n in$n in 0\nvs$n vs$n 0 $vdd\n" [sp::inst s$n $pins $o(subckt) $m] "cl$n y$n 0 1f\n"
        incr n
    }
    if {$quiet} {
        append d "vq vq 0 $vdd\nvb inq 0 pulse(0 $vdd 0.1n 10p 10p 1n 1)\n"
        set m [sp::vecmap $labd [dict get $a quiet] $in inq]
        dict set m VPWR vq
        dict set m VPB vq
        append d [sp::inst q $pins $o(subckt) $m]
    }
    append d ".control\nset numdgt=8\n"
    append d "set ramps = ( [lmap x $::idx1 {expr {[sp::ramp $x] * 1e-9}}] )\n"
    append d "set loads = ( [lmap x $::idx2 {expr {$x * 1e-12}}] )\n"
    foreach {name col} {pis 0 pjs 1 pks 2} {
        append d "set $name = ( [lmap p $points {expr {$col < 2 ? [lindex $p $col] + 1 : [lindex $p $col]}}] )\n"
    }
    append d "foreach n [join [lmap x [lsearch -all $points *] {expr {$x+1}}]]\n"
    append d "  set i = \$pis\[\$n\]\n  set j = \$pjs\[\$n\]\n  set k = \$pks\[\$n\]\n"
    append d "  let r = \$ramps\[\$i\]\n  let c = \$loads\[\$j\]\n"
    append d [windows \$k $stretch]
    append d "  alter @va\[pulse\] = \[ 0 $vdd 0.1n \$rv \$rv \$wv 1 \]\n"
    if {$quiet} { append d "  alter @vb\[pulse\] = \[ 0 $vdd 0.1n \$rv \$rv \$wv 1 \]\n" }
    for {set x 0} {$x < $n} {incr x} { append d "  alter cl$x = \$cv\n" }
    append d [expr {$mode eq "adaptive" ? "  tran \$stv \$tsv 0 \$smv\n" : "  tran \$stv \$tsv\n"}]
    set lo [format %.6g [expr {$vdd * $::rule(slew_lower)}]]; set hi [format %.6g [expr {$vdd * $::rule(slew_upper)}]]
    set echoes ""
    set x 0
    foreach sv $sides {
        set v [lindex $sv 0]
        set first [dict get $first_of [lindex $sv 1]]
        set second [expr {$first eq "fall" ? "rise" : "fall"}]
        set t d${x}_
        append d [meas $t in y$x $first]
        foreach {inedge edge win} [list rise $first "from=0 to=\$tmv" fall $second "from=\$tmv to=\$tsv"] {
            if {$edge eq "rise"} {
                append d "  meas tran ${t}rise_transition trig v(y$x) val=$lo rise=1 targ v(y$x) val=$hi rise=1\n"
            } else {
                append d "  meas tran ${t}fall_transition trig v(y$x) val=$hi fall=1 targ v(y$x) val=$lo fall=1\n"
            }
            append d "  meas tran ${t}e_$edge integ i(vs$x) $win\n  meas tran ${t}qin_$inedge integ i(vi$x) $win\n"
            # The output must have settled on the far rail by the end of each window.
            append d "  meas tran ${t}end_$edge find v(y$x) at=[expr {$win eq "from=0 to=\$tmv" ? "\$tmv" : "\$tev"}]\n"
            foreach nm [list cell_$edge ${edge}_transition e_$edge qin_$inedge end_$edge] {
                append echoes "  echo \"R $v $nm\" \$i \$j \$&$t$nm\n"
            }
        }
        incr x
    }
    if {$quiet} {
        foreach {inedge win} [list rise "from=0 to=\$tmv" fall "from=\$tmv to=\$tsv"] {
            append d "  meas tran q_eq_$inedge integ i(vq) $win\n"
            append echoes "  echo \"R q eq_$inedge\" \$i \$j \$&q_eq_$inedge\n"
        }
    }
    append d $echoes "  destroy all\nend\n.endc\n.end\n"
    set fh [open [file join $dir deck.cir] w]; puts -nonewline $fh $d; close $fh
}
set allpoints {}
for {set i 0} {$i < [llength $idx1]} {incr i} {
    for {set j 0} {$j < [llength $idx2]} {incr j} { lappend allpoints [list $i $j 1] }
}
lassign $::rule(char_fixed_lines) fi fj
# The decks that run POINTS of arc k in MODE, as {dir points} under folder BASE: an adaptive deck
# holds one vector, as ngspice's steps then follow that DUT's edges alone (bridge5_1's six vectors
# of an arc side by side took 1.6 times as long as one at a time); a fixed deck holds them all,
# unless SPLIT (each vector is then simulated only at the points that name it).
proc decks {k points mode base {split 0}} {
    global arcs
    if {$mode eq "fixed" && !$split} { return [list [list $base $points]] }
    set all [lmap s [dict get [lindex $arcs $k] sides] {lindex $s 0}]
    set r {}
    foreach v $all {
        set vp {}
        foreach p $points {
            set pv [lindex $p 3]
            if {![llength $pv]} { set pv $all }
            if {$v in $pv} { lappend vp [list {*}[lrange $p 0 2] [list $v]] }
        }
        if {[llength $vp]} { lappend r [list [file join $base v$v] $vp] }
    }
    return $r
}
# Pass 1: every vector over the table, adaptively, but for the points of the whole deck: the deck
# the tables were first made with, every vector and the quiet input at fixed steps, on the smallest
# load's column and the documented point. The quiet input's power (the Liberty's input power
# tables, indexed by slew alone, are read on the column) is a few hundredths of a fJ at some
# slews, and moved 1.6 % when the quiet input ran in a deck of its own; the Verilog model prints
# the documented point's delays to the femtosecond, and the pin capacitances and the vectors power
# is taken from are read there.
set docpoint [list $pi $pj 1]
set wholepoints {}
for {set i 0} {$i < [llength $idx1]} {incr i} { lappend wholepoints [list $i $fj 1] }
if {$docpoint ni $wholepoints} { lappend wholepoints $docpoint }
set tablepoints [lmap p $allpoints { expr {$p in $wholepoints ? [continue] : $p} }]
set jobs {}
set tjobs {}
set k 0
foreach a $arcs {
    set dir [file join $work $o(corner) arc$k]
    dict set deckof $k $dir
    set pv [lmap s [dict get $a sides] {lindex $s 0}]
    if {[dict get $a quiet] ne ""} { lappend pv q }
    set pts [lmap p $wholepoints {concat $p [list $pv]}]
    tabledeck [file join $dir whole] $a $pts fixed
    lappend jobs [file join $dir whole]
    lappend tjobs [list $k [file join $dir whole] $pts]
    dict set wholeof $k $pts
    foreach dp [decks $k $tablepoints adaptive $dir] {
        lassign $dp d pts
        tabledeck $d $a $pts adaptive
        lappend jobs $d
        lappend tjobs [list $k $d $pts]
    }
    incr k
}
set sdir [file join $work $o(corner) static]
set pins [sp::prepare $sdir $o(netlist) $o(subckt) $labd]
set d [sp::header "dulab char $cell $o(corner) leakage" $o(corner) $sdir]
append d ".option $::leak_options\n"
set m {}
foreach p [concat $::rule(power_pins) $ins] { append d "v_$p n_$p 0 0\n"; dict set m $p n_$p }
append d [sp::inst s $pins $o(subckt) $m] ".control\nset numdgt=8\n"
foreach row $truth {
    lassign $row v
    set lvl [dict create VPWR $vdd VPB $vdd VGND 0 VNB 0]
    foreach i $ins b [split $v ""] { dict set lvl $i [expr {$b * $vdd}] }
    foreach {frame ref} [list g 0 s $vdd] {
        dict for {p x} $lvl { append d "alter v_$p = [expr {$x - $ref}]\n" }
        # A failed op must leave no vectors behind for the echo to repeat. The figures go to a file
        # of their own: on the shared pipe ngspice's notes (stderr) can land inside a line.
        append d "op\necho \"R leak$frame $v\" [join [lmap p [dict keys $lvl] {format {$&i(v_%s)} $p}]] >> leak.out\ndestroy all\n"
    }
}
append d ".endc\n.end\n"
set fh [open [file join $sdir deck.cir] w]; puts -nonewline $fh $d; close $fh
file delete [file join $sdir leak.out]
lappend jobs $sdir

set t0 [clock milliseconds]
set outputs [sp::run_all $jobs $o(j)]
puts stderr "char $o(corner): [llength $jobs] decks, -j $o(j), [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s"

# ---- results -------------------------------------------------------------------------------------
# R vector name i j value -> res(arc,vector,name,i,j), the quiet DUT's (points naming vector q) as
# res(arc,q,name,i,j); any missing value stops the run with the deck named.
# A point where any DUT's output has not settled on the far rail by the end of a window (a weak
# stack's slow tail) is run again, every DUT of the deck, with windows twice as long, at most
# rule(char_window_doublings) times; only the unsettled vectors take the new figures. A measure
# that failed (an edge that never crossed its level in the window) leaves no value; the point is
# then unsettled, run again, and checked for every value at the end.
# A point is {i j scale ?vectors?}: vectors, when given, are those whose figures the run replaces.
# scaleof(arc,vector,i,j): the window scale of the run whose figures res holds.
proc collect {k out points} {
    global res arcs scaleof
    set vs [lmap s [dict get [lindex $arcs $k] sides] {lindex $s 0}]
    set take {}
    foreach p $points {
        lassign $p i j scale pv
        if {![llength $pv]} { set pv $vs }
        dict set take $i,$j $pv
        foreach v $pv { array unset res "$k,$v,*,$i,$j"; set scaleof($k,$v,$i,$j) $scale }
    }
    foreach line [split $out \n] {
        if {![regexp {^R (\S+) (\S+) (\d+) (\d+)\s*(\S*)} $line -> dut nm i j x]} continue
        if {![string is double -strict $x]} continue
        set i [expr {$i-1}]; set j [expr {$j-1}]
        if {![dict exists $take $i,$j]} continue
        if {$dut in [dict get $take $i,$j]} { set res($k,$dut,$nm,$i,$j) $x }
    }
}
# The points of arc k where some vector the point names has not settled, each as
# {i j scale vectors-unsettled}.
proc unsettled {k points} {
    global res first_of vdd arcs
    set bad {}
    set vs [lmap s [dict get [lindex $arcs $k] sides] {lindex $s 0}]
    foreach p $points {
        lassign $p i j scale pv
        if {![llength $pv]} { set pv $vs }
        set bv {}
        foreach sv [dict get [lindex $arcs $k] sides] {
            lassign $sv v sense
            if {$v ni $pv} continue
            set first [dict get $first_of $sense]
            set second [expr {$first eq "fall" ? "rise" : "fall"}]
            set e1 [expr {$first eq "rise" ? $vdd : 0}]
            set e2 [expr {$vdd - $e1}]
            set ok 1
            foreach nm {cell_rise cell_fall rise_transition fall_transition end_rise end_fall} {
                if {![info exists res($k,$v,$nm,$i,$j)]} { set ok 0 }
            }
            if {!$ok || abs($res($k,$v,end_$first,$i,$j) - $e1) > 0.05*$vdd || abs($res($k,$v,end_$second,$i,$j) - $e2) > 0.05*$vdd} {
                lappend bv $v
            }
        }
        if {[llength $bv]} { lappend bad [list $i $j $scale $bv] }
    }
    return $bad
}
# Run the table decks of RETRY (dict arc -> points just run, from decks under deckof/TAG) again
# where unsettled, with windows doubled each time, in MODE (decks split per vector as SPLIT says,
# see decks); failures go to errors.
proc settle {retry tag mode {split 0}} {
    global deckof arcs o errors
    set pass 0
    while 1 {
        set again {}
        dict for {k pts} $retry {
            set bad [unsettled $k $pts]
            if {[llength $bad]} { dict set again $k [lmap p $bad { lreplace $p 2 2 [expr {2 * [lindex $p 2]}] }] }
        }
        if {![dict size $again]} break
        incr pass
        if {$pass > $::rule(char_window_doublings)} {
            dict for {k pts} $again {
                lappend errors "[file join [dict get $deckof $k] $tag]: output not settled at [llength $pts] points (first [lrange [lindex $pts 0] 0 1], vectors [lindex $pts 0 3]) with windows [lindex $pts 0 2] times the usual"
            }
            break
        }
        set retry $again
        set rjobs {}
        dict for {k pts} $again {
            foreach dp [decks $k $pts $mode [file join [dict get $deckof $k] $tag longer$pass] $split] {
                lassign $dp dir dpts
                tabledeck $dir [lindex $arcs $k] $dpts $mode
                lappend rjobs [list $k $dir $dpts]
            }
        }
        set routs [sp::run_all [lmap r $rjobs {lindex $r 1}] $o(j)]
        foreach r $rjobs {
            lassign $r k dir dpts
            collect $k [dict get $routs $dir] $dpts
        }
        puts stderr "char $o(corner): [llength $rjobs] decks again with windows [expr {1 << $pass}] times longer"
    }
}
set errors {}
set retry {}
foreach t $tjobs {
    lassign $t k dir pts
    collect $k [dict get $outputs $dir] $pts
}
dict for {k dir} $deckof { dict set retry $k $tablepoints }
settle $retry "" adaptive
settle $wholeof whole fixed
# The vector each arc's output edge takes its pin capacitance and internal power from: the slowest
# of that edge at the documented point (the fastest under --pick fastest), as the adaptive decks
# found it.
set chosen {}
if {![llength $errors]} {
    set k 0
    foreach a $arcs {
        foreach e {rise fall} {
            set best ""
            foreach sv [dict get $a sides] {
                set v [lindex $sv 0]
                set x $res($k,$v,cell_$e,$pi,$pj)
                if {$best eq "" || ($o(pick) eq "worst" ? $x > $bx : $x < $bx)} { set best $v; set bx $x }
            }
            dict set chosen $k $e $best
        }
        incr k
    }
}
# An output internal power entry, in J, as the Liberty prints it (see the header): arc k's edge E
# from vector V at point i j.
proc pout {k v e i j} {
    global res vdd idx2
    expr {-$vdd * $res($k,$v,e_$e,$i,$j) - 0.5 * [lindex $idx2 $j] * 1e-12 * $vdd * $vdd}
}
# Run DECKS ({k dir points}) at fixed steps, take their figures, settle them under folder TAG.
proc fixedpass {decks tag {split 0}} {
    global o
    set fouts [sp::run_all [lmap d $decks {lindex $d 1}] $o(j)]
    set retry {}
    foreach d $decks {
        lassign $d k dir pts
        collect $k [dict get $fouts $dir] $pts
        dict lappend retry $k {*}$pts
    }
    settle $retry $tag fixed $split
}
# Pass 2: the chosen vectors again at fixed steps where their output power is fragile: on the
# fastest slew's row (rule(char_fixed_lines)), where a fall energy of a few fJ moved by up to 4 %
# of the power entry under adaptive steps (the smallest load's column, as fragile, is the whole
# deck's already); and wherever an entry is
# a small difference (its terms, the supply energy and C*vdd^2/2, over rule(char_fixed_ratio) times
# the entry: aoi21_1's fall power of 0.05 fJ at 1.3 fF moved 25 %). Their figures replace the
# adaptive ones at those points.
if {![llength $errors]} {
    set fdecks {}
    dict for {k dir} $deckof {
        set pts {}
        for {set i 0} {$i < [llength $idx1]} {incr i} {
            for {set j 0} {$j < [llength $idx2]} {incr j} {
                if {[list $i $j 1] in $wholepoints} continue
                set pv {}
                foreach e {rise fall} {
                    set v [dict get $chosen $k $e]
                    set p [pout $k $v $e $i $j]
                    set terms [expr {abs($p + 0.5 * [lindex $idx2 $j] * 1e-12 * $vdd * $vdd) + 0.5 * [lindex $idx2 $j] * 1e-12 * $vdd * $vdd}]
                    if {($i == $fi || $terms > $::rule(char_fixed_ratio) * abs($p)) && $v ni $pv} { lappend pv $v }
                }
                # Each vector at the window scale it settled at in pass 1 (a longer window for a
                # point it had not settled at, as the first tables took).
                foreach v $pv { lappend pts [list $i $j $scaleof($k,$v,$i,$j) [list $v]] }
            }
        }
        foreach dp [decks $k $pts fixed [file join $dir fixed] 1] {
            lassign $dp d dpts
            tabledeck $d [lindex $arcs $k] $dpts fixed
            lappend fdecks [list $k $d $dpts]
        }
    }
    fixedpass $fdecks fixed 1
}
# Pass 3: an output power entry under rule(char_power_floor) moves with any change of the deck
# around it (bridge5_1's E fall power at ss, 0.006 fJ, moved 2 % between a deck of its vector alone
# and one of every vector): such points run again in the whole deck.
if {![llength $errors]} {
    set fdecks {}
    dict for {k dir} $deckof {
        set a [lindex $arcs $k]
        set pv [lmap s [dict get $a sides] {lindex $s 0}]
        set quiet [expr {[dict get $a quiet] ne ""}]
        if {$quiet} { lappend pv q }
        set pts {}
        for {set i 0} {$i < [llength $idx1]} {incr i} {
            for {set j 0} {$j < [llength $idx2]} {incr j} {
                if {[list $i $j 1] in $wholepoints} continue
                set small 0
                foreach e {rise fall} {
                    if {abs([pout $k [dict get $chosen $k $e] $e $i $j]) < $::rule(char_power_floor)} { set small 1 }
                }
                if {$small} { lappend pts [list $i $j 1 $pv] }
            }
        }
        if {[llength $pts]} {
            tabledeck [file join $dir small] $a $pts fixed
            lappend fdecks [list $k [file join $dir small] $pts]
        }
    }
    fixedpass $fdecks small
}
# Leakage per vector: see the header. cur(frame,vector) = {pin current ...} as ngspice gives them
# (current into the source's + node, so a source that delivers current reads negative).
set leak {}
set out ""
if {[file readable [file join $sdir leak.out]]} { set fh [open [file join $sdir leak.out]]; set out [read $fh]; close $fh }
foreach line [split $out \n] {
    if {[regexp {^R leak(g|s) (\S+)\s*(.*)$} $line -> frame v rest] && [llength $rest] == [llength $ins] + 4
        && [lsearch -not -inline [lmap x $rest {string is double -strict $x}] 1] eq ""} {
        set cur($frame,$v) [join [lmap p [concat {VPWR VPB VGND VNB} $ins] x $rest {list $p $x}]]
    }
}
set lrep "# tcl/char.tcl leakage of $cell at $o(corner): per vector, nW from the ground frame (node 0 at VGND,\n"
append lrep "# vdd x current returned) and the supply frame (node 0 at VPWR, vdd x current delivered), the\n"
append lrep "# frame used, then each source's current in A in each frame (+ = into the source).\n"
foreach row $truth {
    lassign $row v y
    set hi [dict create VPWR 1 VPB 1 VGND 0 VNB 0]
    foreach i $ins b [split $v ""] { dict set hi $i $b }
    set pw {}
    foreach f {g s} {
        if {![info exists cur($f,$v)]} { set cur($f,$v) "op failed"; continue }
        set sum 0; set dc 1
        dict for {p b} $hi {
            set x [dict get $cur($f,$v) $p]
            if {$f eq "g" && !$b} { set sum [expr {$sum + $x}] }
            if {$f eq "s" && $b} { set sum [expr {$sum - $x}] }
            if {$p in $ins && abs($x) > $::leak_input_limit} { set dc 0 }
        }
        if {$dc} { dict set pw $f [expr {$sum * $vdd * 1e9}] }
    }
    # The frame at the rail of the off network; the other when that one has no DC point.
    set want [expr {[string match *1* $y] ? ([string match *0* $y] ? "" : "g") : "s"}]
    if {$want eq "" && [dict size $pw] == 2} { set want [expr {[dict get $pw g] > [dict get $pw s] ? "g" : "s"}] }
    if {![dict exists $pw $want]} { set want [expr {$want eq "g" ? "s" : "g"}] }
    if {![dict exists $pw $want]} { lappend errors "$sdir/leak.out: no DC point for vector $v in either frame"; continue }
    dict set leak $v [dict get $pw $want]
    set fmt [lmap f {g s} {expr {[dict exists $pw $f] ? [format %.6e [dict get $pw $f]] : "-"}}]
    append lrep "$v y=$y  g [lindex $fmt 0]  s [lindex $fmt 1]  used $want  g: $cur(g,$v)  s: $cur(s,$v)\n"
}
set fh [open [file join $sdir leakage.txt] w]; puts -nonewline $fh $lrep; close $fh
if {[llength $errors]} {
    foreach e [lrange $errors 0 9] { puts stderr "char: $e" }
    exit 1
}

# ---- Liberty -------------------------------------------------------------------------------------
proc table {name tmpl idx1 idx2 rows {ind "            "}} {
    set s "$ind$name (\"$tmpl\") \{\n$ind    index_1(\"[fmtlist $idx1]\");\n"
    if {$idx2 ne ""} { append s "$ind    index_2(\"[fmtlist $idx2]\");\n" }
    set vals [lmap r $rows {format {"%s"} [fmtlist $r]}]
    append s "$ind    values([join $vals ", \\\n$ind        "]);\n$ind\}\n"
}
# The vector an energy or charge of arc k comes from: an output edge's internal energy from the
# vector chosen for that edge (slowest at the documented point); the input's charge of an input
# edge from the vector chosen for the output edge that input edge makes. Timing tables take no one
# vector (see grid); the input's quiet energy is the quiet DUT's (res(arc,q,...)).
proc vec {k nm} {
    global chosen arcs first_of
    if {[regexp {_(rise|fall)$|^(rise|fall)_} $nm -> e1 e2]} { set e "$e1$e2" }
    if {[string match qin_* $nm]} {
        set first [dict get $first_of [dict get [lindex $arcs $k] sense]]
        if {$first eq "fall"} { set e [expr {$e eq "rise" ? "fall" : "rise"}] }
    }
    dict get $chosen $k $e
}
# A table of quantity NM of arc k. A delay or transition table holds at each point the largest over
# every sensitising vector of the arc (the smallest under --pick fastest), each table on its own: a
# sign-off library must not promise a delay or slew that some input state misses at any point.
proc grid {k nm scale {offset {}}} {
    global res idx1 idx2 arcs o
    if {[regexp {^(cell_(rise|fall)|(rise|fall)_transition)$} $nm]} {
        set vs [lmap s [dict get [lindex $arcs $k] sides] {lindex $s 0}]
    } else { set vs [list [vec $k $nm]] }
    set rows {}
    for {set i 0} {$i < [llength $idx1]} {incr i} {
        set r {}
        for {set j 0} {$j < [llength $idx2]} {incr j} {
            set x ""
            foreach v $vs {
                set y $res($k,$v,$nm,$i,$j)
                if {$x eq "" || ($o(pick) eq "worst" ? $y > $x : $y < $x)} { set x $y }
            }
            set x [expr {$x * $scale}]
            if {$offset ne ""} { set x [expr {$x - [lindex $offset $j]}] }
            lappend r $x
        }
        lappend rows $r
    }
    return $rows
}
# An output's max_capacitance: the load at which the slowest output transition of any arc and edge,
# over every input slew of the table up to rule(max_transition), reaches rule(max_transition) (linear
# between load points); the last load when none reaches it. Slews past the limit are left out: every
# input pin is itself limited to it (the ss grid's 5 ns row would set a limit no legal net needs).
proc maxcap {out} {
    global arcs idx1 idx2
    set lim $::rule(max_transition)
    set cap [lindex $idx2 end]
    set k 0
    foreach a $arcs {
        if {[dict get $a out] eq $out} {
            foreach nm {rise_transition fall_transition} {
                foreach row [grid $k $nm 1e9] slew $idx1 {
                    if {$slew > $lim * (1 + 1e-9)} continue
                    for {set j 0} {$j < [llength $idx2]} {incr j} {
                        if {[lindex $row $j] < $lim} continue
                        if {$j == 0} { set c [lindex $idx2 0] } else {
                            lassign [lrange $row $j-1 $j] t0 t1
                            lassign [lrange $idx2 $j-1 $j] c0 c1
                            set c [expr {$c0 + ($lim - $t0) / ($t1 - $t0) * ($c1 - $c0)}]
                        }
                        if {$c < $cap} { set cap $c }
                        break
                    }
                }
            }
        }
        incr k
    }
    return $cap
}
# The footprint resizers swap within: the cell's function, so its name without the drive suffix
# (nand2_1 and a later nand2_2 share dulab__nand2). A kit cell keeps the kit's own (sky130_fd_sc_hd__nand2).
proc footprint {cell} {
    regsub {_[0-9]+$} $cell "" base
    expr {[string match *__* $base] ? $base : "dulab__$base"}
}
proc when {v} {
    global ins
    join [lmap i $ins b [split $v ""] {expr {$b ? $i : "!$i"}}] &
}

set libname "dulab_${cell}__$o(corner)"
set L "/* $cell at $o(corner): written by tcl/char.tcl from ngspice runs on [file tail $o(netlist)] ($o(subckt)); do not edit. */\n"
append L "library (\"$libname\") \{\n"
append L "    define(switching_power_split_model,library,string);\n"
append L "    technology(\"cmos\");\n    delay_model : \"table_lookup\";\n"
append L "    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    leakage_power_unit : \"1nW\";\n"
append L "    current_unit : \"1mA\";\n    pulling_resistance_unit : \"1kohm\";\n"
append L "    capacitive_load_unit(1.0000000000, \"pf\");\n"
append L "    revision : 1.0000000000;\n"
append L "    /* Every cell and pin here states its own leakage and capacitance: the defaults below apply to none. */\n"
foreach a {default_cell_leakage_power default_fanout_load default_inout_pin_cap default_input_pin_cap} v {0 1 0 0} {
    append L "    $a : [format %.10f $v];\n"
}
append L "    default_leakage_power_density : 0.0000000000;\n"
append L "    default_output_pin_cap : 0.0000000000;\n"
append L "    default_max_transition : [format %.10f $::rule(max_transition)];\n"
append L "    /* Resizers may swap cells of one cell_footprint in place (the kit's mode). */\n"
append L "    in_place_swap_mode : \"match_footprint\";\n"
append L "    /* Output internal power excludes the load's C*V^2/2, which tools add as switching power. */\n"
append L "    switching_power_split_model : \"true\";\n"
append L "    default_operating_conditions : \"$o(corner)\";\n"
append L "    operating_conditions (\"$o(corner)\") \{\n        voltage : [format %.10f $vdd];\n"
append L "        process : 1.0000000000;\n        temperature : [format %.10f [dict get $c temp]];\n"
append L "        tree_type : \"balanced_tree\";\n    \}\n"
append L "    nom_process : 1.0000000000;\n    nom_temperature : [format %.10f [dict get $c temp]];\n"
append L "    nom_voltage : [format %.10f $vdd];\n"
foreach {p v} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] { append L "    voltage_map(\"$p\", [format %.10f $v]);\n" }
foreach e {rise fall} {
    set pct [expr {100*$::rule(delay_threshold)}]
    append L "    input_threshold_pct_$e : $pct;\n    output_threshold_pct_$e : $pct;\n"
    append L "    slew_lower_threshold_pct_$e : [expr {100*$::rule(slew_lower)}];\n"
    append L "    slew_upper_threshold_pct_$e : [expr {100*$::rule(slew_upper)}];\n"
}
append L "    slew_derate_from_library : 1.0000000000;\n"
set n1 [llength $idx1]; set n2 [llength $idx2]
set ph1 [join [lmap x [lsearch -all $idx1 *] {expr {$x+1}}] ", "]
set ph2 [join [lmap x [lsearch -all $idx2 *] {expr {$x+1}}] ", "]
append L "    lu_table_template (\"del_1_${n1}_$n2\") \{\n        variable_1 : \"input_net_transition\";\n"
append L "        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"$ph1\");\n        index_2(\"$ph2\");\n    \}\n"
append L "    power_lut_template (\"power_inputs_1\") \{\n        variable_1 : \"input_transition_time\";\n        index_1(\"$ph1\");\n    \}\n"
append L "    power_lut_template (\"power_outputs_1\") \{\n        variable_1 : \"input_transition_time\";\n"
append L "        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"$ph1\");\n        index_2(\"$ph2\");\n    \}\n"

append L "    cell (\"$cell\") \{\n"
set sum 0
foreach {v p} $leak {
    append L "        leakage_power () \{\n            value : [format %.6e $p];\n            when : \"[when $v]\";\n        \}\n"
    set sum [expr {$sum + $p}]
}
append L "        area : [format %.10f $area];\n"
append L "        cell_footprint : \"[footprint $cell]\";\n"
append L "        cell_leakage_power : [format %.6e [expr {$sum / [dict size $leak]}]];\n"
foreach {p type rel} {VGND primary_ground VNB VNB pwell "" VPB nwell "" VPWR primary_power VPB} {
    append L "        pg_pin (\"$p\") \{\n            pg_type : \"$type\";\n"
    if {$rel ne ""} { append L "            related_bias_pin : \"$rel\";\n" } else { append L "            physical_connection : \"device_layer\";\n" }
    append L "            voltage_name : \"$p\";\n        \}\n"
}
set cl2 [lmap x $idx2 {expr {0.5 * $x * $vdd * $vdd}}]
foreach in $ins {
    set k [lsearch -exact [lmap a $arcs {dict get $a in}] $in]
    append L "        pin (\"$in\") \{\n            direction : \"input\";\n"
    if {$k >= 0} {
        set cr [expr {-$res($k,[vec $k qin_rise],qin_rise,$pi,$pj) / $vdd * 1e12}]
        set cf [expr {$res($k,[vec $k qin_fall],qin_fall,$pi,$pj) / $vdd * 1e12}]
        append L "            capacitance : [format %.10f [expr {($cr + $cf)/2}]];\n"
        append L "            rise_capacitance : [format %.10f $cr];\n            fall_capacitance : [format %.10f $cf];\n"
        if {[dict get [lindex $arcs $k] quiet] ne ""} {
            append L "            internal_power () \{\n"
            foreach e {rise fall} {
                set col [lmap i [lsearch -all $idx1 *] {expr {$res($k,q,eq_$e,$i,0) * -$vdd * 1e12}}]
                append L [table ${e}_power power_inputs_1 $idx1 "" [list $col] "                "]
            }
            append L "            \}\n"
        }
    }
    append L "            max_transition : [format %.10f $::rule(max_transition)];\n"
    append L "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n        \}\n"
}
foreach out $outs {
    regexp {=\s*(.*)$} [dict get $labd function] -> expr
    set expr [string map {~ ! && & || |} [string trim $expr]]
    append L "        pin (\"$out\") \{\n            direction : \"output\";\n            function : \"$expr\";\n"
    append L "            max_capacitance : [format %.10f [maxcap $out]];\n"
    append L "            max_transition : [format %.10f $::rule(max_transition)];\n"
    append L "            power_down_function : \"(!VPWR + VGND)\";\n"
    append L "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    set k 0
    foreach a $arcs {
        if {[dict get $a out] eq $out} {
            append L "            internal_power () \{\n                related_pin : \"[dict get $a in]\";\n"
            foreach e {rise fall} {
                append L [table ${e}_power power_outputs_1 $idx1 $idx2 [grid $k e_$e [expr {-$vdd * 1e12}] $cl2] "                "]
            }
            append L "            \}\n"
            append L "            timing () \{\n                related_pin : \"[dict get $a in]\";\n"
            append L "                timing_sense : \"[dict get $a sense]\";\n                timing_type : \"combinational\";\n"
            foreach nm {cell_rise cell_fall rise_transition fall_transition} {
                append L [table $nm del_1_${n1}_$n2 $idx1 $idx2 [grid $k $nm 1e9] "                "]
            }
            append L "            \}\n"
        }
        incr k
    }
    append L "        \}\n"
}
append L "    \}\n\}\n"
file mkdir [file dirname [file normalize $o(out)]]
set fh [open $o(out) w]; puts -nonewline $fh $L; close $fh
puts stderr "char: wrote $o(out)"
