# cdl.tcl: a run-time copy of the kit's hd CDL whose devices read as Magic extracts them.
#   tclsh cdl.tcl KIT.cdl OUT.spice
# The CDL writes `MMN0 d g s b nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=... perim=...`; Magic's
# ext2spice writes `X0 d g s b sky130_fd_pr__nfet_01v8 ... w=0.65 l=0.15`. Each M card becomes an
# X card on sky130_fd_pr__<model> keeping w, l and the finger multiplier m (netgen's parallel merge
# adds it up); the layout-only parameters (mult, sa, sb, sd, topography, area, perim) are dropped.
# Continuation lines are joined first. Written under build/, never committed.
lassign $argv in out
set f [open $in]; set text [read $f]; close $f
regsub -all {\n\+} $text { } text
set o [open $out w]
puts $o "* run-time copy of $in, M cards rewritten as sky130_fd_pr__ X cards by dulab block/cdl.tcl"
set n 0
foreach line [split $text \n] {
    if {[regexp -nocase {^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> name d g s b model params]} {
        set keep {}
        foreach p $params {
            if {[regexp -nocase {^(w|l|m)=(\S+)$} $p -> k v]} { lappend keep [string tolower $k]=$v }
        }
        set model [string tolower $model]
        if {![string match sky130_fd_pr__* $model]} { set model sky130_fd_pr__$model }
        puts $o "XM$name $d $g $s $b $model [join $keep]"
        incr n
    } else {
        puts $o $line
    }
}
close $o
puts "cdl_devices $n"
