# datasheet.tcl: one page comparing the lab cell with its nearest sky130_fd_sc_hd cell.
#   tclsh tcl/datasheet.tcl --lab labs/nand2_1 --views views/nand2_1 --work build/nand2_1/kit > datasheet.txt
# --views: our views (CELL__<corner>.lib for each corner of rules.tcl, CELL.lef for the area).
# --work: where the kit cell's own netlist runs through our char.tcl ("bench"), both corners at once;
#   a Liberty already there is reused.
# Or give the files: --ours "CORNER A.lib ..." (--lef CELL.lef | --area UM2) [--bench "CORNER B.lib ..."].
# The kit's Liberty and LEF come from PDK_ROOT. Delays are read at the documented point
# (lib::point, the same index in every file: nearest 0.1 ns slew, 0.005 pF load). Reported only.

source [file join [file dirname [file normalize [info script]]] spice.tcl]

foreach k {lef area ours bench views work} { set o($k) "" }
sp::opts $argv {lab lef area ours bench views work} o
set labd [sp::lab $o(lab)]
set cell [dict get $labd cell]; set kcell [dict get $labd kit_cell]
if {$o(views) ne ""} {
    foreach corner [dict keys $::rule(corners)] { lappend o(ours) $corner [file join $o(views) ${cell}__$corner.lib] }
    if {$o(lef) eq "" && $o(area) eq ""} { set o(lef) [file join $o(views) $cell.lef] }
}
if {$o(ours) eq ""} { sp::die "datasheet: give --views DIR or --ours \"CORNER FILE ...\"" }
foreach {corner f} $o(ours) {
    if {![file readable $f]} { sp::die "$f: cannot read: run char.tcl for $corner first" }
}

# The kit cell through our own bench, once per work folder.
if {$o(work) ne "" && $o(bench) eq ""} {
    file mkdir $o(work)
    set w [file normalize $o(work)]
    set kitsp [file join [sp::kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    lassign [sp::subckt $kitsp $kcell] - block
    set f [open [file join $w $kcell.spice] w]; puts -nonewline $f $block; close $f
    set chans {}
    foreach corner [dict keys $::rule(corners)] {
        set out [file join $w ${kcell}__$corner.lib]
        lappend o(bench) $corner $out
        if {[file exists $out]} continue
        lappend chans [open "|[list tclsh [file join $::root tcl char.tcl] --lab $o(lab) \
            --netlist [file join $w $kcell.spice] --subckt $kcell --corner $corner --area 1 \
            --out $out --work [file join $w char] 2>@1]" r]
    }
    foreach ch $chans {
        set log [read $ch]
        if {[catch {close $ch}]} { sp::die "datasheet: char.tcl on the kit cell failed: $log" }
    }
}

proc lefsize {file name} {
    set f [open $file]; set t [read $f]; close $f
    if {[regexp -indices -line "^MACRO\\s+$name\\s*$" $t at] &&
        [regexp -start [lindex $at 0] {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { return [list $w $h] }
    return {}
}
set kitlef [file join [sp::kit] libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
lassign [lefsize $kitlef $kcell] kw kh
if {$o(lef) ne ""} {
    lassign [lefsize $o(lef) $cell] w h
    if {$w eq ""} { sp::die "$o(lef): no MACRO $cell with SIZE: give the cell's LEF or --area" }
    set area [expr {$w*$h}]; set box "[format %.3f $w] x [format %.3f $h] um"
} elseif {[string is double -strict $o(area)]} {
    set area $o(area); set box "given"
} else { sp::die "datasheet: give --lef CELL.lef or --area UM2" }

# Each source of numbers: label -> corner -> cell node.
set src {}
foreach {corner f} $o(ours) { dict set src ours $corner [lib::cell [lib::load $f]] }
foreach {corner f} $o(bench) { dict set src bench $corner [lib::cell [lib::load $f]] }
foreach corner [dict keys [dict get $src ours]] {
    sp::corner $corner
    dict set src kit $corner [lib::kit_cell [sp::kit_lib $corner] $kcell]
}

proc at {node out in type i j} {
    if {[catch {lib::table $node $out $in $type} t]} { return "" }
    lindex $t 2 $i $j
}
proc ns {x} { if {$x eq ""} { return "      -" }; format %7.4f $x }

set P "dulab datasheet: $cell, nearest kit cell $kcell (reported only, no pass mark)\n"
append P "function   [dict get $labd function]\n"
append P "area       ours [format %.4f $area] um2 ($box); kit [format %.4f [expr {$kw*$kh}]] um2 ($kw x $kh um); ratio [format %.2f [expr {$area/($kw*$kh)}]]\n\n"
append P "Delays in ns, 50 %; ours = our Liberty of our cell; bench = kit cell netlist through our char.tcl;\n"
append P "kit = the kit's Liberty. All at the same table index.\n"
append P [format "%-13s %-16s %-6s %-15s %7s %7s %7s %8s\n" corner point arc edge ours bench kit ours/kit]
set worst {}
dict for {corner ours} [dict get $src ours] {
    set arcs {}
    foreach pin [lib::find $ours g pin] {
        foreach tm [lib::find $pin g timing] { lappend arcs [list [lib::attr $tm related_pin] [lindex $pin 2 0]] }
    }
    lassign [lib::table $ours [lindex $arcs 0 1] [lindex $arcs 0 0] cell_rise] idx1 idx2
    lassign [lib::point $idx1 $idx2] i j
    set pt "[format %.4f [lindex $idx1 $i]]/[format %.5f [lindex $idx2 $j]]"
    foreach a $arcs {
        lassign $a in out
        foreach type {cell_rise cell_fall rise_transition fall_transition} {
            set v {}
            foreach s {ours bench kit} {
                lappend v [expr {[dict exists $src $s $corner] ? [at [dict get $src $s $corner] $out $in $type $i $j] : ""}]
            }
            lassign $v vo vb vk
            set r [if {$vo ne "" && $vk ne ""} { format %8.2f [expr {$vo/$vk}] } else { string repeat " " 8 }]
            append P [format "%-13s %-16s %-6s %-15s %s %s %s %s\n" $corner $pt "$in->$out" $type [ns $vo] [ns $vb] [ns $vk] $r]
            if {[string match cell_* $type]} {
                foreach s {ours bench kit} x $v {
                    if {$x ne "" && (![dict exists $worst $corner $s] || $x > [lindex [dict get $worst $corner $s] 0])} {
                        dict set worst $corner $s [list $x "$in->$out $type"]
                    }
                }
            }
        }
    }
}
append P "\nWorst cell delay at that point, ns\n"
dict for {corner w} $worst {
    set line [format "%-13s" $corner]
    foreach s {ours bench kit} {
        if {[dict exists $w $s]} { lassign [dict get $w $s] x why; append line " $s [format %.4f $x] ($why);" }
    }
    append P "$line\n"
}
append P "\nInput pin capacitance, pF (mean of rise and fall)\n"
dict for {corner ours} [dict get $src ours] {
    set line [format "%-13s" $corner]
    foreach pin [lib::find $ours g pin] {
        if {[lib::attr $pin direction] ne "input"} continue
        set p [lindex $pin 2 0]
        append line " $p ours [format %.5f [lib::attr $pin capacitance]]"
        foreach s {bench kit} {
            if {![dict exists $src $s $corner]} continue
            foreach kp [lib::find [dict get $src $s $corner] g pin] {
                if {[lindex $kp 2 0] eq $p} { append line " $s [format %.5f [lib::attr $kp capacitance]]" }
            }
        }
        append line ";"
    }
    append P "$line\n"
}
append P "\nCell leakage (mean over input states), nW\n"
dict for {corner ours} [dict get $src ours] {
    set line [format "%-13s" $corner]
    foreach s {ours bench kit} {
        if {[dict exists $src $s $corner]} { append line " $s [format %.6f [lib::attr [dict get $src $s $corner] cell_leakage_power]]" }
    }
    append P "$line\n"
}
puts -nonewline $P
