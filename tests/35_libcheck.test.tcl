# 35_libcheck: the independent Liberty vcheck (tcl/libcheck.tcl) on every lab and corner, the damaged
# copies it must catch, and each tolerance's boundary cases. The build (lab.mk libcheck) simulates;
# this test only compares: damaged copies are written here from the committed Liberty into
# build/libcheck/ and checked against the build's saved measurement (--measured), so they cost no
# simulation.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
need_kit 35_libcheck
cd $::root
source tcl/libcmp.tcl

# check with the message taken as given: libcheck's lines hold brackets ([i,j]) that subst would run.
proc vcheck {name cond why} {
    if {[uplevel 1 [list expr $cond]]} { pass $name } else { fail $name $why }
}

set entries {function timing_sense cell_rise cell_fall rise_transition fall_transition
    rise_capacitance fall_capacitance capacitance leakage_power cell_leakage_power
    internal_power input_internal_power max_transition max_capacitance}
set corners [dict keys $::rule(corners)]
set tt [lindex $corners 0]

# ---- every lab and corner: one line per entry type from the build's results ----------------------
proc verdict_lines {name file} {
    set r [readfile $file]
    if {$r eq ""} { fail $name "$file missing: make -f lab.mk LAB=... libcheck"; return }
    if {![regexp -line {^exit (\d+)$} $r - rc] || $rc == 2} {
        fail $name "libcheck did not run: [string range $r 0 300]"
        return
    }
    foreach e $::entries {
        set line [lindex [regexp -inline -line "^$e\\s.*" $r] 0]
        set why [lindex [regexp -inline -line "^  FAIL $e .*" $r] 0]
        vcheck $name.$e {[regexp "^$e\\s+pass" $line]} "[expr {$line eq "" ? "no verdict" : $line}] [string trim $why]"
    }
}
foreach cell [labs] {
    foreach corner $corners {
        verdict_lines $cell.libcheck.$corner build/$cell/libcheck/$corner.result
        verdict_lines $cell.libcheck.kit_twin.$corner build/$cell/libcheck/kit_$corner.result
    }
    set r [readfile build/$cell/libcheck/datasheet.result]
    vcheck $cell.libcheck.datasheet {[regexp -line {^datasheet\s+pass} $r] && [regexp -line {^exit 0$} $r]} \
        "[string range $r 0 600]"
}

# ---- Liberty text: the parsed tree edited and written back ---------------------------------------
proc q {v} { expr {[string is double -strict $v] ? $v : "\"$v\""} }
proc lw {n ind} {
    lassign $n kind name a b
    switch $kind {
        s { return "$ind$name : [q $a];\n" }
        c { return "$ind${name}([join [lmap x $a {q $x}] {, }]);\n" }
        g {
            set t "$ind$name ([join [lmap x $a {q $x}] {, }]) \{\n"
            foreach c $b { append t [lw $c "$ind    "] }
            return "$t$ind\}\n"
        }
    }
}
proc libtext {tree} { join [lmap n $tree {lw $n ""}] "" }
# A matcher: {kind name ?sel?}; sel "k=v" matches a group whose attribute k is v, else its first argument.
proc matches {n m} {
    lassign $m kind name sel
    if {[lindex $n 0] ne $kind || [lindex $n 1] ne $name} { return 0 }
    if {$sel eq ""} { return 1 }
    if {[regexp {^([a-z_]+)=(.*)$} $sel -> k v]} { return [expr {[lib::attr $n $k] eq $v}] }
    expr {[lindex $n 2 0] eq $sel}
}
# Apply FN (a lambda on the node) to the node at PATH under group N; a missing last {s name} is added.
proc upd {n path fn} {
    if {![llength $path]} { return [apply $fn $n] }
    set kids [lindex $n 3]
    for {set k 0} {$k < [llength $kids]} {incr k} {
        if {[matches [lindex $kids $k] [lindex $path 0]]} {
            lset n 3 $k [upd [lindex $kids $k] [lrange $path 1 end] $fn]
            return $n
        }
    }
    if {[llength $path] == 1 && [lindex $path 0 0] eq "s"} {
        lset n 3 [concat $kids [list [apply $fn [list s [lindex $path 0 1] ""]]]]
        return $n
    }
    error "no [lindex $path 0] under [lrange $n 0 2]"
}
# Edit the cell group of a parsed file.
proc cellupd {tree cell path fn} {
    set lib [lindex $tree 0]
    set kids [lindex $lib 3]
    for {set k 0} {$k < [llength $kids]} {incr k} {
        if {[matches [lindex $kids $k] [list g cell $cell]]} {
            lset lib 3 $k [upd [lindex $kids $k] $path $fn]
            return [list $lib]
        }
    }
    error "no cell $cell"
}
proc setcell {i j x} { list {n} "set rows \[lindex \$n 2\]
    set r \[split \[lindex \$rows $i\] ,\]
    lset r $j [format %.12g $x]
    lset n 2 $i \[join \[lmap v \$r {string trim \$v}\] {, }\]
    set n" }
proc setattr {x} { list {n} "lset n 2 [format %.12g $x]; set n" }

# Where a verbose item of libcheck lives in the Liberty: {path setter-args unit}.
proc locate {entry what} {
    if {[regexp {^(\S+) -> (\S+) (cell_rise|cell_fall|rise_transition|fall_transition) \[(\d+),(\d+)\]} $what -> in out t i j]} {
        return [list [list [list g pin $out] [list g timing related_pin=$in] [list g $t] {c values}] [list $i $j] 1e-9]
    }
    if {[regexp {^(\S+) -> (\S+) (rise|fall)_power \[(\d+),(\d+)\]} $what -> in out e i j]} {
        return [list [list [list g pin $out] [list g internal_power related_pin=$in] [list g ${e}_power] {c values}] [list $i $j] 1e-12]
    }
    if {[regexp {^(\S+) (rise|fall)_power \[(\d+)\]} $what -> in e i]} {
        return [list [list [list g pin $in] {g internal_power} [list g ${e}_power] {c values}] [list 0 $i] 1e-12]
    }
    if {[regexp {^(\S+) (rise_capacitance|fall_capacitance|capacitance)$} [lindex [split $what :] 0] -> in a]} {
        return [list [list [list g pin $in] [list s $a]] {} 1e-12]
    }
    if {[regexp {^leakage when (\S+)} $what -> w]} { return [list [list [list g leakage_power when=$w] {s value}] {} 1e-9] }
    if {[string match cell_leakage_power* $what]} { return [list {{s cell_leakage_power}} {} 1e-9] }
    if {$entry eq "max_capacitance" && [regexp {^(\S+): slowest transition} $what -> out]} {
        return [list [list [list g pin $out] {s max_transition}] {} 1e-9]
    }
    error "cannot place '$what'"
}
# A copy of TREE with each item {entry what} set to X (SI), written to FILE.
proc damaged {tree cell items file} {
    foreach it $items {
        lassign $it entry what x
        lassign [locate $entry $what] path ij unit
        set fn [expr {[llength $ij] ? [setcell {*}$ij [expr {$x / $unit}]] : [setattr [expr {$x / $unit}]]}]
        set tree [cellupd $tree $cell $path $fn]
    }
    file mkdir [file dirname $file]
    set f [open $file w]; puts -nonewline $f [libtext $tree]; close $f
    return $file
}
# libcheck --measured --verbose: dict {entry what} -> {ok sim lib}, and the entry verdict lines.
proc items {lib measured} {
    lassign [run tclsh tcl/libcheck.tcl --lib $lib --measured $measured --verbose 1] rc out
    set r {}
    foreach {- ok entry what sim lb} [regexp -all -inline -line {^  (pass|FAIL) (\S+) (.*) \| sim=(\S*) lib=(\S*)$} $out] {
        # An item is named by what it checks, not by the figures that follow.
        regsub {: (Liberty|not measured|Liberty has no value).*$} $what "" what
        dict set r [list $entry $what] [list [expr {$ok eq "pass"}] $sim $lb]
    }
    list $r $out
}
proc entry_ok {out e} { regexp -line "^$e\\s+pass" $out }

# ---- damaged copies of the committed nand2_1 Liberty ----------------------------------------------
set cell nand2_1
set lib views/$cell/${cell}__$tt.lib
set meas build/$cell/libcheck/$tt/measured.txt
set d build/libcheck/damaged
if {![file exists $meas] || ![file exists $lib]} {
    fail libcheck.damaged "$meas or $lib missing: make -f lab.mk LAB=$cell libcheck"
    exit 0
}
file mkdir $d
set tree [lib::load $lib]
lassign [items $lib $meas] base out
foreach e {cell_rise cell_fall timing_sense} {
    vcheck libcheck.damaged.baseline.$e {[entry_ok $out $e]} "the committed $lib fails $e: [lindex [regexp -inline -line "^$e .*" $out] 0]"
}
# A factor of 2: the whole A -> Y cell_fall table doubled.
set t2 [cellupd $tree $cell {{g pin Y} {g timing related_pin=A} {g cell_fall} {c values}} {{n} {
    lset n 2 [lmap row [lindex $n 2] { join [lmap v [split $row ,] {format %.10f [expr {2 * [string trim $v]}]}] {, } }]
    set n }}]
set f [open $d/doubled.lib w]; puts -nonewline $f [libtext $t2]; close $f
lassign [items $d/doubled.lib $meas] - out
vcheck libcheck.damaged.cell_fall_doubled {![entry_ok $out cell_fall] && [entry_ok $out cell_rise]} [lindex [regexp -inline -line {^cell_fall .*} $out] 0]
# A swapped edge: A -> Y's cell_rise and cell_fall tables trade places.
set t2 [cellupd $tree $cell {{g pin Y} {g timing related_pin=A}} {{n} {
    set kids [lindex $n 3]
    set kids [lmap c $kids { expr {[lindex $c 0] eq "g" && [lindex $c 1] in {cell_rise cell_fall} ? [lreplace $c 1 1 [expr {[lindex $c 1] eq "cell_rise" ? "cell_fall" : "cell_rise"}]] : $c} }]
    lset n 3 $kids
    set n }}]
set f [open $d/swapped_edge.lib w]; puts -nonewline $f [libtext $t2]; close $f
lassign [items $d/swapped_edge.lib $meas] - out
vcheck libcheck.damaged.rise_fall_swapped {![entry_ok $out cell_rise] && ![entry_ok $out cell_fall]} [regexp -all -inline -line {^cell_(rise|fall) .*} $out]
# A swapped sense.
set t2 [cellupd $tree $cell {{g pin Y} {g timing related_pin=A} {s timing_sense}} {{n} {lset n 2 positive_unate; set n}}]
set f [open $d/swapped_sense.lib w]; puts -nonewline $f [libtext $t2]; close $f
lassign [items $d/swapped_sense.lib $meas] - out
vcheck libcheck.damaged.sense_swapped {![entry_ok $out timing_sense]} [lindex [regexp -inline -line {^timing_sense .*} $out] 0]
# The round trip itself changes nothing.
set f [open $d/same.lib w]; puts -nonewline $f [libtext $tree]; close $f
lassign [items $d/same.lib $meas] same -
vcheck libcheck.damaged.round_trip {$same eq $base} "the rewritten copy of $lib checks differently"

# The max_capacitance item needs the output's max_transition (char.tcl may not write it yet): a base
# copy with rule(max_transition) on every output, for that item's cases.
set treemt $tree
foreach p [lib::find [lib::cell $tree] g pin] {
    if {[lib::attr $p direction] eq "output"} { set treemt [cellupd $treemt $cell [list [list g pin [lindex $p 2 0]] {s max_transition}] [setattr $::rule(max_transition)]] }
}
lassign [items [damaged $treemt $cell {} $d/with_max_transition.lib] $meas] basemt -
dict for {k v} $basemt { if {[lindex $k 0] eq "max_capacitance"} { dict set base $k $v } }

# A factor of 2 on one item of every entry type with figures: at the simulated value it passes,
# at twice (or half, for max_transition's slew limit) it fails.
set picks {}
dict for {k v} $base {
    lassign $k e what
    lassign $v ok sim lb
    if {[string is double -strict $sim] && $sim != 0 && ![dict exists $picks $e] && ![catch {locate $e $what}]} { dict set picks $e [list $what $sim] }
}
foreach e {cell_rise cell_fall rise_transition fall_transition rise_capacitance fall_capacitance capacitance
        leakage_power cell_leakage_power internal_power input_internal_power max_capacitance} {
    if {![dict exists $picks $e]} { fail libcheck.factor2.$e "no $e item with a simulated value"; continue }
    lassign [dict get $picks $e] what sim
    set k [expr {$e eq "max_capacitance" ? 0.5 : 2.0}]
    set t [expr {$e eq "max_capacitance" ? $treemt : $tree}]
    lassign [items [damaged $t $cell [list [list $e $what $sim]] $d/f2_${e}_at.lib] $meas] r1 -
    lassign [items [damaged $t $cell [list [list $e $what [expr {$k * $sim}]]] $d/f2_$e.lib] $meas] r2 -
    set a [dict get $r1 [list $e $what]]; set b [dict get $r2 [list $e $what]]
    puts "# factor2 $e: $what, simulated $sim"
    vcheck libcheck.factor2.$e {[lindex $a 0] && ![lindex $b 0]} "$what: at the simulated value [lindex $a 0], at x$k [lindex $b 0]"
}

# A min taken for a max: aoi21_1's B1 -> Y cell_rise table holding the fastest of B1's three vectors
# at every point libcheck checks (char.tcl --pick fastest does the same to a whole table; see 30_sim).
set m21 build/aoi21_1/libcheck/$tt/measured.txt
set l21 views/aoi21_1/aoi21_1__$tt.lib
if {![file exists $m21] || ![file exists $l21]} {
    fail libcheck.damaged.fastest_vector "$m21 or $l21 missing: make -f lab.mk LAB=aoi21_1 libcheck"
} else {
    set mrec {}
    foreach line [split [readfile $m21] \n] { if {[lindex $line 0] eq "arc"} { dict set mrec [lindex $line 1] [lindex $line 2] } }
    lassign [items $l21 $m21] b21 out
    vcheck libcheck.damaged.fastest_vector.baseline {[entry_ok $out cell_rise]} [lindex [regexp -inline -line {^cell_rise .*} $out] 0]
    set t21 [lib::load $l21]
    set ch {}
    set n 0
    dict for {k v} $b21 {
        lassign $k e what
        if {$e ne "cell_rise" || ![regexp {^B1 -> Y cell_rise \[(\d+),(\d+)\]} $what -> i j]} continue
        lassign [lib::table [lib::cell $t21] Y B1 cell_rise] i1 i2
        set s [format %.6e [expr {[lindex $i1 $i] * 1e-9}]]; set c [format %.6e [expr {[lindex $i2 $j] * 1e-12}]]
        set fast ""
        dict for {key f} $mrec {
            lassign $key in out vec ks kc
            if {$in eq "B1" && $ks eq $s && $kc eq $c && ($fast eq "" || [dict get $f cell_rise] < $fast)} { set fast [dict get $f cell_rise] }
        }
        lappend ch [list cell_rise $what $fast]
        incr n
    }
    lassign [items [damaged $t21 aoi21_1 $ch $d/aoi21_fastest.lib] $m21] - out
    vcheck libcheck.damaged.fastest_vector {$n > 0 && ![entry_ok $out cell_rise]} "$n points set: [lindex [regexp -inline -line {^cell_rise .*} $out] 0]"
}

# The documented point's choice taken for every point: bridge5_1's delay and transition tables each
# holding, at every point libcheck checks, the vector slowest at the documented point (what char.tcl
# wrote before rule(arc_vector) asked for the slowest at every point). Every point where another
# vector is slower by more than the timing tolerance must fail, and only those.
set m5 build/bridge5_1/libcheck/$tt/measured.txt
set l5 views/bridge5_1/bridge5_1__$tt.lib
if {![file exists $m5] || ![file exists $l5]} {
    fail libcheck.damaged.docpoint_vector "$m5 or $l5 missing: make -f lab.mk LAB=bridge5_1 libcheck"
} else {
    set mrec {}
    foreach line [split [readfile $m5] \n] { if {[lindex $line 0] eq "arc"} { dict set mrec [lindex $line 1] [lindex $line 2] } }
    lassign [items $l5 $m5] b5 out
    set tnames {cell_rise cell_fall rise_transition fall_transition}
    set okbase 1
    foreach e $tnames { if {![entry_ok $out $e]} { set okbase 0 } }
    vcheck libcheck.damaged.docpoint_vector.baseline {$okbase} [regexp -all -inline -line {^(cell|rise|fall)_\S+ .*} $out]
    set t5 [lib::load $l5]
    lassign [dict get $::rule(libcheck_tolerance) timing] rel abs
    set ch {}; set want {}
    dict for {k v} $b5 {
        lassign $k e what
        if {$e ni $tnames || ![regexp {^(\S+) -> (\S+) \S+ \[(\d+),(\d+)\]} $what -> in y i j]} continue
        lassign [lib::table [lib::cell $t5] $y $in $e] i1 i2
        lassign [lib::point $i1 $i2] pi pj
        set f [list [format %.6e [expr {[lindex $i1 $i] * 1e-9}]] [format %.6e [expr {[lindex $i2 $j] * 1e-12}]]]
        set dp [list [format %.6e [expr {[lindex $i1 $pi] * 1e-9}]] [format %.6e [expr {[lindex $i2 $pj] * 1e-12}]]]
        set edge [expr {[string match *rise* $e] ? "rise" : "fall"}]
        # The vector slowest at the documented point for this edge, and the slowest here.
        set dv ""; set mx ""
        dict for {key fg} $mrec {
            lassign $key kin kout vec ks kc
            if {$kin ne $in || $kout ne $y} continue
            if {[list $ks $kc] eq $dp && ($dv eq "" || [dict get $fg cell_$edge] > $dx)} { set dv $vec; set dx [dict get $fg cell_$edge] }
            if {[list $ks $kc] eq $f && ($mx eq "" || [dict get $fg $e] > $mx)} { set mx [dict get $fg $e] }
        }
        set x [dict get $mrec [list $in $y $dv {*}$f] $e]
        lappend ch [list $e $what $x]
        if {abs($mx - $x) > max($rel * abs($mx), $abs)} { lappend want [list $e $what] }
    }
    lassign [items [damaged $t5 bridge5_1 $ch $d/bridge5_docpoint.lib] $m5] r5 -
    set got [lmap {k v} $r5 { expr {[lindex $k 0] in $tnames && ![lindex $v 0] ? $k : [continue]} }]
    vcheck libcheck.damaged.docpoint_vector {[llength $want] > 0 && [lsort $got] eq [lsort $want]} \
        "[llength $ch] points set to the documented point's vector, [llength $want] of them beyond tolerance of the slowest: want failing [lsort $want], got [lsort $got]"
}

# ---- boundary cases: each tolerance just past and just inside its limit, above and below, on its
# relative and its absolute part ---------------------------------------------------------------------
# An item of each class in each regime: relative (rel x |sim| well above abs) and absolute (well
# below). A class with no item in a regime gets one from a copy of the measurement with that
# class's figures scaled (the comparison is what is tested, not the bench).
set classes {
    timing         {cell_rise cell_fall rise_transition fall_transition}
    capacitance    {rise_capacitance fall_capacitance capacitance}
    leakage        {leakage_power cell_leakage_power}
    internal_power {internal_power input_internal_power}
}
# Scale FIELDs of record kind KIND in a measurement copy.
proc scaled {meas out kind fields k} {
    set t ""
    foreach line [split [readfile $meas] \n] {
        if {[lindex $line 0] eq $kind} {
            set v [lindex $line end]
            foreach fd $fields { if {[dict exists $v $fd] && [string is double -strict [dict get $v $fd]]} { dict set v $fd [expr {$k * [dict get $v $fd]}] } }
            set line [lreplace $line end end $v]
        }
        append t $line \n
    }
    set f [open $out w]; puts -nonewline $f $t; close $f
    return $out
}
proc pick {items es regime rel abs} {
    set best ""
    dict for {k v} $items {
        lassign $k e what
        lassign $v ok sim lb
        if {$e ni $es || ![string is double -strict $sim] || [catch {locate $e $what}]} continue
        set r [expr {$rel * abs($sim)}]
        if {$regime eq "relative" ? $r > 1.5 * $abs : $r < $abs / 1.5} {
            if {$best eq "" || ($regime eq "relative" ? abs($sim) > $bs : abs($sim) < $bs)} { set best [list $e $what $sim]; set bs [expr {abs($sim)}] }
        }
    }
    return $best
}
set synth {
    capacitance    {arc {charge_rise charge_fall}}
    leakage        {leak power}
    internal_power {quiet {energy_rise energy_fall}}
    timing         {arc {cell_rise cell_fall rise_transition fall_transition}}
}
foreach {class es} $classes {
    lassign [dict get $::rule(libcheck_tolerance) $class] rel abs
    foreach regime {relative absolute} {
        set m $meas
        set its $base
        set it [pick $its $es $regime $rel $abs]
        if {$it eq ""} {
            # Scale the class's figures so that the smallest (absolute) or largest (relative) lands in the regime.
            lassign [dict get $synth $class] kind fields
            set k [expr {$regime eq "absolute" ? 0.01 : 100.0}]
            set m [scaled $meas $d/measured_${class}_$regime.txt $kind $fields $k]
            lassign [items $lib $m] its -
            set it [pick $its $es $regime $rel $abs]
            set note " (measurement scaled x$k)"
        } else { set note "" }
        if {$it eq ""} { fail libcheck.bound.$class.$regime "no $class item in the $regime regime"; continue }
        lassign $it e what sim
        set lim [expr {max($rel * abs($sim), $abs)}]
        puts "# bound $class $regime: $e $what$note, simulated $sim, limit $lim"
        foreach side {above below} sg {1 -1} {
            foreach where {past inside} f {1.01 0.99} {
                set x [expr {$sim + $sg * $f * $lim}]
                lassign [items [damaged $tree $cell [list [list $e $what $x]] $d/b_${class}_${regime}_${side}_$where.lib] $m] r -
                set got [expr {[dict exists $r [list $e $what]] ? [lindex [dict get $r [list $e $what]] 0] : "missing"}]
                set want [expr {$where eq "inside"}]
                vcheck libcheck.bound.$class.$regime.$side.$where {$got eq $want} \
                    "$e $what$note: simulated $sim, Liberty $x (limit $lim): [expr {$got ? "passes" : "fails"}]"
            }
        }
    }
}
# max_capacitance: the slowest transition at max_capacitance against max_transition. Below the
# transition by just past the limit fails, just inside passes; above it passes only where
# max_capacitance is not the last load index within the limit (at the last index, being below the
# slew limit is enough).
set it ""
dict for {k v} $base { if {[lindex $k 0] eq "max_capacitance" && [string is double -strict [lindex $v 1]]} { set it [list [lindex $k 1] [lindex $v 1]] } }
if {$it eq ""} {
    fail libcheck.bound.max_capacitance "no max_capacitance item with a simulated transition"
} else {
    lassign $it what sim
    lassign [dict get $::rule(libcheck_tolerance) timing] rel abs
    set lim [expr {max($rel * abs($sim), $abs)}]
    set last [string match "*the last load index*" $what]
    puts "# bound max_capacitance: $what, slowest transition $sim, limit $lim"
    foreach side {above below} sg {1 -1} {
        foreach where {past inside} f {1.01 0.99} {
            set x [expr {$sim + $sg * $f * $lim}]
            lassign [items [damaged $treemt $cell [list [list max_capacitance $what $x]] $d/b_maxcap_${side}_$where.lib] $meas] r -
            set got [lindex [dict get $r [list max_capacitance $what]] 0]
            set want [expr {$where eq "inside" || ($side eq "above" && $last)}]
            vcheck libcheck.bound.max_capacitance.$side.$where {$got eq $want} "$what: slowest transition $sim s, max_transition $x s: [expr {$got ? "passes" : "fails"}]"
        }
    }
}

# ---- the datasheet: a printed figure 10 % off is caught, and the rest still pass ------------------
set ds views/$cell/datasheet.txt
set ms [lmap c $corners {format build/%s/libcheck/%s/measured.txt $cell $c}]
set ks [lmap c $corners {format build/%s/libcheck/kit_%s/measured.txt $cell $c}]
proc dsitems {file ms ks} {
    lassign [run tclsh tcl/libcheck.tcl --datasheet $file --measured $ms --kitmeasured $ks --verbose 1] rc out
    set r {}
    foreach {- ok what} [regexp -all -inline -line {^  (pass|FAIL) datasheet (.*?): printed .*$} $out] { dict set r $what [expr {$ok eq "pass"}] }
    return $r
}
set text [readfile $ds]
if {![regexp -line -indices {^\S+\s+\S+->\S+\s+cell_rise\s+([0-9.]+)} $text - at]} {
    fail libcheck.datasheet.damaged "no cell_rise row in $ds"
} else {
    set v [string range $text {*}$at]
    set bad [string replace $text {*}$at [format %.4f [expr {$v * 1.1}]]]
    set f [open $d/datasheet.txt w]; puts -nonewline $f $bad; close $f
    set good [dsitems $ds $ms $ks]
    set dmg [dsitems $d/datasheet.txt $ms $ks]
    regexp -line {^(\S+)\s+(\S+)\s+cell_rise\s+[0-9.]+} $text - corner arc
    set key "$corner ours $arc cell_rise"
    set others [lmap {k ok} $dmg { expr {$k ne $key && $ok != [dict get $good $k] ? $k : [continue]} }]
    vcheck libcheck.datasheet.figure_10pct_off {[dict exists $good $key] && [dict get $good $key] && [dict exists $dmg $key] && ![dict get $dmg $key] && ![llength $others]} \
        "$key: as printed [expr {[dict exists $good $key] ? [dict get $good $key] : "missing"}], 10 % off [expr {[dict exists $dmg $key] ? [dict get $dmg $key] : "missing"}]; others changed: $others"
}
