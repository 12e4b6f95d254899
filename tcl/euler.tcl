# euler.tcl: plane graphs of a static CMOS complex gate, read from its SPICE subcircuit.
#   source tcl/euler.tcl ; euler::analyse NETLIST SUBCKT ?OUTPUT?  -> dict
#   tclsh tcl/euler.tcl NETLIST SUBCKT ?OUTPUT?                    -> "key value" lines
# A plane graph has nets as vertices and one edge per poly finger, labelled by its gate net.
# Plain Tcl 8.6: it is sourced by the grader and by tests alike.

namespace eval euler {
    variable rail_pd VGND
    variable rail_pu VPWR
    # The exact searches are bounded by a count of expanded states, so a result never
    # depends on machine speed; hitting the bound is an error, not a guess.
    variable max_iterations 2000000
    variable iterations 0
}

# ---- Netlist ------------------------------------------------------------------------------------

# Returns {pins PININFO-outputs devices}; each device {name d g s type count}, type n or p,
# count = m*nf (a finger is a poly column, which is what the Euler search places).
proc euler::read_subckt {file subckt} {
    if {![file readable $file]} {
        error "$file: cannot read the netlist; give an existing SPICE file (xschem -N or ext2spice output)"
    }
    set f [open $file]; set text [read $f]; close $f
    # SPICE continuation: a line starting with + belongs to the line before.
    set lines {}
    foreach l [split [string map {"\r" ""} $text] \n] {
        set t [string trim $l]
        if {[string index $t 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $t 1 end]"
        } else {
            lappend lines $t
        }
    }
    set inside 0; set found 0; set pins {}; set outs {}; set devs {}
    foreach t $lines {
        set w [regexp -all -inline {\S+} $t]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            set inside [string equal -nocase [lindex $w 1] $subckt]
            if {$inside} { set found 1; set pins [lrange $w 2 end] }
            continue
        }
        if {!$inside} continue
        if {$k eq ".ends"} { set inside 0; continue }
        # xschem writes the pin directions as a comment; it is the best word on the output.
        if {[string match -nocase {\*.PININFO} [lindex $w 0]]} {
            foreach p [lrange $w 1 end] {
                lassign [split $p :] pn dir
                if {[string equal -nocase $dir O]} { lappend outs $pn }
            }
            continue
        }
        if {![string match {[XxMm]*} $k] || [llength $w] < 6} continue
        set model [string tolower [lindex $w 5]]
        if {[string match *nfet* $model]} {
            set type n
        } elseif {[string match *pfet* $model]} {
            set type p
        } else continue
        set m 1; set nf 1
        foreach p [lrange $w 6 end] {
            lassign [split [string tolower $p] =] key val
            if {$key in {m mult}} { set m $val }
            if {$key eq "nf"} { set nf $val }
        }
        if {![string is integer -strict $m] || ![string is integer -strict $nf] || $m < 1 || $nf < 1} {
            error "$file: device [lindex $w 0] has m=$m nf=$nf; write whole numbers of at least 1"
        }
        lappend devs [list [lindex $w 0] [lindex $w 1] [lindex $w 2] [lindex $w 3] $type [expr {$m*$nf}]]
    }
    if {!$found} {
        error "$file: no .subckt $subckt; netlist the cell with xschem -N (top_is_subckt 1) or name the right subckt"
    }
    if {![llength $devs]} {
        error "$file: subckt $subckt has no nfet or pfet devices; check the schematic uses the sky130_fd_pr fets"
    }
    list $pins $outs $devs
}

# ---- Euler search -------------------------------------------------------------------------------

# Lower bound from degree parity: each connected component with edges needs max(1, odd/2) trails.
# The exact search must meet it per plane; the test compares the two.
proc euler::trail_bound {edges} {
    set deg {}; set parent {}
    foreach e $edges {
        lassign $e g a b
        dict incr deg $a; dict incr deg $b
        dict set parent $a $a; dict set parent $b $b
    }
    foreach e $edges {
        lassign $e g a b
        dict set parent [Find parent $a] [Find parent $b]
    }
    set odd {}
    dict for {v d} $deg {
        set r [Find parent $v]
        dict incr odd $r [expr {$d % 2}]
    }
    set trails 0
    dict for {r o} $odd { incr trails [expr {max(1, $o/2)}] }
    expr {$trails - 1}
}
proc euler::Find {pv v} {
    upvar 1 $pv p
    while {[dict get $p $v] ne $v} { set v [dict get $p $v] }
    return $v
}

# One plane's diffusion strip after placing a column.  End is the net the strip ends on,
# "" before any device (a new trail is free) or "|" after a gap (a new trail costs a break).
# Returns a list of {cost newEnd edgeIndex} choices for edge i of the plane.
proc euler::Moves {edges i end} {
    lassign [lindex $edges $i] g a b
    set out {}
    if {$end eq $a} { lappend out [list 0 $b $i] }
    if {$end eq $b && $a ne $b} { lappend out [list 0 $a $i] }
    # A fresh trail may still pay off when the continuing orientation ends on a bad net.
    set c [expr {$end eq "" ? 0 : 1}]
    lappend out [list $c $b $i] [list $c $a $i]
    return $out
}

# Edges equal in gate and nets are interchangeable; trying only the first one present
# removes factorial symmetry without losing any solution.
proc euler::Candidates {edges mask gate} {
    set seen {}; set out {}
    set n [llength $edges]
    for {set i 0} {$i < $n} {incr i} {
        if {!($mask & (1 << $i))} continue
        lassign [lindex $edges $i] g a b
        if {$gate ne "" && $g ne $gate} continue
        set key [list $g {*}[lsort [list $a $b]]]
        if {$key in $seen} continue
        lappend seen $key; lappend out $i
    }
    return $out
}

proc euler::Tick {} {
    variable iterations; variable max_iterations
    if {[incr iterations] > $max_iterations} {
        error "euler search passed $max_iterations states; the plane is larger than this search is meant for"
    }
}

# Fewest breaks for one plane alone: memoised exhaustive search over edge order and orientation.
proc euler::plane_search {edges {memo memo1}} {
    upvar #0 euler::$memo M
    array unset M
    set full [expr {(1 << [llength $edges]) - 1}]
    set cost [Solve1 $edges $full "" $memo]
    # Walk the memo to spell out one optimal order, breaks shown as |.
    set order {}; set mask $full; set end ""
    while {$mask} {
        lassign $M($mask,$end) c move
        lassign $move mc ne i
        if {$mc && $end ne ""} { lappend order | }
        lappend order [lindex $edges $i 0]
        set mask [expr {$mask & ~(1 << $i)}]; set end $ne
    }
    list $cost $order
}
proc euler::Solve1 {edges mask end {memo memo1}} {
    upvar #0 euler::$memo M
    if {!$mask} { return 0 }
    if {[info exists M($mask,$end)]} { return [lindex $M($mask,$end) 0] }
    Tick
    set best Inf; set bm {}
    foreach i [Candidates $edges $mask ""] {
        foreach mv [Moves $edges $i $end] {
            lassign $mv c ne
            if {$c >= $best} continue
            set t [expr {$c + [Solve1 $edges [expr {$mask & ~(1 << $i)}] $ne $memo]}]
            if {$t < $best} { set best $t; set bm $mv }
        }
    }
    set M($mask,$end) [list $best $bm]
    return $best
}

# Both planes under one gate order (straight poly columns through both).  A gate used k times
# in one plane and j in the other gets max(k,j) columns; a plane with no device in a column
# must stop its diffusion there (the poly would make a stray device), unless the column lies
# outside that plane's strip.  Cost = pull-down breaks + pull-up breaks.
proc euler::common_search {pd pu} {
    variable memo2; array unset memo2
    set cols {}
    foreach e [concat $pd $pu] { dict set cols [lindex $e 0] 0 }
    foreach g [dict keys $cols] {
        set k 0; set j 0
        foreach e $pd { if {[lindex $e 0] eq $g} { incr k } }
        foreach e $pu { if {[lindex $e 0] eq $g} { incr j } }
        dict set cols $g [expr {max($k, $j)}]
    }
    set cols [lsort -stride 2 -index 0 $cols]
    set st [list $cols [expr {(1 << [llength $pd]) - 1}] "" [expr {(1 << [llength $pu]) - 1}] ""]
    # Each plane alone can do no better, so the sum of the two single-plane optima bounds
    # every state from below; a state that meets its bound needs no further search.
    plane_search $pd memo_pd; plane_search $pu memo_pu
    set cost [Solve2 $pd $pu $st]
    set order {}; set pdc {}; set puc {}; set pdb 0; set pub 0
    while {[info exists memo2($st)] && [lindex $memo2($st) 1] ne ""} {
        lassign $memo2($st) c g m1 m2 st
        lappend order $g
        lappend pdc [Colname $pd $m1]; lappend puc [Colname $pu $m2]
        incr pdb [lindex $m1 0]; incr pub [lindex $m2 0]
    }
    list $cost $order $pdc $puc $pdb $pub
}
proc euler::Bound {pd pu st} {
    lassign $st cols m1 e1 m2 e2
    expr {[Solve1 $pd $m1 $e1 memo_pd] + [Solve1 $pu $m2 $e2 memo_pu]}
}
proc euler::Colname {edges m} {
    lassign $m c ne i
    expr {$i eq "" ? "-" : [lindex $edges $i 3]}
}
proc euler::Count {edges mask g} {
    set n 0
    for {set i 0} {$i < [llength $edges]} {incr i} {
        if {($mask & (1 << $i)) && [lindex $edges $i 0] eq $g} { incr n }
    }
    return $n
}
# Options for one plane in a column of gate g: place one of its g edges, or leave it empty
# if its remaining g edges still fit in the remaining g columns.
proc euler::Options {edges mask end g left} {
    set out {}
    foreach i [Candidates $edges $mask $g] {
        foreach mv [Moves $edges $i $end] { lappend out [concat $mv [list [expr {$mask & ~(1 << $i)}]]] }
    }
    if {[Count $edges $mask $g] < $left} {
        lappend out [list 0 [expr {$end eq "" ? "" : "|"}] "" $mask]
    }
    return $out
}
proc euler::Solve2 {pd pu st} {
    variable memo2
    if {[info exists memo2($st)]} { return [lindex $memo2($st) 0] }
    lassign $st cols m1 e1 m2 e2
    if {!$m1 && !$m2} { set memo2($st) {0 {}}; return 0 }
    Tick
    set best Inf; set rec {0 {}}
    set lb [Bound $pd $pu $st]
    dict for {g left} $cols {
        if {$best <= $lb} break
        if {!$left} continue
        set ncols [dict replace $cols $g [expr {$left - 1}]]
        set o1 [Options $pd $m1 $e1 $g $left]
        set o2 [Options $pu $m2 $e2 $g $left]
        foreach a $o1 {
            foreach b $o2 {
                set c [expr {[lindex $a 0] + [lindex $b 0]}]
                if {$c >= $best} continue
                set nst [list $ncols [lindex $a 3] [lindex $a 1] [lindex $b 3] [lindex $b 1]]
                if {$c + [Bound $pd $pu $nst] >= $best} continue
                set t [expr {$c + [Solve2 $pd $pu $nst]}]
                if {$t < $best} {
                    set best $t
                    set rec [list $t $g [lrange $a 0 2] [lrange $b 0 2] $nst]
                }
            }
        }
    }
    set memo2($st) $rec
    return $best
}

# ---- Planarity: Demoucron-Malgrange-Pertuiset on each biconnected block ---------------------------

proc euler::planar {edges} {
    # Loops and parallel edges never change planarity.
    set adj {}; set simple {}
    foreach e $edges {
        lassign $e a b
        if {$a eq $b} continue
        set k [lsort [list $a $b]]
        if {$k in $simple} continue
        lappend simple $k
        dict lappend adj $a $b; dict lappend adj $b $a
    }
    set nv [dict size $adj]
    if {$nv >= 3 && [llength $simple] > 3*$nv - 6} { return 0 }
    foreach block [Blocks $adj] {
        if {[llength $block] >= 3 && ![Dmp $block]} { return 0 }
    }
    return 1
}

# Biconnected blocks (Hopcroft-Tarjan with an edge stack); each block is a list of {a b}.
proc euler::Blocks {adj} {
    variable B_num; variable B_low; variable B_stack; variable B_out; variable B_t
    array unset B_num; array unset B_low
    set B_stack {}; set B_out {}; set B_t 0
    foreach v [lsort [dict keys $adj]] {
        if {![info exists B_num($v)]} { BlockDfs $adj $v "" }
    }
    return $B_out
}
proc euler::BlockDfs {adj v parent} {
    variable B_num; variable B_low; variable B_stack; variable B_out; variable B_t
    set B_num($v) [incr B_t]; set B_low($v) $B_t
    foreach w [dict get $adj $v] {
        if {![info exists B_num($w)]} {
            lappend B_stack [list $v $w]
            BlockDfs $adj $w $v
            set B_low($v) [expr {min($B_low($v), $B_low($w))}]
            if {$B_low($w) >= $B_num($v)} {
                set blk {}
                while 1 {
                    set e [lindex $B_stack end]; set B_stack [lrange $B_stack 0 end-1]
                    lappend blk $e
                    if {$e eq [list $v $w]} break
                }
                lappend B_out $blk
            }
        } elseif {$w ne $parent && $B_num($w) < $B_num($v)} {
            lappend B_stack [list $v $w]
            set B_low($v) [expr {min($B_low($v), $B_num($w))}]
        }
    }
}

# DMP on a 2-connected simple graph: grow an embedding from a cycle, each step adding a path of
# the fragment with fewest admissible faces; a fragment with none proves non-planarity.
proc euler::Dmp {block} {
    set adj {}
    foreach e $block { lassign $e a b; dict lappend adj $a $b; dict lappend adj $b $a }
    # First cycle: edge a-b plus a path b..a avoiding that edge.
    lassign [lindex $block 0] a b
    set cyc [Bfs $adj $b [list $a] [list $a $b] {}]
    set hv {}; set he {}
    AddPath hv he $cyc
    dict set he [lsort [list $a $b]] 1
    set faces [list $cyc $cyc]
    while 1 {
        set frags [Fragments $adj $hv $he]
        if {![llength $frags]} { return 1 }
        set pick ""; set pickf {}
        foreach fr $frags {
            lassign $fr contacts path
            set ok {}
            for {set i 0} {$i < [llength $faces]} {incr i} {
                set all 1
                foreach c $contacts { if {$c ni [lindex $faces $i]} { set all 0; break } }
                if {$all} { lappend ok $i }
            }
            if {![llength $ok]} { return 0 }
            if {$pick eq "" || [llength $ok] == 1} {
                set pick $path; set pickf [lindex $ok 0]
                if {[llength $ok] == 1} break
            }
        }
        # Split the chosen face along the path u..v.
        set f [lindex $faces $pickf]
        set u [lindex $pick 0]; set v [lindex $pick end]
        set n [llength $f]
        set i [lsearch -exact $f $u]; set j [lsearch -exact $f $v]
        set s1 {}; for {set k $i} {1} {set k [expr {($k+1) % $n}]} { lappend s1 [lindex $f $k]; if {$k == $j} break }
        set s2 {}; for {set k $j} {1} {set k [expr {($k+1) % $n}]} { lappend s2 [lindex $f $k]; if {$k == $i} break }
        set mid [lrange $pick 1 end-1]
        set faces [lreplace $faces $pickf $pickf \
            [concat $s1 [lreverse $mid]] [concat $s2 $mid]]
        AddPath hv he $pick
    }
}
proc euler::AddPath {hvv hev path} {
    upvar 1 $hvv hv $hev he
    foreach v $path { dict set hv $v 1 }
    foreach a [lrange $path 0 end-1] b [lrange $path 1 end] { dict set he [lsort [list $a $b]] 1 }
}
# Shortest path from src to any vertex of targets, not walking edge forbid nor through blocked
# vertices; returns the vertex list.
proc euler::Bfs {adj src targets forbid blocked} {
    set prev [dict create $src ""]; set q [list $src]
    while {[llength $q]} {
        set q [lassign $q x]
        foreach y [dict get $adj $x] {
            if {[dict exists $prev $y]} continue
            if {[lsort [list $x $y]] eq [lsort $forbid]} continue
            if {$y in $blocked && $y ni $targets} continue
            dict set prev $y $x
            if {$y in $targets} {
                set p {}
                for {set z $y} {$z ne ""} {set z [dict get $prev $z]} { set p [linsert $p 0 $z] }
                return $p
            }
            lappend q $y
        }
    }
    return {}
}
# Fragments of the graph relative to the embedded part H: each {contacts path}.
proc euler::Fragments {adj hv he} {
    set out {}
    foreach a [lsort [dict keys $adj]] {
        foreach b [dict get $adj $a] {
            if {[string compare $a $b] < 0 && [dict exists $hv $a] && [dict exists $hv $b] && ![dict exists $he [lsort [list $a $b]]]} {
                lappend out [list [list $a $b] [list $a $b]]
            }
        }
    }
    set done {}
    foreach s [lsort [dict keys $adj]] {
        if {[dict exists $hv $s] || [dict exists $done $s]} continue
        set comp [list $s]; dict set done $s 1; set contacts {}
        for {set k 0} {$k < [llength $comp]} {incr k} {
            foreach y [dict get $adj [lindex $comp $k]] {
                if {[dict exists $hv $y]} {
                    if {$y ni $contacts} { lappend contacts $y }
                } elseif {![dict exists $done $y]} {
                    dict set done $y 1; lappend comp $y
                }
            }
        }
        set contacts [lsort $contacts]
        # A path from the first contact through the fragment to another contact.
        set c1 [lindex $contacts 0]
        set x ""
        foreach y [dict get $adj $c1] { if {$y in $comp} { set x $y; break } }
        set blocked [dict keys $hv]
        set p [Bfs $adj $x [lrange $contacts 1 end] {} $blocked]
        lappend out [list $contacts [linsert $p 0 $c1]]
    }
    return $out
}

# ---- Series-parallel, duality, function ---------------------------------------------------------

# Two-terminal series-parallel between s and t: reduce parallel pairs and series chains until a
# single s-t edge is left.
proc euler::series_parallel {edges s t} {
    set E {}
    foreach e $edges { lassign $e g a b; if {$a ne $b} { lappend E [list $a $b] } }
    while 1 {
        set keys {}; set nE {}
        foreach e $E { set k [lsort $e]; if {$k ni $keys} { lappend keys $k; lappend nE $e } }
        set E $nE
        if {[llength $E] == 1 && [lsort [lindex $E 0]] eq [lsort [list $s $t]]} { return 1 }
        set deg {}
        foreach e $E { foreach v $e { dict lappend deg $v $e } }
        set done 0
        dict for {v inc} $deg {
            if {$v eq $s || $v eq $t} continue
            if {[llength $inc] != 2} continue
            lassign $inc e1 e2
            set x [lindex [lsearch -inline -all -not -exact $e1 $v] 0]
            set y [lindex [lsearch -inline -all -not -exact $e2 $v] 0]
            set i1 [lsearch -exact $E $e1]; set E [lreplace $E $i1 $i1]
            set i2 [lsearch -exact $E $e2]; set E [lreplace $E $i2 $i2]
            lappend E [list $x $y]
            set done 1; break
        }
        if {!$done} { return 0 }
    }
}

# Graph rank (forest size) of the edge subset in mask.
proc euler::Rank {edges mask} {
    set p {}; set r 0; set i 0
    foreach e $edges {
        if {$mask & (1 << $i)} {
            lassign $e g a b
            if {![dict exists $p $a]} { dict set p $a $a }
            if {![dict exists $p $b]} { dict set p $b $b }
            set x [Find p $a]; set y [Find p $b]
            if {$x ne $y} { dict set p $x $y; incr r }
        }
        incr i
    }
    return $r
}

# Structural duality: with the pull-down closed by an out-VGND edge and the pull-up by an
# out-VPWR edge, the pull-up's cycle matroid must be the dual of the pull-down's, under a
# gate-preserving pairing of devices that pairs the two closing edges.  Matroid duality is
# indifferent to the order of series elements, which a drawn schematic never fixes, and it
# covers bridges as well as series-parallel planes.  Parallel fingers of one device count once.
proc euler::dual {pd pu out} {
    variable rail_pd; variable rail_pu
    set A [concat [list [list * $out $rail_pd]] [Merge $pd]]
    set B [concat [list [list * $out $rail_pu]] [Merge $pu]]
    set n [llength $A]
    if {$n != [llength $B] || $n > 16} { return 0 }
    set ga [lsort [lmap e $A {lindex $e 0}]]
    set gb [lsort [lmap e $B {lindex $e 0}]]
    if {$ga ne $gb} { return 0 }
    set full [expr {(1 << $n) - 1}]
    set rA [Rank $A $full]
    set rankA {}
    for {set s 0} {$s <= $full} {incr s} { lappend rankA [Rank $A $s] }
    foreach perm [Pairings $A $B] {
        set Bp [lmap k $perm {lindex $B $k}]
        set ok 1
        for {set s 0} {$s <= $full} {incr s} {
            set size 0; for {set k $s} {$k} {set k [expr {$k & ($k-1)}]} { incr size }
            if {[Rank $Bp $s] != $size + [lindex $rankA [expr {$full & ~$s}]] - $rA} { set ok 0; break }
        }
        if {$ok} { return 1 }
    }
    return 0
}
proc euler::Merge {edges} {
    set out {}; set keys {}
    foreach e $edges {
        lassign $e g a b
        set k [list $g {*}[lsort [list $a $b]]]
        if {$k ni $keys} { lappend keys $k; lappend out $e }
    }
    return $out
}
# Every gate-preserving pairing: for each position of A, an index of B with the same gate.
proc euler::Pairings {A B} {
    set res [list {}]
    foreach e $A {
        set nres {}
        foreach r $res {
            for {set k 0} {$k < [llength $B]} {incr k} {
                if {$k in $r || [lindex $B $k 0] ne [lindex $e 0]} continue
                lappend nres [concat $r $k]
            }
        }
        set res $nres
    }
    return $res
}

# Does the plane connect out to rail when gate nets take the values in vals (1 = high)?
proc euler::Conducts {edges out rail vals on} {
    set seen [list $out]
    for {set k 0} {$k < [llength $seen]} {incr k} {
        set x [lindex $seen $k]
        foreach e $edges {
            lassign $e g a b
            if {[dict get $vals $g] != $on} continue
            if {$a eq $x && $b ni $seen} { lappend seen $b }
            if {$b eq $x && $a ni $seen} { lappend seen $a }
        }
    }
    expr {$rail in $seen}
}

# ---- Analysis -----------------------------------------------------------------------------------

proc euler::analyse {file subckt {out ""}} {
    variable rail_pd; variable rail_pu; variable iterations
    lassign [read_subckt $file $subckt] pins outs devs
    # Edges: {gate net net device}, one per finger.
    set pd {}; set pu {}; set npd 0; set npu 0
    foreach d $devs {
        lassign $d name dn g sn type count
        for {set k 0} {$k < $count} {incr k} {
            set nm [expr {$count > 1 ? "$name.$k" : $name}]
            if {$type eq "n"} { lappend pd [list $g $dn $sn $nm] } else { lappend pu [list $g $dn $sn $nm] }
        }
        if {$type eq "n"} { incr npd $count } else { incr npu $count }
    }
    set chan {}
    foreach e $pd { dict set chan n [lindex $e 1] 1; dict set chan n [lindex $e 2] 1 }
    foreach e $pu { dict set chan p [lindex $e 1] 1; dict set chan p [lindex $e 2] 1 }
    if {$out eq ""} {
        set both {}
        if {[dict exists $chan n] && [dict exists $chan p]} {
            foreach v [dict keys [dict get $chan n]] {
                if {[dict exists $chan p $v] && $v ni [list $rail_pd $rail_pu]} { lappend both $v }
            }
        }
        set cand [expr {[llength $outs] == 1 ? $outs : $both}]
        if {[llength $cand] != 1} {
            set why [expr {[llength $cand] ? "candidates: [join [lsort $cand] {, }]" : "no net joins both planes"}]
            error "$file: cannot tell the output of $subckt ($why); mark one pin :O in *.PININFO or name it as the third argument"
        }
        set out [lindex $cand 0]
    }
    foreach {plane rail} [list n $rail_pd p $rail_pu] {
        if {![dict exists $chan $plane $out] || ![dict exists $chan $plane $rail]} {
            set what [expr {$plane eq "n" ? "pull-down" : "pull-up"}]
            error "$file: the $what of $subckt does not join output $out to $rail; check the output name and the $rail connections"
        }
    }

    set iterations 0
    lassign [plane_search $pd] pdb pdo
    lassign [plane_search $pu] pub puo
    lassign [common_search $pd $pu] cb co cpd cpu cpdb cpub

    set inputs [lsort -unique [lmap e [concat $pd $pu] {
        set g [lindex $e 0]; if {$g in [list $rail_pd $rail_pu]} continue; set g
    }]]
    set comp 1
    for {set v 0} {$v < (1 << [llength $inputs])} {incr v} {
        set vals [dict create $rail_pd 0 $rail_pu 1]
        set k 0
        foreach i $inputs { dict set vals $i [expr {($v >> $k) & 1}]; incr k }
        set dn [Conducts $pd $out $rail_pd $vals 1]
        set up [Conducts $pu $out $rail_pu $vals 0]
        if {$dn == $up} { set comp 0; break }
    }

    dict create \
        output $out inputs $inputs n_pd $npd n_pu $npu size_diff [expr {$npu - $npd}] \
        pd_min_breaks $pdb pu_min_breaks $pub pd_order $pdo pu_order $puo \
        common_min_breaks $cb common_order $co common_pd_breaks $cpdb common_pu_breaks $cpub \
        common_pd_columns $cpd common_pu_columns $cpu \
        planar_pd [planar [lmap e [concat $pd [list [list * $out $rail_pd]]] {lrange $e 1 2}]] \
        planar_pu [planar [lmap e [concat $pu [list [list * $out $rail_pu]]] {lrange $e 1 2}]] \
        sp_pd [series_parallel $pd $out $rail_pd] sp_pu [series_parallel $pu $out $rail_pu] \
        dual [dual $pd $pu $out] complementary $comp iterations $iterations
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 2 || [llength $::argv] > 3} {
        puts stderr "usage: tclsh euler.tcl NETLIST SUBCKT ?OUTPUT?"
        exit 2
    }
    if {[catch {euler::analyse {*}$::argv} r]} {
        puts stderr "euler: $r"
        exit 2
    }
    dict for {k v} $r { puts "$k $v" }
    exit 0
}
