# The routed block (block/, built earlier in the CI run by `make -C block`): every lab cell instanced,
# STA clean, Magic DRC 0, KLayout full deck 0, LVS match, all on this run's merged GDS. Then each
# verdict is shown to fail on a damaged input, so none of them can pass by default.
#   DULAB_BLOCK_RUN names the run folder under build/block/ (default: run, as block/Makefile).
source [file join [file dirname [info script]] lib.tcl]
need_kit block
cd $::root
set ::dulab_check_lib 1
source [file join $::root block check.tcl]

set runname [expr {[info exists env(DULAB_BLOCK_RUN)] ? $env(DULAB_BLOCK_RUN) : "run"}]
set w [file join $::root build block $runname]
set r $w/results/sky130hd/dulab_block/base
set c $w/checks
set gds $r/6_final.gds
set v   $r/6_final.v
if {![file exists $gds] || ![file exists $v]} {
    fail block.built "no $gds or $v: make -C block did not run or failed"
    exit 0
}
pass block.built
proc verdict {name result} {
    lassign $result ok detail
    check $name {$ok} "$detail"
}
# A result counts only if this build wrote it after the merged GDS.
proc fresh {f} { expr {[file exists $f] && [file mtime $f] >= [file mtime $::gds]} }

# Inputs: each lab's own Liberty, characterised in this build.
set inputs [readfile $w/inputs.txt]
regexp -line {^liberty (.*)$} $inputs - libs
set want [lmap l [labs] { file join $::root build $l views ${l}__tt_025C_1v80.lib }]
check block.liberty {[info exists libs] && [lsort $libs] eq [lsort $want]} \
    "the block used [expr {[info exists libs] ? $libs : {no recorded Liberty}}]"

# Every lab cell is instanced in the routed netlist.
verdict block.cells [verdict_cells $v [labs]]
set n [llength [regexp -all -line -inline {^\s*\w+\s+\S+\s*\(\.} [readfile $v]]]
puts "  block: $n instances in the routed netlist ([lindex [verdict_cells $v [labs]] 1])"

# Placement: every lab cell in both row orientations (N and FS), and beside an hd cell on its left
# and on its right somewhere in the block, read from the routed DEF with widths from the LEFs.
proc lefsizes {file} {
    set out {}; set m ""
    foreach line [split [readfile $file] \n] {
        if {[regexp {^MACRO (\S+)} $line -> m]} continue
        if {$m ne "" && [regexp {^\s*SIZE ([0-9.]+) BY} $line -> w]} { dict set out $m $w; set m "" }
    }
    return $out
}
set width [lefsizes $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef]
foreach l [labs] { set width [dict merge $width [lefsizes build/$l/grade/$l.lef]] }
set def [readfile $r/6_final.def]
regexp {UNITS DISTANCE MICRONS (\d+)} $def -> dbu
set rows {}
foreach {- inst cell x y orient} [regexp -all -inline {\n\s*- (\S+) (\S+)[^;]*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)} $def] {
    dict lappend rows $y [list [expr {$x / double($dbu)}] $cell $orient]
}
set orients {}; set lefts {}; set rights {}
dict for {y list} $rows {
    set list [lsort -real -index 0 $list]
    for {set i 0} {$i < [llength $list]} {incr i} {
        lassign [lindex $list $i] x cell orient
        if {$cell ni [labs]} continue
        dict lappend orients $cell $orient
        foreach {side k} {lefts -1 rights 1} {
            set nb [lindex $list [expr {$i + $k}]]
            if {$nb eq ""} continue
            lassign $nb nx ncell
            set touch [expr {$k < 0 ? abs($nx + [dict get $width $ncell] - $x) < 1e-6 : abs($x + [dict get $width $cell] - $nx) < 1e-6}]
            if {$touch && [string match sky130_fd_sc_hd__* $ncell]} { dict lappend $side $cell $ncell }
        }
    }
}
proc kinds {d key} { expr {[dict exists $d $key] ? [lsort -unique [dict get $d $key]] : {}} }
foreach l [labs] {
    set o [kinds $orients $l]
    check block.place.$l.orientations {"N" in $o && "FS" in $o} "$l placed only in '$o'"
    foreach side {left right} {
        check block.place.$l.hd_$side {[llength [kinds [set ${side}s] $l]]} "no $l instance has an hd cell abutting its $side side"
    }
    puts "  block: $l in [join $o { and }] rows; hd cells abutting on the left: [kinds $lefts $l]; on the right: [kinds $rights $l]"
}

verdict block.merge [verdict_merge $w/logs/sky130hd/dulab_block/base/6_1_merge.log]
foreach {name file proc} [list sta $c/sta.log verdict_sta mdrc $c/mdrc.log verdict_mdrc \
                              kdrc $c/kdrc.out verdict_kdrc lvs $c/lvs/lvs.out verdict_lvs] {
    if {![fresh $file]} { fail block.$name "$file missing or older than the merged GDS"; continue }
    verdict block.$name [$proc $file]
}

# ---- each verdict must be able to fail ---------------------------------------------------------
set neg $w/negative
file delete -force $neg
file mkdir $neg

# STA without the lab Liberty: the lab cells become black boxes (Warning 198), delays 0.
set env(DULAB_LIBS)  $::env(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set env(DULAB_CELLS) [labs]
set env(DULAB_V)     $v
set env(DULAB_SDC)   $r/6_final.sdc
set env(DULAB_SPEF)  ""
lassign [run sta -no_init -exit block/sta.tcl] rc out
set f [open $neg/sta_nolib.log w]; puts $f $out; close $f
check block.sta.catches_black_box {![lindex [verdict_sta $neg/sta_nolib.log] 0] && [regexp {Warning 19[89]} $out]} \
    "STA without the lab Liberty passed"

# Magic DRC on a lab cell alone: the lone cell's tap faults must be counted, not 0.
if {[regexp -line {^gds (.*)$} $inputs - cellgds]} {
    set lab [lindex [labs] 0]
    set g [lsearch -inline [split $cellgds] */$lab.gds]
    set env(DULAB_GDS) $g
    set env(DULAB_TOP) $lab
    set pwd [pwd]; cd $neg
    lassign [run magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        $::root/block/mdrc.tcl] rc out
    cd $pwd
    set f [open $neg/mdrc_lone.log w]; puts $f $out; close $f
    lassign [verdict_mdrc $neg/mdrc_lone.log] ok detail
    check block.mdrc.catches_lone_cell {!$ok && [regexp {nwell\.4} $out]} "lone $lab: $detail"
} else {
    fail block.mdrc.catches_lone_cell "inputs.txt records no cell GDS"
}

# LVS with two inputs of one lab-cell instance swapped in the schematic: netgen must not match.
set sch [readfile $c/lvs/dulab_block.sch.spice]
set swapped ""
set done 0
foreach line [split $sch \n] {
    if {!$done && [regexp {^X\S+ } $line] && [lindex $line end] in [labs]} {
        set nets [lrange $line 1 end-1]
        if {[lindex $nets 0] ne [lindex $nets 1]} {
            set line [join [list [lindex $line 0] [lindex $nets 1] [lindex $nets 0] {*}[lrange $nets 2 end] [lindex $line end]]]
            set done 1
        }
    }
    append swapped $line \n
}
if {$done && [file exists $c/lvs/dulab_block.spice]} {
    set f [open $neg/swapped.sch.spice w]; puts -nonewline $f $swapped; close $f
    lassign [run netgen -batch lvs "$c/lvs/dulab_block.spice dulab_block" "$neg/swapped.sch.spice dulab_block" \
        $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $neg/swapped.out] rc out
    lassign [verdict_lvs $neg/swapped.out] ok detail
    check block.lvs.catches_swap {!$ok && [file exists $neg/swapped.out]} "swapped inputs still match"
} else {
    fail block.lvs.catches_swap "no lab-cell instance to swap, or no extracted layout netlist"
}
