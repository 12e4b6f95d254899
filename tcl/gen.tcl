# gen.tcl: the cell generator (issue 8). Draws a static CMOS gate on the dulab template from its
# schematic netlist, in the gate order euler.tcl's search allows.
#   In Magic:  source tcl/gen.tcl ; gen::cell LABDIR NETLIST ?-out DIR? ?-order {A B C}? ?-sites N?
#   In tclsh:  source tcl/gen.tcl ; gen::plan LABDIR NETLIST ?options?   -> the plan as a dict
#              gen::orders LABDIR NETLIST -> every gate order with its breaks {{order breaks} ...}
# The plan is plain Tcl (placement, routing, x positions); only gen::cell draws, with cellgen.tcl.
#
# Placement. One poly column per input, in one order for both planes (euler.tcl's common order, or
# any order reaching the same minimum); each device turned so that neighbours share their common
# net, a break only where they share none. A terminal gets contacts unless it is a series node
# that nothing else reaches.
# Routing on li1 in fixed levels (y) the template leaves: in the nfet row one bar at the lower
# contacts; in the pfet row one bar along the bottom (pb) and one along the top (pt); between the
# planes vertical drops, each between two poly pads. A net whose pieces li1 cannot join (a rail
# column in the way in the nfet row, where two contacts leave no room for a bar to pass) is joined
# on met1, one bar in that row.
# x positions: every spacing is a difference constraint (x_j >= x_i + d) between items in their
# left-to-right order, solved for the least x of each (longest path); the width is the fewest hd
# sites that hold the result. Numbers come from rules.tcl; lengths are integer nm inside.
set gen_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $gen_root rules.tcl]
source [file join $gen_root tcl euler.tcl]

namespace eval gen {
    variable R
}

proc gen::nm {um} { expr {round($um * 1000)} }
proc gen::um {nm} { format %.3f [expr {$nm / 1000.0}] }

# Every length the generator uses, in nm, from rules.tcl.
proc gen::Rules {} {
    variable R
    foreach {k v} {
        site site_width  height cell_height  strap li_rail_width  cut contact_size  cutsp contact_space  lidrc li_space_drc
        cenc contact_diff_enc  lisp li_space_relaxed  polysp poly_space_relaxed  edgediff edge_diff
        edgepoly edge_poly  lienc li_contact_enc  gatecut gen_gate_contact  diffsp gen_diff_space
        cendenc gen_contact_diff_end  endcap gen_poly_endcap  penc gen_contact_poly_enc
        pencend gen_contact_poly_enc_end  ntop gen_ndiff_top  pbot gen_pdiff_bottom  pcy gen_polycont_y
        edgeli gen_edge_li  m1enc mcon_m1_enc  m1sp m1_space  lipitch li_pitch_x  lioff li_offset_x
        lipy li_pitch_y  lioy li_offset_y
    } {
        set R($k) [lmap x $::rule($v) { nm $x }]
    }
    set R(L) [nm $::rule(gen_gate_l)]
    set R(Wn) [nm $::rule(gen_nfet_w)]
    set R(Wp) [nm $::rule(gen_pfet_w)]
    set R(strap) [expr {$R(strap) / 2}]   ;# half the strap: it is centred on the edge
}

# ---- Netlist -------------------------------------------------------------------------------------

# Devices of the lab's cell: {name d g s type w l}, one a finger; only single-finger devices of the
# template's sizing are drawn (every lab's schematic is).
proc gen::Devices {netlist cell} {
    set f [open $netlist]; set text [read $f]; close $f
    lassign [euler::read_subckt $netlist $cell] pins outs devs
    set out {}
    foreach d $devs {
        lassign $d name dn g sn type count
        if {$count != 1} { error "$netlist: $name has m*nf=$count; the generator draws single fingers" }
        if {![regexp -nocase -line "^\\s*[string map {. \\.} $name]\\s.*\\mW=(\[0-9.e+-\]+).*" $text line w] ||
            ![regexp -nocase {\mL=([0-9.e+-]+)} $line - l]} {
            error "$netlist: $name has no W and L"
        }
        lappend out [list $name $dn $g $sn $type [nm $w] [nm $l]]
    }
    list $pins $outs $out
}

# ---- Placement: gate order and device orientation ------------------------------------------------

proc gen::Perms {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    foreach x $l {
        foreach p [Perms [lsearch -all -inline -not -exact $l $x]] { lappend out [concat [list $x] $p] }
    }
    return $out
}

# Terminal slots of one plane for a gate order: every orientation of the devices with the fewest
# breaks; each slot is {net} or {brk LEFT RIGHT}. Returns {breaks {slots ...}}.
proc gen::Orient {devs order} {
    set n [llength $order]
    set best Inf; set all {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set seq {}
        for {set k 0} {$k < $n} {incr k} {
            lassign [lindex $devs $k] a b
            lappend seq [expr {($m >> $k) & 1 ? [list $b $a] : [list $a $b]}]
        }
        set slots [list [list [lindex $seq 0 0]]]; set br 0
        for {set k 0} {$k < $n - 1} {incr k} {
            set r [lindex $seq $k 1]; set l [lindex $seq $k+1 0]
            if {$r eq $l} { lappend slots [list $r] } else { lappend slots [list brk $r $l]; incr br }
        }
        lappend slots [list [lindex $seq end 1]]
        if {$br < $best} { set best $br; set all {} }
        if {$br == $best && $slots ni $all} { lappend all $slots }
    }
    list $best $all
}

# ---- Routing --------------------------------------------------------------------------------------
# Keys order everything left to right: slot k is 4k, gate k (1..N) 4k-2, the two ends of a break
# at slot k 4k-1 and 4k+1.

# Columns (contacted terminals) of one plane: list of {key net}.
proc gen::Columns {slots deg ports rails} {
    set cols {}
    set k 0
    foreach s $slots {
        if {[lindex $s 0] eq "brk"} {
            lappend cols [list [expr {4*$k - 1}] [lindex $s 1]] [list [expr {4*$k + 1}] [lindex $s 2]]
        } else {
            set x [lindex $s 0]
            # A series node between two devices that nothing else reaches needs no contact.
            set inner [expr {$k > 0 && $k < [llength $slots] - 1}]
            if {!($inner && $x ni $ports && $x ni $rails && [dict get $deg $x] == 2)} {
                lappend cols [list [expr {4*$k}] $x]
            }
        }
        incr k
    }
    return $cols
}

# All routings of one net, cheapest first: each {cost drops pseg nspan met1 comps}. drops: keys
# where the net climbs from the nfet row to the pfet row's pb level; pseg: {level a b} pfet-row
# bars; nspan: {a b} nfet-row bars; met1: "" or the row (n|p) whose met1 bar joins what li1 leaves
# apart; comps: the net's nfet columns in runs li1 can join. Cost: 1000 a met1 join, 10 a climb,
# and the bars' length in keys.
proc gen::NetOptions {x ncols pcols nslots pslots} {
    set mine [lmap c $ncols { expr {[lindex $c 1] eq $x ? [lindex $c 0] : [continue]} }]
    set other [lmap c $ncols { expr {[lindex $c 1] ne $x ? [lindex $c 0] : [continue]} }]
    set pmine [lmap c $pcols { expr {[lindex $c 1] eq $x ? [lindex $c 0] : [continue]} }]
    set pother [lmap c $pcols { expr {[lindex $c 1] ne $x ? [lindex $c 0] : [continue]} }]
    # nfet-row components: runs of the net's columns with no other net's column between.
    set comps {}; set cur {}
    foreach k [lsort -integer $mine] {
        if {[llength $cur] && [llength [lmap o $other { expr {$o > [lindex $cur end] && $o < $k ? $o : [continue]} }]]} {
            lappend comps $cur; set cur {}
        }
        lappend cur $k
    }
    if {[llength $cur]} { lappend comps $cur }
    # Where each component can climb: a slot within its reach (no other net's column between)
    # that is its own column or an uncontacted node, with nothing of another net above it.
    set nmax [expr {4 * ([llength $nslots] - 1)}]
    set cands {}
    foreach c $comps {
        set lo -1; set hi [expr {$nmax + 1}]
        foreach o $other {
            if {$o < [lindex $c 0] && $o > $lo} { set lo $o }
            if {$o > [lindex $c end] && $o < $hi} { set hi $o }
        }
        set cs {}
        for {set k 0} {$k <= $nmax} {incr k 4} {
            if {$k <= $lo || $k >= $hi} continue
            set sl [expr {$k / 4}]
            if {[lindex $nslots $sl 0] eq "brk" || [lindex $pslots $sl 0] eq "brk"} continue
            # Under another net's pfet column the climb stops at pb, below that column's contacts.
            lappend cs $k
        }
        # At a break the climb can rise from either end's column.
        foreach k $c { if {$k % 4 && $k ni $pother} { lappend cs $k } }
        lappend cands [concat $cs [list ""]]
    }
    if {![llength $comps]} { set cands {} }
    # Every choice of climbs, and every level for each pfet-row gap between the net's nodes.
    set out {}
    foreach dropset [Product $cands] {
        set drops [lsort -integer -unique [lsearch -all -inline -not -exact $dropset ""]]
        set nodes [lsort -integer -unique [concat $pmine $drops]]
        set gaps [expr {max(0, [llength $nodes] - 1)}]
        # A climb reaches the pb level only: a bar from a node that is a climb alone runs at pb.
        set levels {}
        for {set i 0} {$i < $gaps} {incr i} {
            set ends [lrange $nodes $i $i+1]
            lappend levels [expr {[lindex $ends 0] ni $pmine || [lindex $ends 1] ni $pmine ? {pb -} : {pb pt -}}]
        }
        foreach lv [Product $levels] {
            set pseg {}
            for {set i 0} {$i < $gaps} {incr i} {
                if {[lindex $lv $i] ne "-"} { lappend pseg [list [lindex $lv $i] [lindex $nodes $i] [lindex $nodes $i+1]] }
            }
            # Pieces: nfet components (each with its climb) and pfet nodes, joined by bars.
            set parent {}
            set ci 0
            foreach c $comps { dict set parent n$ci n$ci; incr ci }
            foreach k $nodes { dict set parent p$k p$k }
            set ci 0
            foreach c $comps d $dropset {
                if {$d ne ""} { Union parent n$ci p$d }
                incr ci
            }
            foreach s $pseg { Union parent p[lindex $s 1] p[lindex $s 2] }
            set roots [lsort -unique [lmap k [dict keys $parent] { Root $parent $k }]]
            # What li1 leaves apart joins on met1, in one row: every piece needs a column there.
            set met1 ""
            if {[llength $roots] > 1} {
                set hasn {}; set hasp {}
                foreach k [dict keys $parent] {
                    set r [Root $parent $k]
                    if {[string index $k 0] eq "n"} { dict set hasn $r 1 }
                    if {[string index $k 0] eq "p" && [string range $k 1 end] in $pmine} { dict set hasp $r 1 }
                }
                if {[dict size $hasn] == [llength $roots]} { set met1 n } elseif {[dict size $hasp] == [llength $roots]} { set met1 p } else continue
            }
            set nspan {}
            set ci 0
            foreach c $comps d $dropset {
                set ks [concat $c [expr {$d eq "" ? {} : $d}]]
                set a [tcl::mathfunc::min {*}$ks]; set b [tcl::mathfunc::max {*}$ks]
                if {$b > $a} { lappend nspan [list $a $b] }
                incr ci
            }
            set len 0
            foreach s $pseg { incr len [expr {[lindex $s 2] - [lindex $s 1]}] }
            foreach s $nspan { incr len [expr {[lindex $s 1] - [lindex $s 0]}] }
            set cost [expr {($met1 ne "" ? 1000 * ([llength $roots] - 1) : 0) + 10 * [llength $drops] + $len}]
            lappend out [list $cost $drops $pseg $nspan $met1 $comps]
        }
    }
    lsort -integer -index 0 $out
}
proc gen::Union {pv a b} { upvar 1 $pv p; dict set p [Root $p $a] [Root $p $b] }
proc gen::Root {p a} { while {[dict get $p $a] ne $a} { set a [dict get $p $a] }; return $a }
proc gen::Product {lists} {
    set out [list {}]
    foreach l $lists {
        set n {}
        foreach o $out { foreach v $l { lappend n [concat $o [list $v]] } }
        set out $n
    }
    return $out
}

# Do the routings chosen for NETS (net -> option) fit together? Returns the pfet columns' shapes
# (key -> b|t|f|vh|v: bottom-attached, top-attached, full height, rail column under which a bar
# passes, rail column) or "" when they clash.
proc gen::Fits {routes pcols prail} {
    set attach {}; set keynet {}
    foreach c $pcols {
        lassign $c k x
        dict set attach $k [expr {$x eq $prail ? {pt} : {}}]
        dict set keynet $k $x
    }
    set passes {}
    dict for {x o} $routes {
        lassign $o cost drops pseg
        foreach d $drops {
            if {![dict exists $attach $d]} continue
            if {[dict get $keynet $d] eq $x} { dict lappend attach $d pb } else { dict lappend passes $d pb }
        }
        foreach s $pseg {
            lassign $s lv a b
            foreach k [list $a $b] { if {[dict exists $attach $k] && [dict get $keynet $k] eq $x} { dict lappend attach $k $lv } }
        }
    }
    set segs {}; set nsp {}; set m1 {}
    dict for {x o} $routes {
        lassign $o cost drops pseg nspan met1 comp
        foreach s $pseg {
            lassign $s lv a b
            foreach c $pcols {
                lassign $c k y
                if {$y eq $x || $k < $a || $k > $b} continue
                if {$lv in [dict get $attach $k]} { return "" }
                dict lappend passes $k $lv
            }
            # Another net's climb reaches the pb level.
            if {$lv eq "pb"} {
                dict for {y o2} $routes {
                    if {$y eq $x} continue
                    foreach d [lindex $o2 1] { if {$d > $a && $d < $b} { return "" } }
                }
            }
            lappend segs [list $lv $a $b $x]
        }
        foreach s $nspan { lappend nsp [concat $s [list $x]] }
        if {$met1 ne ""} { lappend m1 [list $met1 $x] }
    }
    dict for {k p} $passes { if {"pb" in $p && "pb" in [dict get $attach $k]} { return "" } }
    foreach s1 $segs {
        foreach s2 $segs {
            lassign $s1 l1 a1 b1 x1; lassign $s2 l2 a2 b2 x2
            if {$x1 ne $x2 && $l1 eq $l2 && $a1 <= $b2 && $a2 <= $b1} { return "" }
        }
    }
    foreach s1 $nsp {
        foreach s2 $nsp {
            lassign $s1 a1 b1 x1; lassign $s2 a2 b2 x2
            if {$x1 ne $x2 && $a1 <= $b2 && $a2 <= $b1} { return "" }
        }
    }
    # One met1 bar a row (bars of two nets in one row would have to share its width).
    if {[llength [lsort -unique [lmap m $m1 { lindex $m 0 }]]] < [llength $m1]} { return "" }
    set shape {}
    foreach c $pcols {
        lassign $c k y
        set a [dict get $attach $k]
        set p [expr {[dict exists $passes $k] ? [lsort -unique [dict get $passes $k]] : {}}]
        if {[llength $p] > 1} { return "" }
        if {$y eq $prail} {
            dict set shape $k [expr {$p eq "pb" ? "vh" : "v"}]
        } elseif {"pb" in $a && "pt" in $a} {
            dict set shape $k f
        } elseif {"pt" in $a || $p eq "pb"} {
            dict set shape $k t
        } else {
            dict set shape $k [expr {$p eq "pt" ? "bl" : "b"}]
        }
    }
    return [list ok $shape]
}

# The cheapest routings of all nets (branch and bound over each net's options, cheapest first):
# up to gen::keep of them, as {cost routes shape}; the plan keeps the narrowest.
set gen::keep 6
proc gen::Route {nets ncols pcols nslots pslots prail} {
    set opts {}
    foreach x $nets { dict set opts $x [NetOptions $x $ncols $pcols $nslots $pslots] }
    set ::gen::sols {}
    RouteDfs $nets $opts {} 0 $pcols $prail
    return $::gen::sols
}
proc gen::Bound {} {
    expr {[llength $::gen::sols] < $::gen::keep ? Inf : [lindex $::gen::sols end 0]}
}
proc gen::RouteDfs {nets opts routes cost pcols prail} {
    if {![llength $nets]} {
        set f [Fits $routes $pcols $prail]
        if {$f ne "" && $cost < [Bound]} {
            lappend ::gen::sols [list $cost $routes [lindex $f 1]]
            set ::gen::sols [lrange [lsort -integer -index 0 $::gen::sols] 0 [expr {$::gen::keep - 1}]]
        }
        return
    }
    set x [lindex $nets 0]
    foreach o [dict get $opts $x] {
        set c [expr {$cost + [lindex $o 0]}]
        if {$c >= [Bound]} break
        set r [dict replace $routes $x $o]
        if {[Fits $r $pcols $prail] eq ""} continue
        RouteDfs [lrange $nets 1 end] $opts $r $c $pcols $prail
    }
}

# ---- The plan --------------------------------------------------------------------------------------

proc gen::plan {labdir netlist args} {
    variable R
    Rules
    set opt [dict merge {-order {} -sites 0 -orders 0} $args]
    source [file join $labdir lab.tcl]
    set cell $lab(cell)
    lassign [Devices $netlist $cell] pins outs devs
    set rn VGND; set rp VPWR
    set inputs $lab(inputs)
    set ports [concat $lab(inputs) $lab(outputs)]
    # Each input drives one nfet and one pfet: one poly column each.
    set deg {}
    foreach d $devs {
        lassign $d name dn g sn type w l
        if {$g ni $inputs} { error "$netlist: $name's gate $g is not an input of $cell" }
        dict incr deg $dn; dict incr deg $sn
        dict lappend byg $type,$g [list $dn $sn $w $l $name]
        if {$l != $R(L)} { error "$netlist: $name has L=[um $l]; the template draws [um $R(L)]" }
        set want [expr {$type eq "n" ? $R(Wn) : $R(Wp)}]
        if {$w != $want} { error "$netlist: $name has W=[um $w]; the template draws the lab sizing [um $want]" }
    }
    foreach g $inputs {
        foreach t {n p} {
            if {![dict exists $byg $t,$g] || [llength [dict get $byg $t,$g]] != 1} {
                error "$netlist: input $g must drive one ${t}fet (the generator draws one column an input)"
            }
        }
    }
    set eu [euler::analyse $netlist $cell]
    set emin [dict get $eu common_min_breaks]
    set orders [expr {[llength [dict get $opt -order]] ? [list [dict get $opt -order]] :
        [concat [list [dict get $eu common_order]] [Perms $inputs]]}]
    set seen {}; set cands {}
    foreach order $orders {
        if {[lsort $order] ne [lsort $inputs]} { error "order {$order} is not a permutation of the inputs {$inputs}" }
        if {$order in $seen} continue
        lappend seen $order
        lassign [Orient [lmap g $order { lindex [dict get $byg n,$g] 0 }] $order] bn sn
        lassign [Orient [lmap g $order { lindex [dict get $byg p,$g] 0 }] $order] bp sp
        if {[dict get $opt -orders]} { lappend cands [list $order [expr {$bn + $bp}]]; continue }
        # Without an order given, only orders reaching euler's minimum are drawn.
        if {![llength [dict get $opt -order]] && $bn + $bp != $emin} continue
        foreach ns $sn {
            foreach ps $sp {
                set ncols [Columns $ns $deg $ports [list $rn $rp]]
                set pcols [Columns $ps $deg $ports [list $rn $rp]]
                set nets [lsort -unique [lmap c [concat $ncols $pcols] {
                    expr {[lindex $c 1] in [list $rn $rp] ? [continue] : [lindex $c 1]} }]]
                foreach r [Route $nets $ncols $pcols $ns $ps $rp] {
                    lassign $r cost routes shape
                    lappend cands [list $cost $order $ns $ps $ncols $pcols $routes $shape [expr {$bn + $bp}]]
                }
            }
        }
    }
    if {[dict get $opt -orders]} { return [lsort -integer -index 1 $cands] }
    if {![llength $cands]} { error "$cell: no order and orientation routes (order [dict get $opt -order])" }
    # The fewest sites first (the area the kit twin is held to), then the fewest met1 joins and
    # climbs: met1 joins a net only where li1 would cost a site or cannot join it at all.
    set cands [lsort -integer -index 0 $cands]
    set best ""
    foreach c $cands {
        lassign $c cost order ns ps ncols pcols routes shape breaks
        set p [Geometry $cell $order $ns $ps $ncols $pcols $routes $shape [dict get $opt -sites] $lab(outputs)]
        dict set p breaks $breaks; dict set p euler_min $emin; dict set p cost $cost
        dict set p inputs $inputs; dict set p outputs $lab(outputs); dict set p devices $devs
        if {$best eq "" || [dict get $p sites] < [dict get $best sites] ||
            ([dict get $p sites] == [dict get $best sites] && $cost < [dict get $best cost])} { set best $p }
    }
    return $best
}

# ---- Geometry: items, constraints, x positions ------------------------------------------------------

# y levels (nm), from the template: the nfet diffusion below rule(gen_ndiff_top), the pfet
# diffusion above rule(gen_pdiff_bottom), the poly contacts between them; li1 levels kept
# rule(li_space_relaxed) from the rail straps and from the pad strip.
proc gen::Levels {} {
    variable R
    set H [nm $::rule(cell_height)]
    set Wn $R(Wn); set Wp $R(Wp)
    set nbot [expr {$R(ntop) - $Wn}]; set ptop [expr {$R(pbot) + $Wp}]
    set c $R(cut); set s $R(cutsp); set e $R(lienc)
    dict set L ndiff [list $nbot $R(ntop)]
    dict set L pdiff [list $R(pbot) $ptop]
    # nfet cuts: the lowest rule(gen_contact_diff_end) above the diffusion's edge, then a pitch up.
    set n1 [expr {$nbot + $R(cendenc)}]; set n2 [expr {$n1 + $c + $s}]
    dict set L ncuts [list $n1 $n2]
    # The lower nfet cut's li1 is enclosed at its sides: below it the strap's margin leaves no 0.08.
    dict set L nbar [list $n1 [expr {$n1 + $c}]]
    dict set L ntopli [expr {$n2 + $c + $e}]
    # Pads: poly contact rows at rule(gen_polycont_y), poly 0.08 above and below, li1 0.08 each side.
    set pc $R(pcy)
    dict set L pcont [list $pc [expr {$pc + $c}]]
    dict set L ppad [list [expr {$pc - $R(pencend)}] [expr {$pc + $c + $R(pencend)}]]
    dict set L padli [list $pc [expr {$pc + $c}]]
    # pfet row: pb is the li1 level just clear of the pad li1; pt just clear of the VPWR strap.
    set pb1 [expr {$pc + $c + $R(lisp)}]
    # rounded up to put the lowest cut its enclosure above the bar's foot
    # (a contact at a row's end has the diffusion only 0.04 beside it: 0.06 below, licon.5c)
    set pcut1 [expr {max($R(pbot) + $R(cendenc), $pb1 + $e)}]
    set pb1 [expr {min($pcut1 - $e, $pb1)}]
    dict set L pb [list $pb1 [expr {$pb1 + $c}]]
    set pt2 [expr {$H - $R(strap) - $R(lisp)}]
    set ptc [expr {min($ptop - $R(cendenc) - $c, $pt2 - $c)}]
    dict set L pt [list $ptc [expr {$ptc + $c}]]
    dict set L pcut_b [list $pcut1 [expr {$pcut1 + $c + $s}]]
    dict set L pcut_t [list [expr {$ptc - $c - $s}] $ptc]
    dict set L pcut_f [list $pcut1 [expr {$pcut1 + $c + $s}] $ptc]
    # A rail column's cuts: three from the bottom, or two from the top when a pb bar passes under.
    set v1 [expr {$R(pbot) + $R(cendenc)}]
    dict set L pcut_v [list $v1 [expr {$v1 + $c + $s}] [expr {$v1 + 2*($c + $s)}]]
    dict set L pcut_vh [list [expr {$ptc - $c - $s}] $ptc]
    dict set L H $H
    return $L
}

# li1 rects of a column (relative x: the cut's left edge is 0), for its plane, net kind and shape.
proc gen::ColRects {plane kind shape L} {
    variable R
    set c $R(cut); set e $R(lienc); set H [dict get $L H]
    set side [list [expr {-$e}] [expr {$c + $e}]]
    if {$plane eq "n"} {
        lassign [dict get $L ncuts] n1 n2
        set top [dict get $L ntopli]
        if {$kind eq "rail"} { return [list [list 0 [expr {-$R(strap)}] $c $top]] }
        return [list [list 0 $n1 $c $top] [list {*}[lindex $side 0] $n1 {*}[lindex $side 1] [expr {$n1 + $c}]]]
    }
    switch $shape {
        v  { set cuts [dict get $L pcut_v];  return [list [list 0 [expr {[lindex $cuts 0] - $e}] $c [expr {$H + $R(strap)}]]] }
        vh { set cuts [dict get $L pcut_vh]; return [list [list 0 [expr {[lindex $cuts 0] - $e}] $c [expr {$H + $R(strap)}]]] }
        b  { lassign [dict get $L pcut_b] a b; return [list [list 0 [expr {$a - $e}] $c [expr {$b + $c + $e}]]] }
        bl { lassign [dict get $L pcut_b] a b
             return [list [list 0 [expr {$a - $e}] $c [expr {$b + $c}]] [list [expr {-$e}] $b [expr {$c + $e}] [expr {$b + $c}]]] }
        t  { lassign [dict get $L pcut_t] a b
             return [list [list 0 [expr {$a - $e}] $c [expr {$b + $c}]] [list [expr {-$e}] $b [expr {$c + $e}] [expr {$b + $c}]]] }
        f  { lassign [dict get $L pcut_f] a b t
             return [list [list 0 [expr {$a - $e}] $c [expr {$t + $c}]] [list [expr {-$e}] $t [expr {$c + $e}] [expr {$t + $c}]]] }
    }
}

proc gen::Geometry {cell order ns ps ncols pcols routes shape forcesites outs} {
    variable R
    set L [Levels]
    set N [llength $order]
    set rails {n VGND p VPWR}
    # Items: name -> {var key net rects-li}; variables get constraints.
    set C {}     ;# constraints {j i d}: x_j >= x_i + d ("0" is the origin)
    set items {}
    foreach plane {n p} cols [list $ncols $pcols] slots [list $ns $ps] {
        set lane {}
        for {set k 1} {$k <= $N} {incr k} { lappend lane [list [expr {4*$k - 2}] g$plane$k gate] }
        foreach c $cols {
            lassign $c k x
            set kind [expr {$x eq [dict get $rails $plane] ? "rail" : "net"}]
            set sh [expr {$plane eq "p" ? [dict get $shape $k] : ""}]
            lappend lane [list $k c$plane$k col]
            dict set items c$plane$k [list c$plane$k $k $x [ColRects $plane $kind $sh $L] $plane]
        }
        set lane [lsort -integer -index 0 $lane]
        # Row spacings between neighbours of the lane.
        set prev ""
        foreach it $lane {
            lassign $it k v t
            if {$prev eq ""} {
                if {$t eq "col"} { lappend C [list $v 0 [expr {$R(edgediff) + $R(cenc)}]] }
            } else {
                lassign $prev pk pv pt
                if {$pt eq "gate" && $t eq "col"} { lappend C [list $v $pv [expr {$R(L) + $R(gatecut)}]] }
                if {$pt eq "col" && $t eq "gate"} { lappend C [list $v $pv [expr {$R(cut) + $R(gatecut)}]] }
                if {$pt eq "gate" && $t eq "gate"} { lappend C [list $v $pv [expr {$R(L) + $R(polysp)}]] }
                if {$pt eq "col" && $t eq "col"} { lappend C [list $v $pv [expr {$R(cut) + 2*$R(cenc) + $R(diffsp)}]] }
            }
            set prev $it
        }
        lassign $prev k v t
        lappend C [list W $v [expr {$R(cut) + $R(cenc) + $R(edgediff)}]]
    }
    # Pads: poly contact px_k; the pad is the hull of both gates and the contact's poly. Each
    # input's gate is one straight column through both planes (the issue's aligned gate poly).
    for {set k 1} {$k <= $N} {incr k} {
        lappend C [list gp$k gn$k 0] [list gn$k gp$k 0]
        set lo [list [list gn$k 0] [list gp$k 0] [list px$k [expr {-$R(penc)}]]]
        set hi [list [list gn$k $R(L)] [list gp$k $R(L)] [list px$k [expr {$R(cut) + $R(penc)}]]]
        dict set padlo $k $lo; dict set padhi $k $hi
        foreach a $lo { lappend C [list [lindex $a 0] 0 [expr {$R(edgepoly) - [lindex $a 1]}]] }
        foreach a $hi { lappend C [list W [lindex $a 0] [expr {$R(edgepoly) + [lindex $a 1]}]] }
        if {$k > 1} {
            foreach a [dict get $padhi [expr {$k - 1}]] {
                foreach b $lo { lappend C [list [lindex $b 0] [lindex $a 0] [expr {[lindex $a 1] + $R(polysp) - [lindex $b 1]}]] }
            }
        }
        lassign [dict get $L padli] y1 y2
        dict set items pad$k [list px$k [expr {4*$k - 2}] [lindex $order $k-1] [list [list [expr {-$R(lienc)}] $y1 [expr {$R(cut) + $R(lienc)}] $y2]] pad]
    }
    # Climbs: a vertical li1 from the nfet row's bar level to the pfet row's pb bar. A column of its
    # own net at the slot joins it by a stub at each of those levels, so the column stays beside its
    # gate (a climb pushed out by a pad would otherwise widen the terminal's diffusion with it).
    lassign [dict get $L nbar] nb1 nb2
    lassign [dict get $L pb] pb1 pb2
    dict for {x o} $routes {
        foreach d [lindex $o 1] {
            set v dr$d
            dict set items $v [list $v $d $x [list [list 0 $nb1 $R(cut) $pb2]] drop]
        }
    }
    # A bar runs left to right between its ends, in key order.
    dict for {x o} $routes {
        lassign $o cost drops pseg nspan
        foreach s [concat [lmap s $nspan { list n {*}$s }] [lmap s $pseg { list p {*}[lrange $s 1 2] }]] {
            lassign $s pl a b
            set va [NodeVar $items $pl $a $x]; set vb [NodeVar $items $pl $b $x]
            lappend C [list $vb $va 0]
        }
    }
    # li1 spacing between every two items of different nets, in key order.
    set names [lsort -command [list gen::ByKey $items] [dict keys $items]]
    set n [llength $names]
    for {set i 0} {$i < $n} {incr i} {
        set a [dict get $items [lindex $names $i]]
        lassign $a va ka xa ra
        foreach r $ra { lappend C [list $va 0 [expr {$R(edgeli) - [lindex $r 0]}]]; lappend C [list W $va [expr {[lindex $r 2] + $R(edgeli)}]] }
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set b [dict get $items [lindex $names $j]]
            lassign $b vb kb xb rb
            # Two pieces of one net at different slots keep li.3 apart, so no notch is left between
            # them; at one slot (a column and its climb) the stubs fill the gap.
            if {$xa eq $xb && $ka == $kb} continue
            set sp [expr {$xa eq $xb ? $R(lidrc) : $R(lisp)}]
            set d -Inf
            foreach p $ra {
                foreach q $rb {
                    set gy [expr {max([lindex $q 1] - [lindex $p 3], [lindex $p 1] - [lindex $q 3])}]
                    if {$gy >= $sp} continue
                    set d [expr {max($d, [lindex $p 2] + $sp - [lindex $q 0])}]
                }
            }
            if {$d == -Inf} continue
            if {$ka == $kb} { error "$cell: li1 of $xa and $xb meet at one slot ($ka)" }
            lappend C [list $vb $va $d]
        }
    }
    # Pins on the li1 tracks: each input's pad li1 must cover a track point; pushed right until it does.
    set sites 0
    for {set round 0} {$round < 20} {incr round} {
        set X [Solve $C]
        set push 0
        for {set k 1} {$k <= $N} {incr k} {
            set px [dict get $X px$k]
            set l [expr {$px - $R(lienc)}]; set r [expr {$px + $R(cut) + $R(lienc)}]
            if {[Track $l $r] eq ""} {
                set t [Track $r 1000000]
                lappend C [list px$k 0 [expr {$t - $R(cut) - $R(lienc)}]]
                set push 1
            }
        }
        if {$push} continue
        # Outputs: some li1 rect of the net over a track point; else its first climb (or column)
        # moves right until one is.
        set tmp [dict create items $items x $X routes $routes levels $L]
        foreach o $outs {
            if {[OnTrack [NetRects $tmp $o]] ne ""} continue
            set v ""
            dict for {name it} $items { if {[lindex $it 2] eq $o && $v eq ""} { set v [lindex $it 0] } }
            if {[dict exists $routes $o] && [llength [lindex [dict get $routes $o] 1]]} { set v dr[lindex [dict get $routes $o] 1 0] }
            set x0 [dict get $X $v]
            lappend C [list $v 0 [expr {[Track [expr {$x0 + $R(cut) + 1}] 1000000] - $R(cut)}]]
            set push 1
        }
        if {$push} continue
        set sites [expr {max($forcesites, int(ceil([dict get $X W] / double($R(site)))))}]
        break
    }
    if {!$sites} { error "$cell: pins found no track" }
    dict create cell $cell order $order nslots $ns pslots $ps ncols $ncols pcols $pcols routes $routes \
        shape $shape x $X sites $sites width [expr {$sites * $R(site)}] items $items levels $L
}
proc gen::ByKey {items a b} {
    set ka [lindex [dict get $items $a] 1]; set kb [lindex [dict get $items $b] 1]
    expr {$ka < $kb ? -1 : $ka > $kb ? 1 : [string compare $a $b]}
}
# The first li1 track x in [l, r], or "".
proc gen::Track {l r} {
    variable R
    set k [expr {int(ceil(($l - $R(lioff)) / double($R(lipitch))))}]
    set t [expr {$R(lioff) + $k * $R(lipitch)}]
    expr {$t <= $r ? $t : ""}
}

# Least solution of x_j >= x_i + d (longest paths from the origin); a cycle of positive weight
# means the constraints cannot all hold.
proc gen::Solve {C} {
    set X [dict create 0 0]
    foreach c $C { lassign $c j i; dict set X $j 0; dict set X $i 0 }
    set n [dict size $X]
    for {set it 0} {$it <= $n} {incr it} {
        set changed 0
        foreach c $C {
            lassign $c j i d
            set v [expr {[dict get $X $i] + $d}]
            if {$v > [dict get $X $j]} { dict set X $j $v; set changed 1 }
        }
        if {!$changed} { return $X }
    }
    error "the spacing constraints cannot all hold (a positive cycle)"
}

# ---- Shapes of the plan (absolute nm) ---------------------------------------------------------------

proc gen::X {p v} { dict get $p x $v }
# x of the item at key k of net x (its column in the plane, else its climb).
proc gen::NodeX {p plane k x} {
    set items [dict get $p items]
    if {[dict exists $items c$plane$k] && [lindex [dict get $items c$plane$k] 2] eq $x} { return [X $p c$plane$k] }
    if {[dict exists $items dr$k]} { return [X $p dr$k] }
    error "no item of $x at key $k"
}
proc gen::NodeVar {items plane k x} {
    if {[dict exists $items c$plane$k] && [lindex [dict get $items c$plane$k] 2] eq $x} { return c$plane$k }
    return dr$k
}
# Every li1 rect of net x: {x1 y1 x2 y2}.
proc gen::NetRects {p x} {
    variable R
    set out {}
    dict for {name it} [dict get $p items] {
        lassign $it v k net rects
        if {$net ne $x} continue
        set x0 [X $p $v]
        foreach r $rects { lappend out [list [expr {$x0 + [lindex $r 0]}] [lindex $r 1] [expr {$x0 + [lindex $r 2]}] [lindex $r 3]] }
    }
    if {![dict exists $p routes $x]} { return $out }
    lassign [dict get $p routes $x] cost drops pseg nspan
    set L [dict get $p levels]
    set c $R(cut); set e $R(lienc)
    set items [dict get $p items]
    foreach d $drops {
        set xd [X $p dr$d]
        foreach pl {n p} lv {nbar pb} ext [list $e 0] {
            if {[dict exists $items c$pl$d] && [lindex [dict get $items c$pl$d] 2] eq $x} {
                set xc [X $p c$pl$d]
                lassign [dict get $L $lv] y1 y2
                # In the nfet row the column and the climb stand side by side up to the column's top.
                if {$pl eq "n"} { set y2 [dict get $L ntopli] }
                lappend out [list [expr {min($xc - $ext, $xd)}] $y1 [expr {max($xc + $c + $ext, $xd + $c)}] $y2]
            }
        }
    }
    foreach s $nspan {
        lassign $s a b
        set x1 [expr {[NodeX $p n $a $x] - ([dict exists $p items cn$a] ? $e : 0)}]
        set x2 [expr {[NodeX $p n $b $x] + $c + ([dict exists $p items cn$b] ? $e : 0)}]
        lappend out [list $x1 {*}[lindex [dict get $L nbar] 0] $x2 [lindex [dict get $L nbar] 1]]
    }
    foreach s $pseg {
        lassign $s lv a b
        set ext [expr {$lv eq "pt" ? $e : 0}]
        set x1 [expr {[NodeX $p p $a $x] - $ext}]; set x2 [expr {[NodeX $p p $b $x] + $c + $ext}]
        lappend out [list $x1 [lindex [dict get $L $lv] 0] $x2 [lindex [dict get $L $lv] 1]]
    }
    return $out
}
# A track point (x, y) inside one of the rects, or "".
proc gen::OnTrack {rects} {
    variable R
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set tx [Track $x1 $x2]
        set k [expr {int(ceil(($y1 - $R(lioy)) / double($R(lipy))))}]
        set ty [expr {$R(lioy) + $k * $R(lipy)}]
        if {$tx ne "" && $ty <= $y2} { return [list $tx $ty] }
    }
    return ""
}

# ---- Drawing (Magic) ---------------------------------------------------------------------------------

proc gen::cell {labdir netlist args} {
    variable R
    set t0 [gen::ms]
    set opt [dict merge [list -out [pwd]] $args]
    set out [dict get $opt -out]
    dict unset opt -out
    set p [plan $labdir $netlist {*}$opt]
    set t1 [gen::ms]
    if {[info commands cellgen::begin] eq ""} { source [file join $::gen_root tcl cellgen.tcl] }
    Draw $p $labdir $netlist $out
    set t2 [gen::ms]
    set cell [dict get $p cell]
    set msg "gen: $cell order [dict get $p order], [dict get $p sites] sites, breaks [dict get $p breaks] (minimum [dict get $p euler_min]), plan [expr {$t1 - $t0}] ms, drawing [expr {$t2 - $t1}] ms"
    puts $msg
    set f [open [file join $out $cell.gen.txt] w]; puts $f $msg; close $f
    return $p
}

proc gen::Draw {p labdir netlist out} {
    variable R
    set cell [dict get $p cell]
    set L [dict get $p levels]
    set N [llength [dict get $p order]]
    set c $R(cut)
    cellgen::begin $cell [dict get $p sites] $out
    cellgen::rails
    cellgen::wells
    proc ::gen::Rect {layer r} { cellgen::rect $layer {*}[lmap v $r { expr {$v / 1000.0} }] }
    # Diffusion islands, then the gates over them.
    foreach plane {n p} dt {ndiff pdiff} gt {scnmos scpmoshvt} yr [list [dict get $L ndiff] [dict get $L pdiff]] {
        set cols [lsort -integer -index 0 [dict get $p ${plane}cols]]
        set k0 [lindex $cols 0 0]
        set x1 [expr {[X $p c$plane$k0] - $R(cenc)}]
        foreach col $cols {
            lassign $col k
            if {$k % 4 == 3} {
                Rect $dt [list $x1 [lindex $yr 0] [expr {[X $p c$plane$k] + $c + $R(cenc)}] [lindex $yr 1]]
                set x1 [expr {[X $p c$plane[expr {$k + 2}]] - $R(cenc)}]
            }
        }
        set kl [lindex $cols end 0]
        Rect $dt [list $x1 [lindex $yr 0] [expr {[X $p c$plane$kl] + $c + $R(cenc)}] [lindex $yr 1]]
        for {set k 1} {$k <= $N} {incr k} {
            set g [X $p g$plane$k]
            Rect $gt [list $g [lindex $yr 0] [expr {$g + $R(L)}] [lindex $yr 1]]
        }
    }
    # Poly: gate ends, the pad (hull of both gates and the contact's enclosure), the contact.
    lassign [dict get $L ndiff] nb nt
    lassign [dict get $L pdiff] pb pt
    lassign [dict get $L ppad] py1 py2
    for {set k 1} {$k <= $N} {incr k} {
        set gn [X $p gn$k]; set gp [X $p gp$k]; set px [X $p px$k]
        Rect poly [list $gn [expr {$nb - $R(endcap)}] [expr {$gn + $R(L)}] $nb]
        Rect poly [list $gn $nt [expr {$gn + $R(L)}] $py1]
        Rect poly [list $gp $py2 [expr {$gp + $R(L)}] $pb]
        Rect poly [list $gp $pt [expr {$gp + $R(L)}] [expr {$pt + $R(endcap)}]]
        Rect poly [list [expr {min($gn, $gp, $px - $R(penc))}] $py1 [expr {max($gn, $gp) + $R(L) > $px + $c + $R(penc) ? max($gn, $gp) + $R(L) : $px + $c + $R(penc)}] $py2]
        Rect polycont [list $px [lindex [dict get $L pcont] 0] [expr {$px + $c}] [lindex [dict get $L pcont] 1]]
    }
    # Contacts of every column, by plane and shape.
    set shape [dict get $p shape]
    foreach col [dict get $p ncols] {
        lassign $col k
        foreach y [dict get $L ncuts] { Rect ndiffc [list [X $p cn$k] $y [expr {[X $p cn$k] + $c}] [expr {$y + $c}]] }
    }
    foreach col [dict get $p pcols] {
        lassign $col k
        set ys [dict get $L pcut_[string map {bl b} [dict get $shape $k]]]
        foreach y $ys { Rect pdiffc [list [X $p cp$k] $y [expr {[X $p cp$k] + $c}] [expr {$y + $c}]] }
    }
    # li1 of every net, the rails' columns included.
    set nets [lsort -unique [lmap {n it} [dict get $p items] { lindex $it 2 }]]
    foreach x $nets { foreach r [NetRects $p $x] { Rect locali $r } }
    # met1 where li1 cannot join a net's pieces: an mcon on one column of each piece, one bar.
    dict for {x o} [dict get $p routes] {
        lassign $o cost drops pseg nspan met1 comps
        if {$met1 eq ""} continue
        lassign $R(m1enc) e1 e2
        set xs {}
        if {$met1 eq "n"} {
            set y [lindex [dict get $L ncuts] 1]
            foreach comp $comps { lappend xs [X $p cn[lindex $comp 0]] }
            set ys [list $y]
        } else {
            set ys {}
            foreach col [dict get $p pcols] {
                lassign $col k net
                if {$net ne $x} continue
                lappend xs [X $p cp$k]
                lappend ys [lindex [dict get $L pcut_[string map {bl b} [dict get $shape $k]]] end-1]
            }
        }
        foreach xx $xs yy $ys {
            if {$yy eq ""} { set yy [lindex $ys 0] }
            Rect viali [list $xx $yy [expr {$xx + $c}] [expr {$yy + $c}]]
        }
        set ya [tcl::mathfunc::min {*}$ys]; set yb [expr {[tcl::mathfunc::max {*}$ys] + $c}]
        Rect metal1 [list [expr {[tcl::mathfunc::min {*}$xs] - $e2}] [expr {$ya - $e1}] [expr {[tcl::mathfunc::max {*}$xs] + $c + $e2}] [expr {$yb + $e1}]]
    }
    # Ports, in the schematic's order: signals on li1 over a track point, rails on met1, bodies on wells.
    lassign [euler::read_subckt $netlist $cell] pins
    set W [expr {[dict get $p sites] * $R(site)}]
    set H [dict get $L H]
    set hw [expr {[nm $::rule(rail_width)] / 2}]
    foreach pin $pins {
        switch -- $pin {
            VPWR { cellgen::pin VPWR metal1 0 [expr {($H - $hw) / 1000.0}] [expr {$W / 1000.0}] [expr {($H + $hw) / 1000.0}] inout power }
            VGND { cellgen::pin VGND metal1 0 [expr {-$hw / 1000.0}] [expr {$W / 1000.0}] [expr {$hw / 1000.0}] inout ground }
            VPB  { cellgen::pin VPB nwell 0.1 2.3 0.4 2.6 inout power }
            VNB  { cellgen::pin VNB pwell 0.1 0.1 0.4 0.4 inout ground }
            default {
                set rects [NetRects $p $pin]
                set on ""
                foreach r $rects { if {[OnTrack [list $r]] ne ""} { set on $r; break } }
                if {$on eq ""} { error "$cell: no li1 of $pin covers a track point" }
                set dir [expr {$pin in [dict get $p outputs] ? "output" : "input"}]
                cellgen::pin $pin locali {*}[lmap v $on { expr {$v / 1000.0} }] $dir signal
            }
        }
    }
    cellgen::finish $::rule(template_hints)
}
# Magic's interpreter has no `clock` command of its own name (its console hides it); the ensemble's
# implementation is still there.
proc gen::ms {} {
    if {[info commands ::tcl::clock::milliseconds] ne ""} { return [::tcl::clock::milliseconds] }
    return [clock milliseconds]
}

proc gen::orders {labdir netlist} { plan $labdir $netlist -orders 1 }
