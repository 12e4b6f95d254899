# v2spice.tcl: the routed Verilog netlist as a SPICE top subcircuit, the schematic side of block LVS.
#   tclsh v2spice.tcl ROUTED.v TOP OUT.spice SUBCKT_FILE...
# SUBCKT_FILEs (the rewritten hd CDL, each lab cell's xschem netlist) give every cell's pin order;
# OUT.spice .includes them. Supply pins, absent from the routed Verilog, go to the flow's global
# nets: VPWR and VPB to VDD, VGND and VNB to VSS (platform pdn.tcl). Instances of subcircuits with no
# devices (tap and fill cells) are left out, as Magic's extraction leaves them out. Anything this
# script does not understand (assign, constants, a cell without a subcircuit) is an error, not a guess.
lassign $argv vfile top out
set subfiles [lrange $argv 3 end]
array set supply {VPWR VDD VPB VDD VGND VSS VNB VSS}

# subcircuit name -> pins, and whether it holds any device
foreach sf $subfiles {
    set f [open $sf]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set cur ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
            set cur $name
            set pinsof($name) [regsub -all {\s+\S+=\S+} $pins {}]
            set devs($name) 0
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cur ""
        } elseif {$cur ne "" && [regexp -nocase {^[mxrcdq]} $line]} {
            incr devs($cur)
        }
    }
}

set f [open $vfile]; set v [read $f]; close $f
regsub -all {//[^\n]*} $v {} v
regsub -all {/\*.*?\*/} $v {} v
# escaped identifiers: \name<space> -> a plain token
proc unesc {s} { regsub -all {\\(\S+)\s} $s {\1 } s; return $s }
set v [unesc $v]
if {![regexp "module\\s+$top\\s*\\((\[^)\]*)\\)\\s*;(.*?)endmodule" $v -> ports body]} {
    puts stderr "v2spice: no module $top in $vfile"; exit 1
}
set ports [string trim [regsub -all {[\s,]+} $ports " "]]
set stmts [split $body ";"]
set insts {}
foreach st $stmts {
    set st [string trim [regsub -all {\s+} $st " "]]
    if {$st eq ""} continue
    if {[regexp {^(input|output|inout|wire)\s} $st -> kind]} {
        if {[regexp {\[} $st]} { puts stderr "v2spice: bus declaration not handled: $st"; exit 1 }
        continue
    }
    if {[regexp {^assign\s} $st] || [regexp {'b} $st]} {
        puts stderr "v2spice: not handled: $st"; exit 1
    }
    if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $st -> cell inst conns]} {
        puts stderr "v2spice: cannot read statement: $st"; exit 1
    }
    if {![info exists pinsof($cell)]} { puts stderr "v2spice: no subcircuit for $cell ($inst)"; exit 1 }
    set map {}
    foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)]*?)\s*\)} $conns] {
        if {$net ne ""} { dict set map $pin $net }
    }
    lappend insts [list $cell $inst $map]
}

set o [open $out w]
puts $o "* $top from $vfile by dulab block/v2spice.tcl"
foreach sf $subfiles { puts $o ".include [file normalize $sf]" }
puts $o ".subckt $top $ports VDD VSS"
set kept 0; set dropped 0
foreach i $insts {
    lassign $i cell inst map
    if {$devs($cell) == 0} { incr dropped; continue }
    set nets {}
    foreach p $pinsof($cell) {
        if {[dict exists $map $p]} {
            lappend nets [dict get $map $p]
        } elseif {[info exists supply($p)]} {
            lappend nets $supply($p)
        } else {
            lappend nets nc_${inst}_$p   ;# an unconnected pin: a net of its own
        }
    }
    dict for {p n} $map {
        if {[lsearch -exact $pinsof($cell) $p] < 0} { puts stderr "v2spice: $cell has no pin $p ($inst)"; exit 1 }
    }
    puts $o "X$inst $nets $cell"
    incr kept
}
puts $o ".ends $top"
close $o
puts "v2spice instances $kept dropped_no_devices $dropped"
