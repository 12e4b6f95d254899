# The library's abutment bench (make abut, built by tests/run.tcl): every ordered pair of lab cells
# side by side, each also mirrored, rows flipped, hd cells at both ends, clean in Magic's full DRC
# and the kit's KLayout deck. Then a cell whose diffusion comes 0.05 um from its edge must fail it.
source [file join [file dirname [info script]] lib.tcl]
need_kit abut
cd $::root
set labs [labs]
set n [llength $labs]
set res [readfile build/abut/abut.result]
set k [readfile build/abut/kdrc.result]
if {$res eq "" || $k eq ""} { fail abut.built "no build/abut/abut.result or kdrc.result: make abut did not run"; exit 0 }
set fresh 1
foreach l $labs { if {[file mtime labs/$l/$l.mag] > [file mtime build/abut/abut.result]} { set fresh 0 } }
check abut.fresh {$fresh} "build/abut is older than a lab's .mag"
set cells [lrange [lsearch -inline -index 0 [split $res \n] cells] 1 end]
check abut.every_cell {[lsort $cells] eq [lsort $labs]} "bench holds '$cells', labs are '$labs'"
check abut.every_pair {[regexp -line "^pairs [expr {$n * $n}]$" $res] && [regexp -line "^rows [expr {2 * $n * $n}]$" $res]} \
    "want $n x $n ordered pairs in [expr {2*$n*$n}] rows: $res"
set d [lsearch -inline -index 0 [split $res \n] drc]
check abut.drc_magic {[lindex $d 1] eq "0"} "Magic full DRC: $d"
check abut.drc_klayout {[regexp -line {^klayout_drc 0$} $k]} "KLayout: [string range $k 0 300]"
puts "  abut: $n cells, [expr {$n*$n}] ordered pairs, [expr {2*$n*$n}] rows"

# A copy of the first lab whose ndiff reaches 0.05 um from its left edge: beside an hd cell and its
# own mirror that is under diff/tap.3 (0.27), so both decks must count it.
set lab [lindex $labs 0]
set b [file normalize build/test12]
file delete -force $b
file mkdir $b/labs/$lab $b/run
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set f [open $b/edit.tcl w]
puts $f "tech unlock scnmos\nload $lab\nbox values 0.05um 0.3um 0.2um 0.8um\npaint ndiff\nsave $lab\nquit -noprompt"
close $f
file copy labs/$lab/$lab.mag $b/labs/$lab/$lab.mag
cd $b/labs/$lab
lassign [run {*}$magic $b/edit.tcl] rc out
cd $b/run
set env(DULAB_CELLS) $lab
set env(DULAB_LABS) $b/labs
lassign [run {*}$magic $::root/tcl/abut.tcl] rc out
set d [lsearch -inline -index 0 [split [readfile $b/run/abut.result] \n] drc]
check abut.catches_edge_diff.magic {[string is integer -strict [lindex $d 1]] && [lindex $d 1] > 0} "Magic counted '$d'"
lassign [run tclsh $::root/tcl/kdrc.tcl -threads 2 $b/run/abut.gds abut $b/run/abut.lyrdb] rc out
check abut.catches_edge_diff.klayout {$rc == 1 && [regexp -line {^klayout_drc [1-9]} $out]} "exit $rc: $out"
