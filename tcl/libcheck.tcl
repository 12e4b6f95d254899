# libcheck.tcl: an independent check of every entry of a cell's Liberty file against ngspice runs
# of its own on the extracted netlist. It shares no bench code with char.tcl or sim.tcl (its decks,
# measures, runner and netlist reader are its own); it reads Liberty text with tcl/libcmp.tcl's
# parser and its limits from rules.tcl (rule(libcheck_tolerance)).
#
#   simulate and check:  tclsh tcl/libcheck.tcl --lab DIR --netlist F --subckt NAME --corner C
#                                               --lib LIB --out DIR [-j N]
#   check a Liberty against a saved measurement (no simulation):
#                        tclsh tcl/libcheck.tcl --lib LIB --measured DIR/measured.txt [--out DIR] [--verbose 1]
#   check a datasheet's printed figures (ours and every vector; kitlay with --kitmeasured):
#                        tclsh tcl/libcheck.tcl --datasheet FILE --measured "M1 M2" [--kitmeasured "K1 K2"]
# Prints one verdict line per entry type ("<entry> pass|FAIL ..."), the simulated/Liberty ratio range
# of each, failing entries, and "result: pass|FAIL". Exit 0 pass, 1 a failing entry, 2 bad input.
# The simulating run writes DIR/measured.txt (every measured figure, SI units), DIR/report.txt and a
# folder per deck.
#
# What is measured, and the conventions it holds the Liberty to (the kit's, as char.tcl follows):
# - Points: the four corners and the middle of each table, the documented point (lib::point: nearest
#   0.1 ns and 5 fF of the file's own grid), and per output (largest input slew, max_capacitance).
# - One deck per arc: one DUT per sensitising side-input vector (every one), all driven by one ramp
#   through a 0 V ammeter each, each with its own load and supply source; one transient per point.
#   A vector sensitises an arc when the lab's function differs with the input at 0 and at 1.
# - Input: a linear ramp whose 0-100 % time is slew/(slew_upper - slew_lower); delay at
#   rule(delay_threshold) of vdd, slews between rule(slew_lower) and rule(slew_upper); load a capacitor.
# - Which output edge follows which input edge is observed (the output's level before and after each
#   input edge), per vector; timing_sense follows (both senses seen: non_unate).
# - Each delay and transition table holds, at every point, the largest of that quantity over every
#   sensitising vector there, each table on its own (rule(arc_vector) worst): a table holding a
#   faster vector at any point checked fails there.
# - Pin capacitance: charge into the pin over each input edge / vdd, under the vector whose output
#   edge that input edge makes (the slowest at the documented point), at the documented point;
#   capacitance their mean. Output internal power: under the slowest vector of its output edge at
#   the documented point, or one tied with it there (rule(libcheck_vector_tie)): which of near-equal
#   vectors a characterisation finds slowest is numerical noise, and their energies differ.
# - Output internal energy: energy from VPWR and VPB (own sources, both at vdd) over the window of
#   the output edge minus load*vdd^2/2. The n-well's share is real switching energy (the pfet
#   junctions and gate-to-well charge move through VPB), so a Liberty counting VPWR alone fails;
#   VPWR's share alone is kept in measured.txt and its ratio printed as a note. Input pin energy: the
#   same sources' energy over each input edge of a DUT whose other inputs hold the first vector
#   (counting, first input the high bit) where no output moves, over the windows a zero load would
#   get (the energy of a slow tail grows with the window).
# - Leakage: DC operating point per input state with its own source on VPWR, VPB, VGND and VNB;
#   power delivered by VPWR and VPB. The VPWR current itself is read through the extracted rail
#   resistor at vdd, where one double-precision step of the node voltage is about 0.4 fA (the floor
#   at which states collapsed to one value): the supply current is taken instead, by Kirchhoff, as
#   the current returning through VGND, VNB and the input sources, whose nodes sit near 0 V.
#   The default gmin passes pA through every junction: each state is walked down to 1e-17 S and
#   extrapolated to gmin = 0 (see lc_gmins). cell_leakage_power: the mean over states.
# - max_capacitance: at the output's max_capacitance and the largest input slew (of the grid, but no
#   more than rule(max_transition): a slower net breaks the slew limit itself), the slowest output
#   transition of every vector (every arc and edge) lies within tolerance of the pin's
#   max_transition, or below it when max_capacitance is the last load index; max_transition on every
#   output and default_max_transition equal rule(max_transition).
# - Windows: each input edge holds for 2 ramps + 2 ns + 200 kohm x load; an output not within 2 % of
#   its rail at the end of a window is run again with windows 4x longer (at most twice, a count).
#   Max step: 1/4000 of the run (a count of steps).

set ::root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $::root rules.tcl]
source [file join $::root tcl libcmp.tcl]

namespace eval lc {}
proc lc::die {msg} { puts stderr "libcheck: $msg"; exit 2 }
proc lc::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc lc::spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# ---- options ------------------------------------------------------------------------------------
proc lc::options {argv} {
    set o [dict create j 2 verbose 0 out "" measured "" kitmeasured "" datasheet "" lab "" netlist "" subckt "" corner "" lib ""]
    if {[llength $argv] % 2} { lc::die "options come in pairs: --name value" }
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $o $k]} { lc::die "unknown option --$k: known are --[join [dict keys $o] { --}]" }
        dict set o $k $v
    }
    return $o
}

# ---- the lab and its function --------------------------------------------------------------------
proc lc::lab {dir} {
    set f [file join $dir lab.tcl]
    if {![file readable $f]} { lc::die "$f: cannot read: give a lab folder such as labs/nand2_1" }
    set i [interp create -safe]
    $i invokehidden source $f
    set r [$i eval {array get lab}]
    interp delete $i
    foreach k {cell inputs outputs function} {
        if {![dict exists $r $k]} { lc::die "$f: lab($k) missing" }
    }
    return $r
}

# A boolean expression in Verilog (! ~ & && | || ^) or Liberty (! ' & * | + ^, juxtaposition is
# AND) syntax, evaluated on a dict pin -> 0/1. Parsed here so that the check does not lean on the
# path (iverilog) the benches use.
proc lc::tokens {e} {
    regexp -all -inline {[A-Za-z_][A-Za-z_0-9\[\]]*|1'b[01]|[01]|&&|\|\||[!~&*|+^()']} $e
}
proc lc::eval_bool {e vals} {
    set toks [lc::tokens $e]
    set i 0
    set r [lc::p_or toks i $vals]
    if {$i != [llength $toks]} { error "cannot read '$e' near token $i" }
    return $r
}
proc lc::p_or {tv iv vals} {
    upvar 1 $tv t $iv i
    set r [lc::p_xor t i $vals]
    while {[lindex $t $i] in {| || +}} { incr i; set r [expr {$r | [lc::p_xor t i $vals]}] }
    return $r
}
proc lc::p_xor {tv iv vals} {
    upvar 1 $tv t $iv i
    set r [lc::p_and t i $vals]
    while {[lindex $t $i] eq "^"} { incr i; set r [expr {$r ^ [lc::p_and t i $vals]}] }
    return $r
}
proc lc::p_and {tv iv vals} {
    upvar 1 $tv t $iv i
    set r [lc::p_not t i $vals]
    while 1 {
        set x [lindex $t $i]
        if {$x in {& && *}} { incr i } elseif {$x eq "" || $x in {| || + ^ ) '}} break
        set r [expr {$r & [lc::p_not t i $vals]}]
    }
    return $r
}
proc lc::p_not {tv iv vals} {
    upvar 1 $tv t $iv i
    set x [lindex $t $i]
    if {$x in {! ~}} { incr i; return [expr {![lc::p_not t i $vals]}] }
    incr i
    if {$x eq "("} {
        set r [lc::p_or t i $vals]
        if {[lindex $t $i] ne ")"} { error "unbalanced parentheses" }
        incr i
    } elseif {$x in {0 1'b0}} { set r 0
    } elseif {$x in {1 1'b1}} { set r 1
    } elseif {[dict exists $vals $x]} { set r [dict get $vals $x]
    } else { error "unknown name '$x'" }
    while {[lindex $t $i] eq "'"} { incr i; set r [expr {!$r}] }
    return $r
}
# Output values (dict out -> bit) of vector V (a bit string in input order) under the lab function.
proc lc::func {meta v} {
    set vals {}
    foreach p [dict get $meta inputs] b [split $v ""] { dict set vals $p $b }
    set r {}
    foreach f [split [dict get $meta function] ";"] {
        if {![regexp {^\s*(\S+)\s*=\s*(.*)$} $f -> y e]} continue
        dict set r $y [lc::eval_bool $e $vals]
    }
    return $r
}
proc lc::vectors {n} {
    set r {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s ""
        for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} { append s [expr {($k >> $b) & 1}] }
        lappend r $s
    }
    return $r
}
# Arcs in and out with their sensitising vectors (input's own bit 0) and the first quiet vector.
proc lc::arcs {meta} {
    set ins [dict get $meta inputs]
    set r {}
    foreach out [dict get $meta outputs] {
        foreach in $ins {
            set k [lsearch -exact $ins $in]
            set vs {}; set quiet ""
            foreach v [lc::vectors [llength $ins]] {
                if {[string index $v $k] ne "0"} continue
                set v1 [string replace $v $k $k 1]
                set f0 [lc::func $meta $v]; set f1 [lc::func $meta $v1]
                if {[dict get $f0 $out] != [dict get $f1 $out]} { lappend vs $v
                } elseif {$quiet eq "" && $f0 eq $f1} { set quiet $v }
            }
            if {[llength $vs]} { lappend r [dict create in $in out $out vectors $vs quiet $quiet] }
        }
    }
    return $r
}

# ---- the netlist: the .subckt block and its pins ----------------------------------------------------
proc lc::netlist {file name} {
    if {![file readable $file]} { lc::die "$file: cannot read: give the extracted netlist" }
    set lines {}
    foreach l [split [lc::slurp $file] \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set in 0; set block ""; set pins {}
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {!$in && [string equal -nocase [lindex $w 0] .subckt] && [lindex $w 1] eq $name} {
            set in 1
            set pins [lmap p [lrange $w 2 end] { expr {[string match *=* $p] ? [continue] : $p} }]
        }
        if {$in} { append block $l \n }
        if {$in && [string equal -nocase [lindex $w 0] .ends]} { return [list $pins $block] }
    }
    lc::die "$file: no .subckt $name ... .ends: give the subckt the netlist defines"
}

# ---- the Liberty ---------------------------------------------------------------------------------
proc lc::liberty {file cellname} {
    if {![file readable $file]} { lc::die "$file: cannot read: give a Liberty file" }
    if {[catch {lib::load $file} tree]} { lc::die "$file: $tree" }
    set libg [lindex $tree 0]
    if {[catch {lib::cell $tree $cellname} cell]} { lc::die "$file: no cell $cellname" }
    # Units to SI: time, capacitance, leakage power; internal power is energy, voltage^2 x capacitance.
    set u [dict create time 1e-9 cap 1e-12 leak 1e-9 volt 1.0]
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1}
    foreach {k attr unit} {time time_unit s leak leakage_power_unit W volt voltage_unit V} {
        set s [lib::attr $libg $attr]
        if {$s eq ""} continue
        if {![regexp "^(\[0-9.\]+)(\[fpnum\]?)$unit\$" $s -> n p]} { lc::die "$file: $attr '$s' not understood" }
        dict set u $k [expr {$n * [dict get $scale $p]}]
    }
    set cu [lindex [lib::find $libg c capacitive_load_unit] 0 2]
    if {[llength $cu] == 2} {
        lassign $cu n p
        if {![regexp -nocase {^([fpnum]?)f$} $p -> pre]} { lc::die "$file: capacitive_load_unit '$cu' not understood" }
        dict set u cap [expr {$n * [dict get $scale [string tolower $pre]]}]
    }
    dict set u energy [expr {[dict get $u volt] ** 2 * [dict get $u cap]}]
    dict create file $file lib $libg cell $cell units $u
}
proc lc::pins {L dir} {
    set r {}
    foreach p [lib::find [dict get $L cell] g pin] { if {[lib::attr $p direction] eq $dir} { lappend r $p } }
    return $r
}
proc lc::pin {L name} {
    foreach p [lib::find [dict get $L cell] g pin] { if {[lindex $p 2 0] eq $name} { return $p } }
    return ""
}
# A table group's {index_1 index_2 rows}; a 1-D table has index_2 empty and one row.
proc lc::tab {g} {
    set r {}
    foreach k {index_1 index_2} { lappend r [lib::nums [lindex [lib::find $g c $k] 0 2]] }
    lappend r [lmap row [lindex [lib::find $g c values] 0 2] { lib::nums $row }]
}
proc lc::timing {L out in} {
    set p [lc::pin $L $out]
    if {$p eq ""} { return "" }
    foreach t [lib::find $p g timing] { if {[lib::attr $t related_pin] eq $in} { return $t } }
    return ""
}
proc lc::opower {L out in} {
    set p [lc::pin $L $out]
    if {$p eq ""} { return "" }
    foreach t [lib::find $p g internal_power] { if {[lib::attr $t related_pin] eq $in} { return $t } }
    return ""
}
# The largest input slew a legal net has (s): the grid's last, or rule(max_transition) where the grid
# goes past it (the ss grid's last row is 5 ns).
proc lc::maxslew {idx1 tu} {
    expr {min([lindex $idx1 end] * $tu, $::rule(max_transition) * 1e-9)}
}
# The points checked on a grid: its corners, its middle and the documented point, as index pairs.
proc lc::points {idx1 idx2} {
    set n1 [llength $idx1]; set n2 [llength $idx2]
    if {!$n2} { set idx2 {0}; set n2 1 }
    lassign [lib::point $idx1 $idx2] pi pj
    set r {}
    foreach p [list {0 0} [list 0 [expr {$n2-1}]] [list [expr {$n1-1}] 0] [list [expr {$n1-1}] [expr {$n2-1}]] \
            [list [expr {$n1/2}] [expr {$n2/2}]] [list $pi $pj]] {
        if {$p ni $r} { lappend r $p }
    }
    return $r
}

# ---- decks ---------------------------------------------------------------------------------------
proc lc::num {x} { format %.6e $x }
# Times of one transient at slew S (s, 20-80 %) and load C (F), windows SCALE times the usual.
proc lc::times {s c scale} {
    set r [expr {$s / ($::rule(slew_upper) - $::rule(slew_lower))}]
    set w [expr {$scale * (2 * $r + 2e-9 + 2e5 * $c)}]
    set td 0.1e-9
    set t2 [expr {$td + $r + $w}]
    set te [expr {$t2 + $r + $w}]
    dict create r $r w $w td $td t2 $t2 te $te
}
proc lc::spiceinit {dir} {
    # One ngspice thread per deck, so a result never depends on how loaded the machine is.
    lc::spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}
proc lc::head {title corner block} {
    set c [dict get $::rule(corners) $corner]
    set d "* $title\n.lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] [dict get $c lib]\n"
    append d ".include cell.spice\n.temp [dict get $c temp]\n"
}
# Instance X<tag>: pin -> node from MAP; pins not in MAP (other outputs) are left open.
proc lc::xline {tag pins subckt map} {
    set nodes [lmap p $pins { expr {[dict exists $map $p] ? [dict get $map $p] : "open_${tag}_$p"} }]
    return "X$tag [join $nodes] $subckt\n"
}
# The map of one DUT: input IN on node SRC, the other inputs from vector V (hi/lo rails), output(s)
# on y<tag>, VPWR and VPB on the DUT's own source node p<tag>.
proc lc::dutmap {meta v in src tag} {
    set m {}
    foreach p [dict get $meta inputs] b [split $v ""] { dict set m $p [expr {$p eq $in ? $src : ($b ? "hi" : "0")}] }
    foreach y [dict get $meta outputs] { dict set m $y y${tag}_$y }
    dict set m VPWR p$tag; dict set m VPB b$tag; dict set m VGND 0; dict set m VNB 0
    return $m
}
# One arc's deck: POINTS is a list of {slew load scale} in SI.
proc lc::arcdeck {dir meta arc points pins subckt block} {
    file mkdir $dir
    lc::spiceinit $dir
    lc::spit [file join $dir cell.spice] $block
    set vdd [dict get $meta vdd]
    set in [dict get $arc in]; set out [dict get $arc out]
    set d [lc::head "libcheck [dict get $meta cell] [dict get $meta corner] arc $in -> $out" [dict get $meta corner] $block]
    append d "vhi hi 0 $vdd\nvin in 0 pulse(0 $vdd 0.1n 10p 10p 1n 1)\n"
    set duts {}
    set k 0
    foreach v [dict get $arc vectors] {
        append d "* vector $v\nva$k in in$k 0\nvp$k p$k 0 $vdd\nvb$k b$k 0 $vdd\n"
        append d [lc::xline $k $pins $subckt [lc::dutmap $meta $v $in in$k $k]]
        append d "cl$k y${k}_$out 0 1f\n"
        lappend duts $k
        incr k
    }
    if {[dict get $arc quiet] ne ""} {
        append d "* quiet vector [dict get $arc quiet]: the input moves no output\nvaq in inq 0\nvpq pq 0 $vdd\nvbq bq 0 $vdd\n"
        append d [lc::xline q $pins $subckt [lc::dutmap $meta [dict get $arc quiet] $in inq q]]
    }
    set h [expr {$vdd * $::rule(delay_threshold)}]
    set lo [expr {$vdd * $::rule(slew_lower)}]; set hi [expr {$vdd * $::rule(slew_upper)}]
    append d ".control\nset numdgt=12\n"
    set n 0
    foreach p $points {
        lassign $p s c scale
        set t [lc::times $s $c $scale]
        dict with t {}
        append d "* point $n: slew $s load $c windows x$scale\n"
        append d "alter @vin\[pulse\] = \[ 0 $vdd [lc::num $td] [lc::num $r] [lc::num $r] [lc::num $w] 1 \]\n"
        foreach k $duts { append d "alter cl$k = [lc::num $c]\n" }
        # The run goes a little past the last window, so a measure at its end lies inside the run.
        append d "tran [lc::num [expr {$te / 4000}]] [lc::num [expr {$te * 1.001}]] 0 [lc::num [expr {$te / 4000}]]\n"
        set names {}
        foreach k $duts {
            set y v(y${k}_$out)
            # Window 1 holds the input's rise and the output edge it makes, window 2 the fall.
            foreach {win from to ifrom} [list 1 $td $t2 0 2 $t2 $te $t2] {
                foreach {nm val} [list m $h l $lo u $hi] {
                    append d "meas tran p${n}_${k}_$nm$win when $y=[lc::num $val] td=[lc::num $from] cross=1\n"
                }
                append d "meas tran p${n}_${k}_y$win find $y at=[lc::num $to]\n"
                append d "meas tran p${n}_${k}_q$win integ i(va$k) from=[lc::num $ifrom] to=[lc::num $to]\n"
                append d "meas tran p${n}_${k}_e$win integ i(vp$k) from=[lc::num $ifrom] to=[lc::num $to]\n"
                append d "meas tran p${n}_${k}_w$win integ i(vb$k) from=[lc::num $ifrom] to=[lc::num $to]\n"
                lappend names p${n}_${k}_m$win p${n}_${k}_l$win p${n}_${k}_u$win p${n}_${k}_y$win p${n}_${k}_q$win p${n}_${k}_e$win p${n}_${k}_w$win
            }
            append d "meas tran p${n}_${k}_y0 find $y at=[lc::num $td]\n"
            lappend names p${n}_${k}_y0
        }
        if {[dict get $arc quiet] ne ""} {
            # The quiet DUT's windows do not grow with the load it does not drive: each input edge's
            # energy is integrated over the window a zero load would get.
            set wq [dict get [lc::times $s 0 $scale] w]
            foreach {win from to} [list 1 0 [expr {$td + $r + $wq}] 2 $t2 [expr {$t2 + $r + $wq}]] {
                append d "meas tran p${n}_q_e$win integ i(vpq) from=[lc::num $from] to=[lc::num $to]\n"
                append d "meas tran p${n}_q_w$win integ i(vbq) from=[lc::num $from] to=[lc::num $to]\n"
                append d "meas tran p${n}_q_y$win find v(yq_$out) at=[lc::num $to]\n"
                lappend names p${n}_q_e$win p${n}_q_w$win p${n}_q_y$win
            }
        }
        foreach nm $names { append d "print $nm\n" }
        append d "destroy all\n"
        incr n
    }
    append d ".endc\n.end\n"
    lc::spit [file join $dir deck.cir] $d
}
proc lc::leakdeck {dir meta pins subckt block} {
    file mkdir $dir
    lc::spiceinit $dir
    lc::spit [file join $dir cell.spice] $block
    set vdd [dict get $meta vdd]
    set d [lc::head "libcheck [dict get $meta cell] [dict get $meta corner] leakage" [dict get $meta corner] $block]
    append d ".option itl1=1000 abstol=1e-18\n"
    # A source of its own on every supply, well and input pin.
    set m {}
    foreach {pin val} [list VPWR $vdd VPB $vdd VGND 0 VNB 0] { append d "vs$pin n$pin 0 $val\n"; dict set m $pin n$pin }
    foreach p [dict get $meta inputs] { append d "vs$p n$p 0 0\n"; dict set m $p n$p }
    foreach y [dict get $meta outputs] { dict set m $y o$y }
    append d [lc::xline l $pins $subckt $m] ".control\nset numdgt=12\n"
    set n 0
    foreach v [lc::vectors [llength [dict get $meta inputs]]] {
        # reset: each state starts from the circuit as read, never from another state's solution.
        append d "reset\n"
        foreach p [dict get $meta inputs] b [split $v ""] { append d "alter vs$p = [expr {$b * $vdd}]\n" }
        set g 0
        foreach gmin $::lc_gmins {
            append d "option gmin=$gmin\nop\n"
            # ngspice prints vector names in lower case.
            foreach p [concat {VPWR VPB VGND VNB} [dict get $meta inputs]] {
                append d "let s${g}_${n}_[string tolower $p] = i(vs$p)\nprint s${g}_${n}_[string tolower $p]\n"
            }
            foreach y [dict get $meta outputs] { append d "let s${g}_${n}_o[string tolower $y] = v(o$y)\nprint s${g}_${n}_o[string tolower $y]\n" }
            incr g
        }
        incr n
    }
    append d ".endc\n.end\n"
    lc::spit [file join $dir deck.cir] $d
}

# gmin (conductance ngspice puts across every junction) passes gmin x vdd through each: the default
# 1e-12 S gives pA, more than the leakage. Each state is solved at each gmin below in turn, every op
# starting from the one before (a continuation; ngspice starts an op from the last solution), and a
# reset between states. At the smallest gmins, off stacks at -40 C hold nodes through conductances so
# small that Newton's matrix is near singular and an op can land on a false operating point (bridge5_1
# at ss: uA that still sum to zero); the walk down stops at the first solution that breaks
# Kirchhoff or jumps by more than 100 junctions' worth of the gmin step. The current gmin adds is
# close to linear in it, so the power is extrapolated to gmin = 0 from the last two good solutions
# (1e-16, 1e-17: P0 = P17 - (P16 - P17) / 9). bridge5_1 ss A B C = 1: 4.95 fW, where runs down to
# 1e-18 S give 4.95 fW and 1e-15 S alone 30 fW.
set ::lc_gmins {1e-12 1e-14 1e-15 1e-16 1e-17}
# Leakage power of one operating point: VPWR and VPB deliver what returns through VGND, VNB and the
# inputs (Kirchhoff), "" when a current is missing or the currents do not sum to zero within
# 10 fA (an unconverged solution; the currents read at vdd carry a few fA of rounding).
proc lc::leakpower {cur srcs vdd} {
    if {[llength [dict keys $cur]] != [llength $srcs]} { return "" }
    set ret 0.0; set sum 0.0; set big 0.0
    foreach s $srcs {
        set i [dict get $cur $s]
        if {$s ni {VPWR VPB}} { set ret [expr {$ret + $i}] }
        set sum [expr {$sum + $i}]; set big [expr {max($big, abs($i))}]
    }
    expr {abs($sum) <= 1e-3 * $big + 1e-14 ? $ret * $vdd : ""}
}

# ---- runner: decks N at a time, each in its own folder; returns dir -> {output seconds} ----------
proc lc::run {dirs n} {
    set ::lc_left $dirs
    set ::lc_out {}
    set ::lc_busy 0
    while {[llength $::lc_left] || $::lc_busy} {
        while {[llength $::lc_left] && $::lc_busy < $n} {
            set dir [lindex $::lc_left 0]
            set ::lc_left [lrange $::lc_left 1 end]
            # The folder goes to the shell as an argument, never as shell text. ngspice's notes go to
            # stderr (kept apart in ngspice.err: they can land inside a printed line).
            set ch [open [list | sh -c {cd "$1" && exec ngspice -b deck.cir 2>ngspice.err} sh $dir] r]
            fconfigure $ch -blocking 0
            set ::lc_buf($ch) ""
            set ::lc_t0($ch) [clock milliseconds]
            fileevent $ch readable [list lc::gather $ch $dir]
            incr ::lc_busy
        }
        vwait ::lc_busy
    }
    return $::lc_out
}
proc lc::gather {ch dir} {
    append ::lc_buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    catch {close $ch}
    lc::spit [file join $dir ngspice.log] $::lc_buf($ch)
    dict set ::lc_out $dir [list $::lc_buf($ch) [expr {([clock milliseconds] - $::lc_t0($ch)) / 1000.0}]]
    unset ::lc_buf($ch) ::lc_t0($ch)
    incr ::lc_busy -1
}
# "name = value" lines of ngspice's print -> dict.
proc lc::printed {out} {
    set r {}
    foreach {- k v} [regexp -all -inline -line {^(\S+) = (\S+)$} $out] {
        if {[string is double -strict $v]} { dict set r $k $v }
    }
    return $r
}

# ---- measuring -----------------------------------------------------------------------------------
# Figures of one DUT at one point from the printed values, or "" with the reason when missing or
# unsettled. Observed: which output edge follows the input's rise (rise or fall).
proc lc::figures {res pre meta s c scale} {
    set vdd [dict get $meta vdd]
    set t [lc::times $s $c $scale]
    foreach nm {m1 l1 u1 y1 q1 e1 w1 m2 l2 u2 y2 q2 e2 w2 y0} {
        if {![dict exists $res $pre$nm]} { return [list "" "no $nm"] }
        set $nm [dict get $res $pre$nm]
    }
    # Settled: at each window's end the output sits within 2 % of a rail, and the two ends differ.
    foreach y [list $y0 $y1 $y2] {
        if {min(abs($y), abs($y - $vdd)) > 0.02 * $vdd} { return [list "" "unsettled"] }
    }
    if {abs($y1 - $y0) < 0.5 * $vdd || abs($y2 - $y1) < 0.5 * $vdd} { return [list "" "output did not switch"] }
    set first [expr {$y1 > $y0 ? "rise" : "fall"}]
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set thr $::rule(delay_threshold)
    set tin1 [expr {[dict get $t td] + $thr * [dict get $t r]}]
    set tin2 [expr {[dict get $t t2] + (1 - $thr) * [dict get $t r]}]
    set f [dict create after_input_rise $first]
    dict set f cell_$first [expr {$m1 - $tin1}]
    dict set f cell_$second [expr {$m2 - $tin2}]
    dict set f ${first}_transition [expr {abs($u1 - $l1)}]
    dict set f ${second}_transition [expr {abs($u2 - $l2)}]
    # Energy of VPWR and VPB over each output edge's window (the sources deliver -i x vdd); VPWR's
    # alone is kept to show where a Liberty that leaves out the well differs.
    dict set f energy_$first [expr {-($e1 + $w1) * $vdd}]
    dict set f energy_$second [expr {-($e2 + $w2) * $vdd}]
    dict set f vpwr_energy_$first [expr {-$e1 * $vdd}]
    dict set f vpwr_energy_$second [expr {-$e2 * $vdd}]
    # Charge into the pin over the input's rise and fall.
    dict set f charge_rise $q1
    dict set f charge_fall [expr {-$q2}]
    list $f ""
}

proc lc::measure {o} {
    foreach k {lab netlist subckt corner lib out} {
        if {[dict get $o $k] eq ""} { lc::die "give --$k (or --lib with --measured to check without simulating)" }
    }
    if {![info exists ::env(PDK_ROOT)]} { lc::die "PDK_ROOT is not set: point it at the folder holding sky130A" }
    set corner [dict get $o corner]
    if {![dict exists $::rule(corners) $corner]} { lc::die "corner '$corner' unknown: use one of [dict keys $::rule(corners)]" }
    set lab [lc::lab [dict get $o lab]]
    set meta [dict create cell [dict get $lab cell] inputs [dict get $lab inputs] outputs [dict get $lab outputs] \
        function [dict get $lab function] corner $corner vdd [dict get $::rule(corners) $corner vdd] \
        netlist [file normalize [dict get $o netlist]] subckt [dict get $o subckt]]
    lassign [lc::netlist [dict get $o netlist] [dict get $o subckt]] pins block
    foreach p [concat [dict get $meta inputs] [dict get $meta outputs] VPWR VGND VPB VNB] {
        if {$p ni $pins} { lc::die "[dict get $o netlist]: .subckt [dict get $o subckt] has no pin $p (pins: $pins)" }
    }
    set L [lc::liberty [dict get $o lib] [dict get $meta cell]]
    if {[catch {lib::grid [dict get $L cell]} g]} { lc::die "[dict get $o lib]: no timing table: nothing gives the grid" }
    lassign $g idx1 idx2
    set tu [dict get $L units time]; set cu [dict get $L units cap]
    set base [lmap p [lc::points $idx1 $idx2] { list [expr {[lindex $idx1 [lindex $p 0]] * $tu}] [expr {[lindex $idx2 [lindex $p 1]] * $cu}] }]
    set arcs [lc::arcs $meta]
    if {![llength $arcs]} { lc::die "[dict get $o lab]/lab.tcl: no input moves an output" }
    set out [file normalize [dict get $o out]]
    file mkdir $out
    # Points of each arc: the table points, and (largest slew, max_capacitance) of its output.
    set plan {}
    set k 0
    foreach a $arcs {
        set pts [lmap p $base { concat $p 1 }]
        set mc [lib::attr [lc::pin $L [dict get $a out]] max_capacitance]
        if {[string is double -strict $mc]} {
            set p [list [lc::maxslew $idx1 $tu] [expr {$mc * $cu}] 1]
            if {[lsearch -exact $pts $p] < 0} { lappend pts $p }
        }
        dict set plan $k $pts
        incr k
    }
    set figs {}
    set cost 0.0; set decks 0
    set todo [dict keys $plan]
    set round 0
    while {[llength $todo]} {
        set dirs {}
        foreach k $todo {
            set dir [file join $out arc$k[expr {$round ? ".longer$round" : ""}]]
            lc::arcdeck $dir $meta [lindex $arcs $k] [dict get $plan $k] $pins [dict get $o subckt] $block
            lappend dirs $dir
        }
        if {!$round} {
            set ldir [file join $out leakage]
            lc::leakdeck $ldir $meta $pins [dict get $o subckt] $block
            lappend dirs $ldir
        }
        set ran [lc::run $dirs [dict get $o j]]
        dict for {dir r} $ran { set cost [expr {$cost + [lindex $r 1]}]; incr decks }
        set again {}
        foreach k $todo dir [lrange $dirs 0 [expr {[llength $todo] - 1}]] {
            set res [lc::printed [lindex [dict get $ran $dir] 0]]
            set a [lindex $arcs $k]
            set redo {}
            set n 0
            foreach p [dict get $plan $k] {
                lassign $p s c scale
                set bad 0
                set kk 0
                foreach v [dict get $a vectors] {
                    lassign [lc::figures $res p${n}_${kk}_ $meta $s $c $scale] f why
                    if {$f eq ""} { set bad 1; dict set figs fail [list $k $v $s $c] "$dir: $why" } else {
                        dict set figs arc [list [dict get $a in] [dict get $a out] $v [lc::num $s] [lc::num $c]] $f
                        if {[dict exists $figs fail [list $k $v $s $c]]} { dict unset figs fail [list $k $v $s $c] }
                    }
                    incr kk
                }
                if {[dict get $a quiet] ne ""} {
                    set ok 1
                    foreach nm {e1 e2 w1 w2 y1 y2} { if {![dict exists $res p${n}_q_$nm]} { set ok 0 } }
                    if {$ok} {
                        set vq [dict get $a quiet]
                        set q [dict create energy_rise [expr {-([dict get $res p${n}_q_e1] + [dict get $res p${n}_q_w1]) * [dict get $meta vdd]}] \
                            energy_fall [expr {-([dict get $res p${n}_q_e2] + [dict get $res p${n}_q_w2]) * [dict get $meta vdd]}] \
                            vpwr_energy_rise [expr {-[dict get $res p${n}_q_e1] * [dict get $meta vdd]}] \
                            vpwr_energy_fall [expr {-[dict get $res p${n}_q_e2] * [dict get $meta vdd]}] \
                            out_after_rise [dict get $res p${n}_q_y1] out_after_fall [dict get $res p${n}_q_y2]]
                        dict set figs quiet [list [dict get $a in] $vq [lc::num $s] [lc::num $c]] $q
                    }
                }
                if {$bad} { lappend redo [list $s $c [expr {$scale * 4}]] }
                incr n
            }
            if {[llength $redo]} { dict set again $k $redo }
        }
        if {!$round} {
            set res [lc::printed [lindex [dict get $ran $ldir] 0]]
            set pinsrc [concat {VPWR VPB VGND VNB} [dict get $meta inputs]]
            set n 0
            foreach v [lc::vectors [llength [dict get $meta inputs]]] {
                # Each gmin pass: its currents and the power they give ("" when a source is missing
                # or Kirchhoff fails).
                set passes {}
                for {set g 0} {$g < [llength $::lc_gmins]} {incr g} {
                    set cur {}
                    foreach p $pinsrc {
                        set key s${g}_${n}_[string tolower $p]
                        if {[dict exists $res $key]} { dict set cur $p [dict get $res $key] }
                    }
                    set outs {}
                    foreach y [dict get $meta outputs] {
                        set key s${g}_${n}_o[string tolower $y]
                        if {[dict exists $res $key]} { dict set outs $y [dict get $res $key] }
                    }
                    lappend passes [list [lc::leakpower $cur $pinsrc [dict get $meta vdd]] $cur $outs]
                }
                # Down the gmins from the first solution that holds Kirchhoff, while each holds it and
                # moves by no more than (g_prev - g) x vdd^2 per junction (a cell has far fewer than
                # 100); then the last two, extrapolated to gmin = 0.
                set vdd [dict get $meta vdd]
                set good {}
                foreach p $passes gm $::lc_gmins {
                    set pw [lindex $p 0]
                    if {$pw eq ""} { if {[llength $good]} break; continue }
                    if {[llength $good] && abs($pw - [lindex $good end 1]) > 100 * ([lindex $good end 0] - $gm) * $vdd * $vdd} break
                    lappend good [concat $gm $p]
                }
                set pw ""; set cur {}; set outs {}
                # The DC outputs (for the function check) from the first good solution.
                if {[llength $good]} { set outs [lindex $good 0 3] }
                if {[llength $good] >= 2} {
                    lassign [lindex $good end-1] ga pa
                    lassign [lindex $good end] gb pb cur
                    set pw [expr {$pb - ($pa - $pb) * $gb / ($ga - $gb)}]
                }
                dict set figs leak $v [dict create power $pw outputs $outs currents $cur \
                    passes [lmap p $passes {lindex $p 0}]]
                incr n
            }
        }
        incr round
        if {$round > 2} break
        set plan $again
        set todo [dict keys $again]
    }
    dict set figs cost [dict create decks $decks core_seconds $cost]
    dict set figs meta $meta
    set t "# libcheck measurement: [dict get $meta cell] [dict get $meta corner] on [dict get $meta netlist]; SI units\n"
    foreach key {meta cost} { append t [list $key [dict get $figs $key]] \n }
    foreach key {arc quiet leak fail} {
        if {![dict exists $figs $key]} continue
        dict for {k v} [dict get $figs $key] { append t [list $key $k $v] \n }
    }
    lc::spit [file join $out measured.txt] $t
    return [file join $out measured.txt]
}

proc lc::load_measured {file} {
    if {![file readable $file]} { lc::die "$file: cannot read: give a measured.txt written by libcheck" }
    set m {}
    foreach line [split [lc::slurp $file] \n] {
        if {$line eq "" || [string match #* $line]} continue
        if {[llength $line] == 2} { dict set m [lindex $line 0] [lindex $line 1]
        } else { dict set m [lindex $line 0] [lindex $line 1] [lindex $line 2] }
    }
    foreach k {meta arc leak} { if {![dict exists $m $k]} { lc::die "$file: no $k records: measure again" } }
    return $m
}

# ---- checking ------------------------------------------------------------------------------------
# The tolerance of an entry type: {relative absolute(SI)} from rules.tcl.
proc lc::tol {class} { dict get $::rule(libcheck_tolerance) $class }
proc lc::within {sim lib class} {
    lassign [lc::tol $class] rel abs
    expr {abs($lib - $sim) <= max($rel * abs($sim), $abs)}
}
# Verdict bookkeeping: per entry type, count, failures, ratio range sim/lib.
proc lc::note {entry ok what {sim ""} {lib ""}} {
    global verdict
    dict set verdict $entry n [expr {[dict exists $verdict $entry n] ? [dict get $verdict $entry n] + 1 : 1}]
    if {!$ok} {
        set bad [expr {[dict exists $verdict $entry bad] ? [dict get $verdict $entry bad] : {}}]
        dict set verdict $entry bad [lappend bad $what]
    }
    lappend ::lc_items [list $entry $ok $what $sim $lib]
    if {[string is double -strict $sim] && [string is double -strict $lib] && $lib != 0} {
        set r [expr {$sim / $lib}]
        if {![dict exists $verdict $entry lo] || $r < [dict get $verdict $entry lo]} { dict set verdict $entry lo $r }
        if {![dict exists $verdict $entry hi] || $r > [dict get $verdict $entry hi]} { dict set verdict $entry hi $r }
    }
}
proc lc::cmp {entry class what sim lib {tail ""}} {
    if {![string is double -strict $sim]} { lc::note $entry 0 "$what: not measured ($sim)"; return }
    if {![string is double -strict $lib]} { lc::note $entry 0 "$what: Liberty has no value"; return }
    set ok [lc::within $sim $lib $class]
    lc::note $entry $ok "$what: Liberty [format %.6g $lib] simulated [format %.6g $sim] ([format %+.2f [expr {$lib == 0 ? 0 : ($sim / $lib - 1) * 100}]] %)$tail" $sim $lib
}
# The figure NAME at slew S, load C of the candidate vector (of list VS) nearest the Liberty value
# LV (the first, the slowest, when LV is no number): {value vector}.
proc lc::nearest_fig {m in out vs s c name lv {offset 0}} {
    set best ""; set bv ""
    foreach v $vs {
        set x [lc::fig $m $in $out $v $s $c $name]
        if {![string is double -strict $x]} { if {$best eq ""} { set best $x; set bv $v }; continue }
        set x [expr {$x - $offset}]
        if {![string is double -strict $best] || ([string is double -strict $lv] && abs($x - $lv) < abs($best - $lv))} { set best $x; set bv $v }
    }
    list $best $bv
}
set ::lc_entries {function timing_sense cell_rise cell_fall rise_transition fall_transition
    rise_capacitance fall_capacitance capacitance leakage_power cell_leakage_power
    internal_power input_internal_power max_transition max_capacitance}
proc lc::class {entry} {
    switch -glob -- $entry {
        *capacitance { expr {$entry eq "max_capacitance" ? "timing" : "capacitance"} }
        *leakage* { return leakage }
        *internal_power { return internal_power }
        default { return timing }
    }
}
# The largest figure NAME at slew S, load C over every vector of VS: {value vector}, or {why ""}
# when any vector has no figure there (the largest is then unknown).
proc lc::slowest_fig {m in out vs s c name} {
    set best ""; set bv ""
    foreach v $vs {
        set x [lc::fig $m $in $out $v $s $c $name]
        if {![string is double -strict $x]} { return [list "vector $v: $x" ""] }
        if {$best eq "" || $x > $best} { set best $x; set bv $v }
    }
    if {$best eq ""} { return [list "no vector" ""] }
    list $best $bv
}
# A measured arc figure at slew/load (SI): matched on the printed 7 digits of each.
proc lc::fig {m in out v s c name} {
    set key [list $in $out $v [lc::num $s] [lc::num $c]]
    if {![dict exists $m arc $key]} { return "not measured at slew [lc::num $s] load [lc::num $c]" }
    set f [dict get $m arc $key]
    if {![dict exists $f $name]} { return "no $name" }
    dict get $f $name
}

proc lc::check {L m} {
    global verdict
    set verdict {}
    set meta [dict get $m meta]
    set vdd [dict get $meta vdd]
    set u [dict get $L units]
    set tu [dict get $u time]; set cu [dict get $u cap]
    set arcs [lc::arcs $meta]
    set cell [dict get $L cell]

    # function: the Liberty's against the lab's on every vector; the DC outputs against both.
    foreach y [dict get $meta outputs] {
        set p [lc::pin $L $y]
        set fn [expr {$p eq "" ? "" : [lib::attr $p function]}]
        foreach v [lc::vectors [llength [dict get $meta inputs]]] {
            set want [dict get [lc::func $meta $v] $y]
            set vals {}
            foreach q [dict get $meta inputs] b [split $v ""] { dict set vals $q $b }
            if {[catch {lc::eval_bool $fn $vals} got]} { lc::note function 0 "$y: Liberty function '$fn': $got"; break }
            lc::note function [expr {$got == $want}] "$y at [dict get $meta inputs]=$v: Liberty '$fn' gives $got, the lab's function $want"
            set dc [expr {[dict exists $m leak $v outputs $y] ? [dict get $m leak $v outputs $y] : ""}]
            set okdc [expr {[string is double -strict $dc] && ($want ? $dc > $::rule(logic_high) * $vdd : $dc < $::rule(logic_low) * $vdd)}]
            lc::note function $okdc "$y at $v: simulated DC output [expr {$dc eq "" ? "none" : [format %.3f $dc]}] V, want $want"
        }
    }

    # Per arc: the sense observed, the vector each edge's tables hold, then every table point.
    set chosen {}
    set ties {}
    foreach a $arcs {
        set in [dict get $a in]; set out [dict get $a out]
        set tm [lc::timing $L $out $in]
        if {$tm eq ""} {
            foreach e {timing_sense cell_rise cell_fall rise_transition fall_transition} { lc::note $e 0 "$in -> $out: no timing group in the Liberty" }
            continue
        }
        lassign [lc::tab [lindex [lib::find $tm g cell_rise] 0]] idx1 idx2
        if {![llength $idx1] || ![llength $idx2]} { lassign [lib::grid $cell] idx1 idx2 }
        lassign [lib::point $idx1 $idx2] pi pj
        set ds [expr {[lindex $idx1 $pi] * $tu}]; set dc [expr {[lindex $idx2 $pj] * $cu}]
        # Observed sense: the output edge after the input's rise, per vector, at the documented point.
        set senses {}
        foreach v [dict get $a vectors] {
            set e [lc::fig $m $in $out $v $ds $dc after_input_rise]
            if {$e ni {rise fall}} { lc::note timing_sense 0 "$in -> $out vector $v: $e"; continue }
            set s [expr {$e eq "rise" ? "positive_unate" : "negative_unate"}]
            if {$s ni $senses} { lappend senses $s }
            # The edge must be the one the lab's function makes.
            set f1 [dict get [lc::func $meta [string replace $v [lsearch [dict get $meta inputs] $in] [lsearch [dict get $meta inputs] $in] 1]] $out]
            lc::note timing_sense [expr {($e eq "rise") == $f1}] "$in -> $out vector $v: the output's $e follows the input's rise, the function says [expr {$f1 ? "rise" : "fall"}]"
        }
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        set ls [lib::attr $tm timing_sense]
        lc::note timing_sense [expr {$ls eq $sense}] "$in -> $out: Liberty $ls, simulated $sense"
        # The slowest vector of each output edge at the documented point, and the vectors tied with it
        # there (within rule(libcheck_vector_tie)): which of those a characterisation finds slowest
        # is numerical noise, so the internal power tables may hold any of them. (Delay and
        # transition tables need no such choice: they hold the largest over every vector.)
        foreach e {rise fall} {
            set best ""
            foreach v [dict get $a vectors] {
                set x [lc::fig $m $in $out $v $ds $dc cell_$e]
                if {[string is double -strict $x] && ($best eq "" || $x > $bx)} { set best $v; set bx $x }
            }
            dict set chosen $in,$out,$e $best
            set tied [list $best]
            foreach v [dict get $a vectors] {
                set x [lc::fig $m $in $out $v $ds $dc cell_$e]
                if {$v ne $best && [string is double -strict $x] && $x >= (1 - $::rule(libcheck_vector_tie)) * $bx} { lappend tied $v }
            }
            # (not through expr, which would read a vector such as 0010 as a number)
            if {$best eq ""} { dict set ties $in,$out,$e "" } else { dict set ties $in,$out,$e $tied }
        }
        foreach type {cell_rise cell_fall rise_transition fall_transition} {
            set g [lindex [lib::find $tm g $type] 0]
            if {$g eq ""} { lc::note $type 0 "$in -> $out: no $type table"; continue }
            lassign [lc::tab $g] i1 i2 rows
            foreach p [lc::points $i1 $i2] {
                lassign $p i j
                set s [expr {[lindex $i1 $i] * $tu}]; set c [expr {[lindex $i2 $j] * $cu}]
                set lv [lindex $rows $i $j]
                set lv [expr {[string is double -strict $lv] ? $lv * $tu : ""}]
                lassign [lc::slowest_fig $m $in $out [dict get $a vectors] $s $c $type] sv v
                lc::cmp $type timing "$in -> $out $type \[$i,$j\]" $sv $lv " (slowest of [llength [dict get $a vectors]] vectors: $v)"
            }
        }
        # Output internal power: the same vectors' source energy over each output edge minus C vdd^2/2.
        set ip [lc::opower $L $out $in]
        foreach e {rise fall} {
            set g [expr {$ip eq "" ? "" : [lindex [lib::find $ip g ${e}_power] 0]}]
            if {$g eq ""} { lc::note internal_power 0 "$in -> $out: no ${e}_power"; continue }
            lassign [lc::tab $g] i1 i2 rows
            set vs [dict get $ties $in,$out,$e]
            foreach p [lc::points $i1 $i2] {
                lassign $p i j
                set s [expr {[lindex $i1 $i] * $tu}]; set c [expr {[lindex $i2 $j] * $cu}]
                set lv [lindex $rows $i $j]
                set lv [expr {[string is double -strict $lv] ? $lv * [dict get $u energy] : ""}]
                lassign [lc::nearest_fig $m $in $out $vs $s $c energy_$e $lv [expr {0.5 * $c * $vdd * $vdd}]] sv v
                lc::cmp internal_power internal_power "$in -> $out ${e}_power \[$i,$j\]" $sv $lv " (vector $v)"
                set ev [lc::fig $m $in $out $v $s $c vpwr_energy_$e]
                if {[string is double -strict $ev] && [string is double -strict $lv]} {
                    set ev [expr {$ev - 0.5 * $c * $vdd * $vdd}]
                    lc::note vpwr:internal_power [lc::within $ev $lv internal_power] "" $ev $lv
                }
            }
        }
    }
    # Liberty arcs that no vector sensitises.
    foreach p [lc::pins $L output] {
        foreach tm [lib::find $p g timing] {
            set in [lib::attr $tm related_pin]
            if {![dict exists $chosen $in,[lindex $p 2 0],rise]} { lc::note timing_sense 0 "$in -> [lindex $p 2 0]: in the Liberty, but the input moves no output" }
        }
    }

    # Input pins: capacitance at the documented point under the vector of the output edge each input
    # edge makes; internal power of the quiet vector.
    foreach in [dict get $meta inputs] {
        set p [lc::pin $L $in]
        if {$p eq "" || [lib::attr $p direction] ne "input"} {
            foreach e {rise_capacitance fall_capacitance capacitance} { lc::note $e 0 "$in: no input pin in the Liberty" }
            continue
        }
        set a ""
        foreach x $arcs { if {[dict get $x in] eq $in} { set a $x; break } }
        if {$a eq ""} { lc::note capacitance 0 "$in: moves no output, nothing to measure"; continue }
        set out [dict get $a out]
        set tm [lc::timing $L $out $in]
        set idx1 {}
        if {$tm ne ""} { lassign [lc::tab [lindex [lib::find $tm g cell_rise] 0]] idx1 idx2 }
        if {![llength $idx1]} { lassign [lib::grid $cell] idx1 idx2 }
        lassign [lib::point $idx1 $idx2] pi pj
        set ds [expr {[lindex $idx1 $pi] * $tu}]; set dc [expr {[lindex $idx2 $pj] * $cu}]
        set cap {}
        foreach oe {rise fall} {
            set v [dict get $chosen $in,$out,$oe]
            if {$v eq ""} continue
            set after [lc::fig $m $in $out $v $ds $dc after_input_rise]
            set ie [expr {$after eq $oe ? "rise" : "fall"}]
            if {![dict exists $cap $ie]} { dict set cap $ie [lc::fig $m $in $out $v $ds $dc charge_$ie] }
        }
        foreach ie {rise fall} {
            if {![dict exists $cap $ie]} { dict set cap $ie [lc::fig $m $in $out [lindex [dict get $a vectors] 0] $ds $dc charge_$ie] }
            set q [dict get $cap $ie]
            set sim($ie) [expr {[string is double -strict $q] ? $q / $vdd : $q}]
            set lv [lib::attr $p ${ie}_capacitance]
            lc::cmp ${ie}_capacitance capacitance "$in ${ie}_capacitance" $sim($ie) [expr {[string is double -strict $lv] ? $lv * $cu : ""}]
        }
        set lv [lib::attr $p capacitance]
        set sv [expr {[string is double -strict $sim(rise)] && [string is double -strict $sim(fall)] ? ($sim(rise) + $sim(fall)) / 2 : "none"}]
        lc::cmp capacitance capacitance "$in capacitance" $sv [expr {[string is double -strict $lv] ? $lv * $cu : ""}]
        # Input internal power.
        set ip [lindex [lib::find $p g internal_power] 0]
        if {[dict get $a quiet] eq ""} {
            lc::note input_internal_power [expr {$ip eq ""}] "$in: every vector moves an output, yet the Liberty has input internal power"
            continue
        }
        foreach ie {rise fall} {
            set g [expr {$ip eq "" ? "" : [lindex [lib::find $ip g ${ie}_power] 0]}]
            if {$g eq ""} { lc::note input_internal_power 0 "$in: no ${ie}_power (quiet vector [dict get $a quiet])"; continue }
            lassign [lc::tab $g] i1 - rows
            set n1 [llength $i1]
            foreach i [lsort -unique -integer [list 0 [expr {$n1 / 2}] [expr {$n1 - 1}] [lib::nearest $i1 0.1]]] {
                # The quiet DUT's energy at this slew from the transient with the smallest load, whose
                # windows are the shortest (the energy of a slow tail grows with the window).
                set s [lc::num [expr {[lindex $i1 $i] * $tu}]]
                set key ""
                if {[dict exists $m quiet]} {
                    foreach k [dict keys [dict get $m quiet]] {
                        if {[lrange $k 0 2] eq [list $in [dict get $a quiet] $s] && ($key eq "" || [lindex $k 3] < [lindex $key 3])} { set key $k }
                    }
                }
                set sv [expr {$key ne "" ? [dict get $m quiet $key energy_$ie] : "not measured at slew $s"}]
                set lv [lindex $rows 0 $i]
                set lv [expr {[string is double -strict $lv] ? $lv * [dict get $u energy] : ""}]
                lc::cmp input_internal_power internal_power "$in ${ie}_power \[$i\] (quiet vector [dict get $a quiet])" $sv $lv
                if {$key ne "" && [string is double -strict $lv]} {
                    set ev [dict get $m quiet $key vpwr_energy_$ie]
                    lc::note vpwr:input_internal_power [lc::within $ev $lv internal_power] "" $ev $lv
                }
            }
        }
    }

    # Leakage: every state once, each within tolerance; the cell's value the mean.
    set lu [dict get $u leak]
    set states [lc::vectors [llength [dict get $meta inputs]]]
    set seen {}
    foreach g [lib::find $cell g leakage_power] {
        set w [lib::attr $g when]
        set match {}
        foreach v $states {
            set vals {}
            foreach q [dict get $meta inputs] b [split $v ""] { dict set vals $q $b }
            if {![catch {lc::eval_bool $w $vals} r] && $r} { lappend match $v }
        }
        if {[llength $match] != 1} { lc::note leakage_power 0 "when '$w' names [llength $match] states, not one"; continue }
        set v [lindex $match 0]
        lappend seen $v
        set lv [lib::attr $g value]
        lc::cmp leakage_power leakage "leakage when $w" [dict get $m leak $v power] [expr {[string is double -strict $lv] ? $lv * $lu : ""}]
    }
    foreach v $states { if {$v ni $seen} { lc::note leakage_power 0 "state [dict get $meta inputs]=$v has no leakage_power group" } }
    set sum 0.0; set ok 1
    foreach v $states {
        set x [dict get $m leak $v power]
        if {![string is double -strict $x]} { set ok 0; break }
        set sum [expr {$sum + $x}]
    }
    set lv [lib::attr $cell cell_leakage_power]
    lc::cmp cell_leakage_power leakage "cell_leakage_power (mean of [llength $states] states)" \
        [expr {$ok ? $sum / [llength $states] : "a state not measured"}] [expr {[string is double -strict $lv] ? $lv * $lu : ""}]

    # Slew limits.
    set mt $::rule(max_transition)
    set dmt [lib::attr [dict get $L lib] default_max_transition]
    lc::note max_transition [expr {[string is double -strict $dmt] && abs($dmt * $tu - $mt * 1e-9) <= 1e-6 * $mt * 1e-9}] \
        "default_max_transition '$dmt', want rule(max_transition) $mt ns"
    foreach y [dict get $meta outputs] {
        set p [lc::pin $L $y]
        set x [expr {$p eq "" ? "" : [lib::attr $p max_transition]}]
        lc::note max_transition [expr {[string is double -strict $x] && abs($x * $tu - $mt * 1e-9) <= 1e-6 * $mt * 1e-9}] \
            "$y: max_transition '$x', want rule(max_transition) $mt ns"
        set mc [expr {$p eq "" ? "" : [lib::attr $p max_capacitance]}]
        if {![string is double -strict $mc] || ![string is double -strict $x]} {
            lc::note max_capacitance 0 "$y: max_capacitance '$mc' and max_transition '$x' are both needed"
            continue
        }
        # The slowest output transition of every vector at (largest slew, max_capacitance).
        set worst ""; set why ""
        set last 0
        foreach a $arcs {
            if {[dict get $a out] ne $y} continue
            set tm [lc::timing $L $y [dict get $a in]]
            if {$tm eq ""} continue
            lassign [lc::tab [lindex [lib::find $tm g cell_rise] 0]] i1 i2
            if {abs([lindex $i2 end] - $mc) <= 1e-9 * $mc} { set last 1 }
            foreach e {rise fall} {
                lassign [lc::slowest_fig $m [dict get $a in] $y [dict get $a vectors] [lc::maxslew $i1 $tu] \
                    [expr {$mc * $cu}] ${e}_transition] t v
                if {![string is double -strict $t]} { set worst "none"; set why "[dict get $a in] $e: $t"; break }
                if {$worst eq "" || $t > $worst} { set worst $t; set why "[dict get $a in] -> $y ${e}_transition, vector $v" }
            }
        }
        set what "$y: slowest transition at max_capacitance $mc and the largest slew[expr {$last ? ", the last load index: at most max_transition" : ""}]"
        if {$last && [string is double -strict $worst] && $worst <= $x * $tu} {
            lc::note max_capacitance 1 "$what: Liberty max_transition [format %.6g [expr {$x * $tu}]] simulated [format %.6g $worst] ($why)" $worst [expr {$x * $tu}]
        } else {
            lc::cmp max_capacitance timing $what $worst [expr {$x * $tu}] " ($why)"
        }
    }
}

proc lc::verdicts {} {
    global verdict
    set txt ""
    set fail 0
    foreach e $::lc_entries {
        if {![dict exists $verdict $e]} { append txt [format "%-21s FAIL nothing checked\n" $e]; incr fail; continue }
        set bad [expr {[dict exists $verdict $e bad] ? [dict get $verdict $e bad] : {}}]
        set range [expr {[dict exists $verdict $e lo] ? [format "sim/lib %.4f..%.4f" [dict get $verdict $e lo] [dict get $verdict $e hi]] : ""}]
        lassign [lc::tol [lc::class $e]] rel abs
        set tol [expr {$e in {function timing_sense max_transition} ? "" : ", tolerance $rel or $abs"}]
        append txt [format "%-21s %s %d checked%s%s%s\n" $e [expr {[llength $bad] ? "FAIL" : "pass"}] [dict get $verdict $e n] \
            [expr {$range ne "" ? ", $range" : ""}] $tol [expr {[llength $bad] ? ", [llength $bad] failing" : ""}]]
        if {$::lc_verbose} {
            # Every item, with the two figures in full (SI): what tests/35_libcheck damages.
            foreach it $::lc_items {
                lassign $it ie ok what sim lib
                if {$ie eq $e} { append txt "  [expr {$ok ? "pass" : "FAIL"}] $e $what | sim=$sim lib=$lib\n" }
            }
        } else {
            foreach b [lrange $bad 0 19] { append txt "  FAIL $e $b\n" }
            if {[llength $bad] > 20} { append txt "  ... [expr {[llength $bad] - 20}] more\n" }
        }
        if {[llength $bad]} { incr fail }
    }
    # Internal power counted from VPWR alone, as a Liberty that leaves out the well would have it.
    foreach e {internal_power input_internal_power} {
        if {![dict exists $verdict vpwr:$e lo]} continue
        set nb [expr {[dict exists $verdict vpwr:$e bad] ? [llength [dict get $verdict vpwr:$e bad]] : 0}]
        append txt [format "note: %s from VPWR alone (VPB left out): sim/lib %.4f..%.4f, %d of %d outside tolerance\n" \
            $e [dict get $verdict vpwr:$e lo] [dict get $verdict vpwr:$e hi] $nb [dict get $verdict vpwr:$e n]]
    }
    list $txt $fail
}

# ---- datasheet -----------------------------------------------------------------------------------
# The figures views/<lab>/datasheet.txt prints from our Liberty and from sim.tcl, each within the
# same tolerance of this measurement plus half a unit of the printed last digit.
proc lc::printed_tol {sim txt class unit} {
    set dec ""
    regexp {\.(\d+)} $txt -> dec
    set half [expr {0.5 * 10.0 ** (-[string length $dec]) * $unit}]
    lassign [lc::tol $class] rel abs
    expr {abs($txt * $unit - $sim) <= max($rel * abs($sim), $abs) + $half}
}
proc lc::datasheet {file mfiles kfiles} {
    global verdict
    set verdict {}
    if {![file readable $file]} { lc::die "$file: cannot read: give a datasheet.txt" }
    set txt [lc::slurp $file]
    set ms {}
    foreach f $mfiles { set m [lc::load_measured $f]; dict set ms [dict get $m meta corner] $m }
    set ks {}
    foreach f $kfiles { set m [lc::load_measured $f]; dict set ks [dict get $m meta corner] $m }
    # The figure a file's Liberty would hold at the documented point: the largest over every
    # sensitising vector there. {value vector slew load}, "" when not measured.
    proc docfig {m in out type} {
        set meta [dict get $m meta]
        dict for {key f} [dict get $m arc] {
            lassign $key i o v s c
            if {$i ne $in || $o ne $out || ![dict exists $f $type]} continue
            lappend pts [list $s $c]
        }
        if {![info exists pts]} { return "" }
        # The documented point of the measured grid: nearest 0.1 ns and 5 fF among the points.
        set ss [lsort -unique -real [lmap p $pts {lindex $p 0}]]; set cs [lsort -unique -real [lmap p $pts {lindex $p 1}]]
        set s [lindex $ss [lib::nearest $ss 0.1e-9]]; set c [lindex $cs [lib::nearest $cs 0.005e-12]]
        foreach a [lc::arcs $meta] {
            if {[dict get $a in] ne $in || [dict get $a out] ne $out} continue
            lassign [lc::slowest_fig $m $in $out [dict get $a vectors] $s $c $type] x bv
            if {$bv eq ""} { return "" }
            return [list $x $bv $s $c]
        }
        return ""
    }
    foreach {- corner in out type ours kitlay} [regexp -all -inline -line {^(\S+)\s+(\S+)->(\S+)\s+(cell_rise|cell_fall|rise_transition|fall_transition)\s+(\S+)\s+(\S+)} $txt] {
        foreach col {ours kitlay} src {ms ks} {
            set val [set $col]
            if {![string is double -strict $val]} continue
            if {![dict exists [set $src] $corner]} {
                if {$col eq "ours"} { lc::note datasheet 0 "$corner: no measurement given" }
                continue
            }
            set d [docfig [dict get [set $src] $corner] $in $out $type]
            if {$d eq ""} { lc::note datasheet 0 "$corner $col $in->$out $type: not measured"; continue }
            set sim [lindex $d 0]
            lc::note datasheet [lc::printed_tol $sim $val timing 1e-9] "$corner $col $in->$out $type: printed $val ns, simulated [format %.4f [expr {$sim * 1e9}]] ns" $sim [expr {$val * 1e-9}]
        }
    }
    # Every sensitising vector (from sim.tcl): each vector's delays, and * on a slowest one.
    foreach {- corner in out side r rm f fm} [regexp -all -inline -line {^(\S+)\s+(\S+)->(\S+)\s+(.*?)\s+rise ([-0-9.e]+)(\*?)\s+fall ([-0-9.e]+)(\*?)\s*$} $txt] {
        if {![dict exists $ms $corner]} continue
        set m [dict get $ms $corner]
        set meta [dict get $m meta]
        set v ""
        set vals {}
        foreach kv [split $side ,] { lassign [split [string trim $kv] =] p b; dict set vals $p $b }
        foreach p [dict get $meta inputs] { append v [expr {$p eq $in ? 0 : ([dict exists $vals $p] ? [dict get $vals $p] : "?")}] }
        foreach e {rise fall} val [list $r $f] star [list $rm $fm] {
            set d [docfig $m $in $out cell_$e]
            if {$d eq ""} { lc::note datasheet 0 "$corner $in->$out vector $side: not measured"; continue }
            lassign $d worst wv s c
            set key [list $in $out $v $s $c]
            if {![dict exists $m arc $key]} { lc::note datasheet 0 "$corner $in->$out vector $side ($v): not a sensitising vector"; continue }
            set sim [dict get $m arc $key cell_$e]
            lc::note datasheet [lc::printed_tol $sim $val timing 1e-9] "$corner $in->$out $side cell_$e: printed $val ns, simulated [format %.4f [expr {$sim * 1e9}]] ns" $sim [expr {$val * 1e-9}]
            # The star marks the slowest: its vector must be within tolerance of the slowest measured.
            if {$star eq "*"} {
                lc::note datasheet [lc::within $worst $sim timing] "$corner $in->$out $side cell_$e: starred as the slowest, simulated [format %.4f [expr {$sim*1e9}]] ns against the slowest [format %.4f [expr {$worst*1e9}]] ns ($wv)"
            }
        }
    }
    # Input pin capacitance (ours) and cell leakage (ours).
    foreach {- corner rest} [regexp -all -inline -line {^(\S+)\s+ours\s+(.*?);\s+kitlay} $txt] {
        if {![dict exists $ms $corner] || [string match *nW* $rest]} continue
        set m [dict get $ms $corner]
        foreach {p val} $rest {
            if {![string is double -strict $val]} continue
            set c [lc::pincap $m $p]
            if {$c eq ""} { lc::note datasheet 0 "$corner pin $p: not measured"; continue }
            lc::note datasheet [lc::printed_tol $c $val capacitance 1e-15] "$corner $p capacitance: printed $val fF, simulated [format %.3f [expr {$c * 1e15}]] fF" $c [expr {$val * 1e-15}]
        }
    }
    foreach {- corner val} [regexp -all -inline -line {^(\S+)\s+ours\s+(\S+);\s+kitlay \S+; kitlib} $txt] {
        if {![dict exists $ms $corner]} continue
        set m [dict get $ms $corner]
        set sum 0.0; set n 0
        dict for {v l} [dict get $m leak] {
            if {![string is double -strict [dict get $l power]]} { set n -1; break }
            set sum [expr {$sum + [dict get $l power]}]; incr n
        }
        if {$n <= 0} { lc::note datasheet 0 "$corner cell leakage: a state not measured"; continue }
        set sim [expr {$sum / $n}]
        lc::note datasheet [lc::printed_tol $sim $val leakage 1e-9] "$corner cell leakage: printed $val nW, simulated [format %.3g [expr {$sim * 1e9}]] nW" $sim [expr {$val * 1e-9}]
    }
    if {![dict exists $verdict datasheet]} { lc::note datasheet 0 "no figure found in $file" }
    set bad [expr {[dict exists $verdict datasheet bad] ? [dict get $verdict datasheet bad] : {}}]
    set range [expr {[dict exists $verdict datasheet lo] ? [format ", sim/printed %.4f..%.4f" [dict get $verdict datasheet lo] [dict get $verdict datasheet hi]] : ""}]
    set out [format "%-21s %s %d checked%s\n" datasheet [expr {[llength $bad] ? "FAIL" : "pass"}] [dict get $verdict datasheet n] $range]
    if {$::lc_verbose} {
        foreach it $::lc_items {
            lassign $it ie ok what sim lib
            append out "  [expr {$ok ? "pass" : "FAIL"}] datasheet $what | sim=$sim lib=$lib\n"
        }
    } else {
        foreach b $bad { append out "  FAIL datasheet $b\n" }
    }
    list $out [llength $bad]
}
# A pin's capacitance as the Liberty would hold it (mean of rise and fall at the documented point,
# under the slowest vectors), from a measurement alone.
proc lc::pincap {m p} {
    set meta [dict get $m meta]
    set vdd [dict get $meta vdd]
    foreach a [lc::arcs $meta] {
        if {[dict get $a in] ne $p} continue
        set out [dict get $a out]
        set pts {}
        dict for {key f} [dict get $m arc] { if {[lindex $key 0] eq $p && [lindex $key 1] eq $out} { lappend pts [lrange $key 3 4] } }
        set ss [lsort -unique -real [lmap x $pts {lindex $x 0}]]; set cs [lsort -unique -real [lmap x $pts {lindex $x 1}]]
        set s [lindex $ss [lib::nearest $ss 0.1e-9]]; set c [lindex $cs [lib::nearest $cs 0.005e-12]]
        set cap {}
        foreach oe {rise fall} {
            set bv ""
            foreach v [dict get $a vectors] {
                set x [lc::fig $m $p $out $v $s $c cell_$oe]
                if {[string is double -strict $x] && ($bv eq "" || $x > $bx)} { set bv $v; set bx $x }
            }
            if {$bv eq ""} { return "" }
            set ie [expr {[lc::fig $m $p $out $bv $s $c after_input_rise] eq $oe ? "rise" : "fall"}]
            if {![dict exists $cap $ie]} { dict set cap $ie [lc::fig $m $p $out $bv $s $c charge_$ie] }
        }
        foreach ie {rise fall} { if {![dict exists $cap $ie]} { dict set cap $ie [lc::fig $m $p $out [lindex [dict get $a vectors] 0] $s $c charge_$ie] } }
        return [expr {([dict get $cap rise] + [dict get $cap fall]) / 2 / $vdd}]
    }
    return ""
}

# ---- main ----------------------------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set o [lc::options $argv]
    set ::lc_verbose [string is true -strict [dict get $o verbose]]
    set ::lc_items {}
    if {![info exists ::rule(libcheck_tolerance)]} { lc::die "rules.tcl: rule(libcheck_tolerance) missing" }
    if {[dict get $o datasheet] ne ""} {
        lassign [lc::datasheet [dict get $o datasheet] [dict get $o measured] [dict get $o kitmeasured]] txt fail
        set txt "libcheck datasheet [file normalize [dict get $o datasheet]]\n$txt"
        append txt "result: [expr {$fail ? "FAIL" : "pass"}]\n"
        if {[dict get $o out] ne ""} { file mkdir [dict get $o out]; lc::spit [file join [dict get $o out] datasheet.txt] $txt }
        puts -nonewline $txt
        exit [expr {$fail ? 1 : 0}]
    }
    if {[dict get $o lib] eq ""} { lc::die "give --lib LIB (with --measured FILE, or with --lab --netlist --subckt --corner --out to simulate)" }
    if {[dict get $o measured] ne ""} {
        set mfile [dict get $o measured]
    } else {
        set mfile [lc::measure $o]
    }
    set m [lc::load_measured $mfile]
    set meta [dict get $m meta]
    set L [lc::liberty [dict get $o lib] [dict get $meta cell]]
    lc::check $L $m
    lassign [lc::verdicts] txt fail
    set head "libcheck [dict get $meta cell] [dict get $meta corner]: [file normalize [dict get $o lib]] against [file normalize $mfile]\n"
    if {[dict exists $m fail]} { dict for {k why} [dict get $m fail] { append head "unmeasured: $k: $why\n" } }
    set cost [dict get $m cost]
    append txt "cost: [dict get $cost decks] decks, [format %.1f [dict get $cost core_seconds]] core-s\n"
    append txt "result: [expr {$fail ? "FAIL" : "pass"}] ($fail failing entry types)\n"
    if {[dict get $o out] ne ""} { file mkdir [dict get $o out]; lc::spit [file join [dict get $o out] report.txt] $head$txt }
    puts -nonewline $head$txt
    exit [expr {$fail ? 1 : 0}]
}
