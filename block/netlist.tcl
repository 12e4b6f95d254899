# netlist.tcl: the block's netlist for the labs there are, written into the run folder for the flow.
#   tclsh netlist.tcl IN.v OUT.v CELL...
# IN.v is block/dulab_block.v; CELLs are the lab cells of this run (LAB_CELLS). Every instance of a
# lab cell not among them is given the kit twin its `// stand-in LAB KITCELL` line names (same pins,
# same function), so the netlist stays whole while a lab of issue 8 is not there yet; a lab cell with
# no stand-in must be among CELLs, and every CELL must be instanced: either is an error, not a guess.
# OUT.v is left untouched when its text would not change, so make does not rerun the flow for nothing.
lassign $argv in out
set cells [lrange $argv 2 end]
proc die {msg} { puts stderr "netlist.tcl: $msg"; exit 1 }
if {[llength $argv] < 3} { die "usage: tclsh netlist.tcl IN.v OUT.v CELL..." }
if {[catch {open $in} f]} { die "$in: $f" }
set text [read $f]; close $f

set standin {}
foreach {- lab kit} [regexp -all -line -inline {^// stand-in (\S+)\s+(\S+)\s*$} $text] { dict set standin $lab $kit }
set used {}
set lines {}
set swapped {}
foreach line [split $text \n] {
    if {[regexp {^(\s*)(\w+)(\s+\w+\s*\(\..*)$} $line -> pre master rest] && ![string match sky130_fd_sc_hd__* $master]} {
        dict incr used $master
        if {$master ni $cells} {
            if {![dict exists $standin $master]} { die "$in: lab cell $master is instanced but not among the labs ($cells) and has no stand-in line" }
            dict incr swapped $master
            set line "$pre[dict get $standin $master]$rest"
        }
    }
    lappend lines $line
}
foreach c $cells {
    if {![dict exists $used $c]} { die "$in: lab $c has no instance in the block: add some beside hd cells" }
}
dict for {lab n} $swapped {
    puts "netlist.tcl: $n instances of $lab stood in for by [dict get $standin $lab] (no lab $lab in this run)"
}
set new [join $lines \n]
if {[file exists $out]} {
    set f [open $out]; set old [read $f]; close $f
    if {$old eq $new} { exit 0 }
}
set f [open $out.tmp w]; puts -nonewline $f $new; close $f
file rename -force $out.tmp $out
