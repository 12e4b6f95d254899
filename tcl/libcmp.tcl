# libcmp.tcl: compare two Liberty files, and the Liberty reader every dulab script shares.
#   tclsh tcl/libcmp.tcl COMMITTED.lib REGENERATED.lib   -> exit 0 same, 1 mismatches, 2 bad input
# Same means: identical structure (groups, their names and keys, attribute names, table sizes) and
# every number within rule(lib_tolerance) of the committed one (1 % of the committed value, so the
# limit is the same distance above and below it). The absolute part of the tolerance
# (0.5 ps) is a time, so it applies to timing tables only; other numbers (caps, leakage, power, area)
# get the relative part alone, plus equality for both-zero.
#
# Sourced by the others for lib::parse, lib::cell, lib::table, lib::point.
# A node is {g name args children} | {c name args} | {s name value}.

namespace eval lib {}

proc lib::tokens {text} {
    # Comments and line continuations carry nothing the comparison or the readers need.
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    regexp -all -inline {"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+} $text
}

proc lib::parse {text} {
    set toks [lib::tokens $text]
    set i 0
    set nodes [lib::body toks i]
    return $nodes
}

proc lib::unq {t} { expr {[string index $t 0] eq "\"" ? [string range $t 1 end-1] : $t} }

proc lib::body {tv iv} {
    upvar 1 $tv toks $iv i
    set out {}
    set n [llength $toks]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} { incr i; return $out }
        if {$t eq ";"} { incr i; continue }
        set name $t
        incr i
        set t [lindex $toks $i]
        if {$t eq ":"} {
            incr i
            set val {}
            while {$i < $n && [lindex $toks $i] ni {; \}}} { lappend val [lib::unq [lindex $toks $i]]; incr i }
            if {[lindex $toks $i] eq ";"} { incr i }
            lappend out [list s $name [join $val " "]]
        } elseif {$t eq "("} {
            incr i
            set args {}
            while {$i < $n && [lindex $toks $i] ne ")"} {
                set a [lindex $toks $i]
                if {$a ne ","} { lappend args [lib::unq $a] }
                incr i
            }
            incr i
            if {[lindex $toks $i] eq "\{"} {
                incr i
                lappend out [list g $name $args [lib::body toks i]]
            } else {
                if {[lindex $toks $i] eq ";"} { incr i }
                lappend out [list c $name $args]
            }
        } else {
            error "Liberty syntax near token [expr {$i-1}] '$name $t'"
        }
    }
    return $out
}

proc lib::load {file} {
    set f [open $file]; set text [read $f]; close $f
    lib::parse $text
}

# The kit's files are 13 MB: cut the one cell's group out by brace matching before parsing,
# which takes milliseconds where a whole-file parse in Tcl takes minutes.
proc lib::kit_cell {file cell} {
    set f [open $file]; set text [read $f]; close $f
    set at [string first "cell (\"$cell\")" $text]
    if {$at < 0} { error "$file: no cell $cell" }
    set open [string first "\{" $text $at]
    set depth 0
    set n [string length $text]
    for {set k $open} {$k < $n} {incr k} {
        set ch [string index $text $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
    }
    lindex [lib::parse [string range $text $at $k]] 0
}

# Children of a group node, filtered by kind and name.
proc lib::find {node kind name} {
    set r {}
    foreach c [lindex $node 3] { if {[lindex $c 0] eq $kind && [lindex $c 1] eq $name} { lappend r $c } }
    return $r
}
proc lib::attr {node name {default ""}} {
    foreach c [lib::find $node s $name] { return [lindex $c 2] }
    return $default
}
# The cell group: from a parsed file (library at top) or a kit_cell result.
proc lib::cell {tree {name ""}} {
    if {[lindex $tree 0] eq "g" && [lindex $tree 1] eq "cell"} { return $tree }
    foreach lib $tree {
        foreach c [lib::find $lib g cell] {
            if {$name eq "" || [lindex $c 2 0] eq $name} { return $c }
        }
    }
    error "no cell $name"
}
# {index_1 index_2 values(rows)} of table TYPE (cell_rise ...) for output OUT related to IN.
proc lib::table {cell out in type} {
    foreach pin [lib::find $cell g pin] {
        if {[lindex $pin 2 0] ne $out} continue
        foreach tm [lib::find $pin g timing] {
            if {[lib::attr $tm related_pin] ne $in} continue
            foreach t [lib::find $tm g $type] {
                set r {}
                foreach k {index_1 index_2} { lappend r [lib::nums [lindex [lib::find $t c $k] 0 2]] }
                set rows {}
                foreach row [lindex [lib::find $t c values] 0 2] { lappend rows [lib::nums $row] }
                lappend r $rows
                return $r
            }
        }
    }
    error "no $type table for $in -> $out"
}
# The index grid of a cell: index_1 and index_2 of its first cell_rise table, whatever its pins
# are called (a lab may borrow the grid of a kit cell with other pin names).
proc lib::grid {cell} {
    foreach pin [lib::find $cell g pin] {
        foreach tm [lib::find $pin g timing] {
            return [lrange [lib::table $cell [lindex $pin 2 0] [lib::attr $tm related_pin] cell_rise] 0 1]
        }
    }
    error "no timing table"
}
proc lib::nums {args} {
    set r {}
    foreach a [join $args] { foreach x [split $a ", "] { if {$x ne ""} { lappend r $x } } }
    return $r
}
# The one documented table point used by Verilog specify, sim, resim and datasheet:
# the index nearest 0.1 ns input slew and nearest 0.005 pF load (linear distance).
# It is interior on both kit grids (tt: 0.1225 ns, 0.00347 pF; ss: 0.0794 ns, 0.00409 pF).
proc lib::nearest {list x} {
    set best 0
    for {set k 0} {$k < [llength $list]} {incr k} {
        if {abs([lindex $list $k]-$x) < abs([lindex $list $best]-$x)} { set best $k }
    }
    return $best
}
proc lib::point {idx1 idx2} { list [lib::nearest $idx1 0.1] [lib::nearest $idx2 0.005] }

# ---- comparison ------------------------------------------------------------------------------
proc lib::key {node} {
    if {[lindex $node 0] ne "g"} { return [lindex $node 1] }
    # Groups that repeat without a name are told apart by what they relate to.
    set k "[lindex $node 1]([join [lindex $node 2] ,])"
    foreach a {related_pin when} { set v [lib::attr $node $a]; if {$v ne ""} { append k " $a=$v" } }
    return $k
}
proc lib::within {a b timing} {
    lassign $::rule(lib_tolerance) rel abs
    set tol [expr {$rel * abs($a)}]
    if {$timing} { set tol [expr {max($tol, $abs / $::lib_time_unit)}] }
    expr {abs($a - $b) <= $tol}
}
proc lib::isnum {x} { string is double -strict $x }

proc lib::compare {path a b timing} {
    set bad {}
    set ka {}; set kb {}
    foreach c [lindex $a 3] { dict lappend ka "[lindex $c 0] [lib::key $c]" $c }
    foreach c [lindex $b 3] { dict lappend kb "[lindex $c 0] [lib::key $c]" $c }
    foreach k [lsort -unique [concat [dict keys $ka] [dict keys $kb]]] {
        if {![dict exists $ka $k]} { lappend bad "$path: only in second: $k"; continue }
        if {![dict exists $kb $k]} { lappend bad "$path: only in first: $k"; continue }
        set la [dict get $ka $k]; set lb [dict get $kb $k]
        if {[llength $la] != [llength $lb]} { lappend bad "$path: $k appears [llength $la] vs [llength $lb] times"; continue }
        foreach x $la y $lb {
            set kind [lindex $x 0]
            set p "$path/[lrange $k 1 end]"
            if {$kind eq "g"} {
                set t [expr {$timing || [lindex $x 1] in {cell_rise cell_fall rise_transition fall_transition}}]
                lappend bad {*}[lib::compare $p $x $y $t]
            } else {
                set va [lindex $x 2]; set vb [lindex $y 2]
                if {$kind eq "c"} {
                    # Rows of a table are the arguments: their count is part of the table size.
                    if {[llength $va] != [llength $vb]} { lappend bad "$p: [llength $va] rows vs [llength $vb]"; continue }
                    set va [join $va ,]; set vb [join $vb ,]
                }
                lappend bad {*}[lib::values $p $va $vb $timing]
            }
        }
    }
    return $bad
}
proc lib::values {p va vb timing} {
    set na [lib::nums $va]; set nb [lib::nums $vb]
    set allnum 1
    foreach x [concat $na $nb] { if {![lib::isnum $x]} { set allnum 0; break } }
    if {!$allnum || ![llength $na]} {
        return [expr {$va eq $vb ? {} : [list "$p: '$va' vs '$vb'"]}]
    }
    if {[llength $na] != [llength $nb]} { return [list "$p: [llength $na] numbers vs [llength $nb]"] }
    set bad {}
    set k 0
    foreach x $na y $nb {
        if {![lib::within $x $y $timing]} { lappend bad "$p\[$k\]: $x vs $y" }
        incr k
    }
    return $bad
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] .. rules.tcl]
    if {[llength $argv] != 2} { puts stderr "usage: tclsh libcmp.tcl A.lib B.lib"; exit 2 }
    foreach f $argv {
        if {![file readable $f]} { puts stderr "libcmp: cannot read $f: give two Liberty files"; exit 2 }
        if {[catch {lib::load $f} t]} { puts stderr "libcmp: $f: $t"; exit 2 }
        lappend trees $t
    }
    lassign $trees ta tb
    set unit [lib::attr [lindex $ta 0] time_unit 1ns]
    if {$unit ne "1ns" || [lib::attr [lindex $tb 0] time_unit 1ns] ne $unit} {
        puts stderr "libcmp: time_unit must be 1ns in both files"; exit 2
    }
    set ::lib_time_unit 1e-9
    set bad [lib::compare "" [list g top {} $ta] [list g top {} $tb] 0]
    foreach m $bad { puts "MISMATCH $m" }
    puts "libcmp: [llength $bad] mismatches"
    exit [expr {[llength $bad] ? 1 : 0}]
}
