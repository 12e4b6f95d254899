# File-level boundary cases: each view gate is given a copy of a committed file with one number
# moved just past its limit, on each side (must fail), and just inside (must pass). The limits come
# from rules.tcl and the files themselves; a margin here only says how far past "just past" is.
#   Liberty compare (tcl/libcmp.tcl): rule(lib_tolerance), relative and absolute, both ways.
#   Verilog specify (tcl/verilog.tcl --check): the last printed digit, both ways.
#   LEF (text compare of the signoff, tcl/lefcheck.tcl): one database unit, both ways.
#   Truth table (tcl/sim.tcl): an output one step past rule(logic_high) and rule(logic_low).
# Run folders under build/file_bounds/ (damaged copies are written there, never committed).
source [file join [file dirname [info script]] lib.tcl]
need_kit file_bounds
cd $::root
source tcl/libcmp.tcl
source tcl/magrects.tcl
set top [file normalize build/file_bounds]

# How far past (or short of) a limit a case sits, as a fraction of that limit's own width:
# a gate that had drifted by a thousandth of its tolerance fails one of the pairs.
set margin 0.001
# The truth-table cases move a level by this fraction of vdd past a threshold.
set step 0.005

proc spit {f text} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $text; close $h }

# Every number token of TEXT: dict value -> list of {start end}, the value in Tcl's canonical form
# (as the Liberty reader holds it); a token is unique when its value has one entry.
proc tokens {text} {
    set d [dict create]
    foreach r [regexp -all -indices -inline -- {-?[0-9]+\.[0-9]+(?:[eE][-+]?[0-9]+)?} $text] {
        dict lappend d [expr {double([string range $text {*}$r])}] $r
    }
    return $d
}
# TEXT with the one token of value V replaced by the number X, printed with at least as many
# decimals as it had.
proc replace1 {text toks v x} {
    lassign [lindex [dict get $toks [expr {double($v)}]] 0] s e
    set n [expr {[regexp {\.([0-9]+)} [string range $text $s $e] - dec] ? max(10, [string length $dec]) : 10}]
    string replace $text $s $e [format %.${n}f $x]
}
# Numbers of a Liberty tree by where they sit: {value group attr timing}, timing when a table group
# of delay or slew encloses the number (libcmp's own test of which numbers are times).
proc libnums {node {timing 0} {group ""}} {
    set r {}
    foreach c [lindex $node 3] {
        lassign $c kind name
        if {$kind eq "g"} {
            set t [expr {$timing || $name in {cell_rise cell_fall rise_transition fall_transition}}]
            lappend r {*}[libnums $c $t $name]
        } elseif {$kind eq "s"} {
            foreach x [lib::nums [lindex $c 2]] { if {[lib::isnum $x]} { lappend r [list $x $group $name $timing] } }
        } elseif {$kind eq "c" && $name eq "values"} {
            foreach x [lib::nums [join [lindex $c 2] ,]] { lappend r [list $x $group $name $timing] }
        }
    }
    return $r
}

# ---- Liberty: committed vs a regenerated copy with one number moved ----------------------------
lassign $::rule(lib_tolerance) rel abs_s
proc libcase {cell name lib text toks tok x want} {
    set f $::top/$cell/lib/$name.lib
    spit $f [replace1 $text $toks $tok $x]
    lassign [run tclsh tcl/libcmp.tcl $lib $f] rc out
    set n [expr {[regexp {libcmp: (\d+) mismatches} $out - n] ? $n : -1}]
    if {$want eq "fail"} {
        check $cell.bound.lib.$name {$rc == 1 && $n == 1} "libcmp gave exit $rc, $n mismatches for $tok -> [format %.10g $x]: [string range $out 0 300]"
    } else {
        check $cell.bound.lib.$name {$rc == 0} "libcmp gave exit $rc for $tok -> [format %.10g $x]: [string range $out 0 300]"
    }
}
# The four moves of value A against a limit of width D each way: past and inside, above and below.
# The relative limit is of the committed value A (libcmp: rel * |a|), the same width both ways.
proc libpairs {cell kind lib text toks tok dup ddown} {
    set a $tok
    foreach {side d sign} [list above $dup 1 below $ddown -1] {
        libcase $cell $kind.$side.past   $lib $text $toks $tok [expr {$a + $sign * $d * (1 + $::margin)}] fail
        libcase $cell $kind.$side.inside $lib $text $toks $tok [expr {$a + $sign * $d * (1 - $::margin)}] pass
    }
}

foreach cell [labs] {
    set corner [lindex [dict keys $::rule(corners)] 0]
    set lib views/$cell/${cell}__$corner.lib
    if {[catch {lib::load $lib} tree]} { fail $cell.bound.lib "$lib: $tree"; continue }
    set text [readfile $lib]
    set toks [tokens $text]
    set unit [lib::attr [lindex $tree 0] time_unit]
    if {$unit ne "1ns"} { fail $cell.bound.lib "$lib: time_unit $unit, libcmp takes 1ns"; continue }
    set abs [expr {$abs_s / 1e-9}]
    # Only a number printed once can be moved alone.
    set nums [lmap e [libnums [list g top {} $tree]] {
        expr {[llength [dict get $toks [expr {double([lindex $e 0])}]]] == 1 ? $e : [continue]}
    }]
    set timing [lsort -real -index 0 [lsearch -all -inline -index 3 $nums 1]]
    # A delay where the relative part rules (rel*a > abs), the largest; one where the absolute part
    # rules (rel*a < abs), the smallest.
    set big [lindex [lmap e $timing { expr {$rel * [lindex $e 0] > $abs * (1 + $margin) ? [lindex $e 0] : [continue]} }] end]
    set small [lindex [lmap e $timing { expr {$rel * [lindex $e 0] < $abs * (1 - $margin) && [lindex $e 0] > $abs ? [lindex $e 0] : [continue]} }] 0]
    if {$big eq ""} {
        fail $cell.bound.lib.timing_rel "$lib: no unique delay or slew above [expr {$abs / $rel}] ns"
    } else {
        libpairs $cell timing_rel $lib $text $toks $big [expr {$big * $rel}] [expr {$big * $rel}]
    }
    # A file may have no delay that small (bridge5_1's fastest is 0.08 ns): the absolute part is
    # then tested on the labs that have one, and at least one must.
    if {$small ne ""} {
        libpairs $cell timing_abs $lib $text $toks $small $abs $abs
        lappend abs_labs $cell
    }
    # Non-timing numbers take the relative part alone: each move here is far below 0.5 ps in size.
    foreach {kind where} {cap {pin capacitance} power {rise_power values fall_power values} leakage {cell cell_leakage_power}} {
        set cand [lsort -real -decreasing -index 0 [lmap e $nums {
            expr {[lindex $e 1] in [dict keys $where] && [dict get $where [lindex $e 1]] eq [lindex $e 2]
                  && [lindex $e 3] == 0 && [lindex $e 0] > 0 ? $e : [continue]}
        }]]
        if {![llength $cand]} { fail $cell.bound.lib.$kind "$lib: no unique positive number in [join $where { or }]"; continue }
        set a [lindex $cand 0 0]
        libpairs $cell $kind $lib $text $toks $a [expr {$a * $rel}] [expr {$a * $rel}]
    }
}

check bound.lib.timing_abs.some_lab {[info exists abs_labs]} \
    "no lab of [labs] has a unique delay or slew between [expr {$abs}] and [expr {$abs / $rel}] ns, where 0.5 ps rules"

# ---- Verilog specify: the last printed digit, up and down ---------------------------------------
foreach cell [labs] {
    set v views/$cell/$cell.v
    set lib views/$cell/${cell}__[lindex [dict keys $::rule(corners)] 0].lib
    set text [readfile $v]
    set specs [regexp -all -indices -inline {\(\w+\s*=>\s*\w+\)\s*=\s*\(\s*([-0-9.]+)\s*,\s*([-0-9.]+)\s*\)} $text]
    if {![llength $specs]} { fail $cell.bound.verilog "$v: no specify path"; continue }
    lassign [run tclsh tcl/verilog.tcl --check $v $lib] rc out
    check $cell.bound.verilog.committed {$rc == 0} "$out"
    # The first path's rise and the last path's fall, each one digit up and one down.
    foreach {which r} [list rise [lindex $specs 1] fall [lindex $specs end]] {
        set tok [string range $text {*}$r]
        set dec [string length [lindex [split $tok .] 1]]
        foreach {dir sign} {up 1 down -1} {
            set x [format %.${dec}f [expr {$tok + $sign * 10.0 ** -$dec}]]
            set f $::top/$cell/verilog/$which.$dir.v
            spit $f [string replace $text {*}$r $x]
            lassign [run tclsh tcl/verilog.tcl --check $f $lib] rc out
            check $cell.bound.verilog.$which.$dir {$rc == 1 && [regexp {verilog --check: 1 mismatches} $out]} \
                "$tok -> $x: exit $rc: $out"
        }
    }
}

# ---- LEF: one database unit ---------------------------------------------------------------------
# The file's own UNITS DATABASE MICRONS; a cell LEF written without one takes the tech LEF's that
# the block's flow reads it with (the platform's TECH_LEF).
proc dbu {lef} {
    if {[regexp {DATABASE\s+MICRONS\s+(\d+)} [readfile $lef] - n]} { return [list $n $lef] }
    regexp -line {PLATFORM\s*=\s*(\S+)} [readfile block/config.mk] - plat
    set pdir [file join $::env(FLOW_HOME) platforms $plat]
    regexp -line {TECH_LEF\s*=\s*\$\(PLATFORM_DIR\)/(\S+)} [readfile $pdir/config.mk] - tl
    if {[regexp {DATABASE\s+MICRONS\s+(\d+)} [readfile $pdir/$tl] - n]} { return [list $n $pdir/$tl] }
    error "no UNITS DATABASE MICRONS in $lef or $pdir/$tl"
}
foreach cell [labs] {
    set lef views/$cell/$cell.lef
    set regen build/$cell/views/$cell.lef
    set flat build/$cell/grade/${cell}_flat.mag
    set text [readfile $lef]
    if {[catch {dbu $lef} d]} { fail $cell.bound.lef "$d"; continue }
    lassign $d n from
    set u [expr {1.0 / $n}]
    set dec [expr {int(ceil(log10($n) - 1e-9))}]
    if {![file readable $regen] || ![file readable $flat]} { fail $cell.bound.lef "$regen or $flat missing: build $cell first"; continue }
    set rects [magrects::read $flat]
    # The first signal pin's first rectangle, and the first of its coordinates whose outward
    # 1-DBU strip no shape of that layer covers: moved out, the pin leaves its shape.
    set pick ""
    foreach {- pin body} [regexp -all -inline {PIN (\S+)\n(.*?)\n\s*END \1\n} $text] {
        if {![regexp {USE SIGNAL} $body]} continue
        if {![regexp -indices {LAYER (li1|met1) ;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+) ;} $body - lr x1 y1 x2 y2]} continue
        set layer [string range $body {*}$lr]
        set at [string first "PIN $pin\n" $text]
        set off [expr {$at + [string length "PIN $pin\n"]}]
        set r [lmap i [list $x1 $y1 $x2 $y2] { string range $body {*}$i }]
        lassign $r a1 b1 a2 b2
        set shapes [magrects::of $rects [expr {$layer eq "li1" ? "li" : "m1"}]]
        foreach {k sign strip} [list 2 1 [list $a2 $b1 [expr {$a2 + $u}] $b2] 0 -1 [list [expr {$a1 - $u}] $b1 $a1 $b2] \
                                    3 1 [list $a1 $b2 $a2 [expr {$b2 + $u}]] 1 -1 [list $a1 [expr {$b1 - $u}] $a2 $b1]] {
            if {[magrects::covered $strip $shapes] < 1e-9} {
                set idx [lindex [list $x1 $y1 $x2 $y2] $k]
                set pick [list $pin $layer $k $sign [expr {$off + [lindex $idx 0]}] [expr {$off + [lindex $idx 1]}]]
                break
            }
        }
        break
    }
    if {$pick eq ""} { fail $cell.bound.lef "$lef: no signal pin rectangle with an edge on its shape's boundary"; continue }
    lassign $pick pin layer k sign s e
    set tok [string range $text $s $e]
    set coord [lindex {x1 y1 x2 y2} $k]
    # The committed file: equal to the regenerated one and on its shapes.
    check $cell.bound.lef.committed.text {$text eq [readfile $regen]} "$lef differs from $regen"
    lassign [run tclsh tcl/lefcheck.tcl $lef $flat] rc out
    check $cell.bound.lef.committed.lefcheck {$rc == 0} "$out"
    foreach {dir dsign} {plus 1 minus -1} {
        set x [format %.${dec}f [expr {$tok + $dsign * $u}]]
        set f $::top/$cell/lef/$pin.$coord.$dir.lef
        set damaged [string replace $text $s $e $x]
        spit $f $damaged
        set outward [expr {$dsign == $sign}]
        # The signoff compares the committed LEF with the regenerated one as text.
        check $cell.bound.lef.$pin.$coord.$dir.text {$damaged ne [readfile $regen]} "$f equals $regen"
        lassign [run tclsh tcl/lefcheck.tcl $f $flat] rc out
        if {$outward} {
            check $cell.bound.lef.$pin.$coord.$dir.outward.lefcheck_fails {$rc == 1 && [string match "*$pin*off its shape*" $out]} \
                "$pin $coord $tok -> $x (1 DBU = $u um from $from) left its $layer shape, lefcheck: exit $rc $out"
        } else {
            check $cell.bound.lef.$pin.$coord.$dir.inward.lefcheck_passes {$rc == 0} \
                "$pin $coord $tok -> $x (inside its $layer shape), lefcheck: exit $rc $out"
        }
    }
}

# ---- Truth table: output levels one step past the logic thresholds ------------------------------
# A wrapper holds the extracted cell and drives the output pin from a behavioural source that
# scales or offsets the real output: high = vdd*(off + k), low = vdd*off for a cell that swings
# rail to rail. Its DC levels then sit one step from a threshold, on the side the case wants.
set cell [lindex [labs] 0]
set corner [lindex [dict keys $::rule(corners)] 0]
set net build/$cell/grade/$cell.rc.spice
set lh $::rule(logic_high); set ll $::rule(logic_low)
source labs/$cell/lab.tcl
set pinsl [concat $lab(inputs) $lab(outputs) $::rule(power_pins)]
if {![file readable $net]} {
    fail $cell.bound.truth "$net missing: build $cell first"
} elseif {[llength $lab(outputs)] != 1} {
    fail $cell.bound.truth "$cell has [llength $lab(outputs)] outputs: the wrapper takes one"
} else {
    set y $lab(outputs)
    # name {off k} want
    set cases [list \
        high.below [list 0 [expr {$lh - $step}]] fail \
        high.above [list 0 [expr {$lh + $step}]] pass \
        low.above  [list [expr {$ll + $step}] [expr {1 - $ll - $step}]] fail \
        low.below  [list [expr {$ll - $step}] [expr {1 - $ll + $step}]] pass]
    set w "* $cell with its output level moved, for tests/55_file_bounds (written by the test)\n"
    foreach {name ok want} $cases {
        lassign $ok off k
        set inner [lmap p $pinsl { expr {$p eq $y ? "${y}_core" : $p} }]
        append w ".subckt ${cell}_[string map {. _} $name] [join $pinsl]\n.include [file normalize $net]\n"
        append w "Xcore [join $inner] $cell\n"
        append w "Blevel $y VGND v = [format %.6g $off]*v(VPWR,VGND) + [format %.6g $k]*v(${y}_core,VGND)\n.ends\n"
    }
    set wrapper $top/truth/wrapper.spice
    spit $wrapper $w
    # Two decks at a time: each loads the models for a few seconds.
    set jobs {}
    foreach {name ok want} $cases { lappend jobs $name }
    set running {}
    set results [dict create]
    while {[llength $jobs] || [dict size $running]} {
        while {[llength $jobs] && [dict size $running] < 2} {
            set name [lindex $jobs 0]; set jobs [lrange $jobs 1 end]
            file delete -force $top/truth/$name
            dict set running $name [open "|tclsh tcl/sim.tcl --lab labs/$cell --netlist [list $wrapper] --subckt ${cell}_[string map {. _} $name] --corner $corner --out [list $top/truth/$name] 2>@1" r]
        }
        set name [lindex [dict keys $running] 0]
        set ch [dict get $running $name]
        set out [read $ch]
        set rc [expr {[catch {close $ch} err opts] ? [lindex [dict get $opts -errorcode] 2] : 0}]
        dict unset running $name
        dict set results $name [list $rc $out]
    }
    set vdd [dict get $::rule(corners) $corner vdd]
    foreach {name ok want} $cases {
        lassign [dict get $results $name] rc out
        set level [expr {[string match high* $name] ? [lindex $ok 0] + [lindex $ok 1] : [lindex $ok 0]}]
        set bad [regexp -all -inline -line {^vector .* FAIL$} $out]
        set what "$y at [format %.4f $level] vdd ([format %.4f [expr {$level * $vdd}]] V) against high > $lh vdd, low < $ll vdd"
        if {$want eq "fail"} {
            check $cell.bound.truth.$name.fails {$rc == 1 && [llength $bad] > 0} "$what: exit $rc, truth-table lines failing: [llength $bad]; [lrange [split $out \n] end-3 end]"
        } else {
            check $cell.bound.truth.$name.passes {$rc == 0} "$what: exit $rc: [join [lrange [split $out \n] 0 8] { | }]"
        }
    }
}
