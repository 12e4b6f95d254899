# 30_sim: simulation, characterisation and the views made from it, on the kit's own nand2_1
# netlist (cut out of the kit into build/, never into git), plus damaged copies that must fail.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
need_kit 30_sim

set b [file join $::root build test30]
file delete -force $b
file mkdir $b
set tcl [file join $::root tcl]
set lab [file join $::root labs nand2_1]
set sub sky130_fd_sc_hd__nand2_1
set tt tt_025C_1v80; set ss ss_n40C_1v60
source $tcl/libcmp.tcl

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# The kit cell's subckt, and a copy with the inner node of the nfet stack cut.
set kit [slurp $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
regexp "\n(.subckt $sub .*?\n.ends)" $kit -> cellsp
spit $b/kit.spice $cellsp\n
set cut [regsub -line {^(X\S+) a_113_47# A Y} $cellsp {\1 cut_node A Y}]
check damaged_copy_differs {$cut ne $cellsp} "the inner node a_113_47# was not found in the kit netlist"
spit $b/cut.spice $cut\n

# Long runs in the background at once: char (tt), the ss sim and the damaged sim.
proc bg {args} { open "|$args 2>@1" r }
proc finish {ch} {
    set out [read $ch]
    set rc 0
    if {[catch {close $ch} e opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    list $rc $out
}
set sim [list tclsh $tcl/sim.tcl --lab $lab --subckt $sub]
set t0 [clock seconds]
set h_char [bg tclsh $tcl/char.tcl --lab $lab --netlist $b/kit.spice --subckt $sub --corner $tt \
    --area 3.7536 --out $b/tt.lib --work $b/char -j 2]
set h_ss [bg {*}$sim --netlist $b/kit.spice --corner $ss --out $b/sim]
set h_cut [bg {*}$sim --netlist $b/cut.spice --corner $tt --out $b/simcut]

lassign [finish $h_ss] rc out
check sim_ss_passes {$rc == 0 && [regexp {result: pass} $out]} "rc $rc: $out"
lassign [finish $h_cut] rc out
check sim_cut_node_fails {$rc == 1 && [regexp {vector 1 1 -> Y=0 got \S+ V FAIL} $out]} "rc $rc: $out"
lassign [run {*}$sim --netlist $b/kit.spice --subckt nosuch --corner $tt --out $b/simbad] rc out
check sim_bad_subckt_exit2 {$rc == 2 && [string match *kit.spice* $out]} "rc $rc: $out"

lassign [finish $h_char] rc out
check char_tt_runs {$rc == 0 && [file exists $b/tt.lib]} "rc $rc: $out"
puts "# char and sims: [expr {[clock seconds] - $t0}] s"
if {$rc} { exit 0 }

# sim on the kit netlist at tt; the re-simulation check of the new Liberty is libcheck's (its own benches).
lassign [run {*}$sim --netlist $b/kit.spice --corner $tt --out $b/sim] rc out
# 4 truth-table vectors, and for each of the two arcs its one sensitising vector and its worst line.
check sim_tt_passes {$rc == 0 && [llength [regexp -all -inline {pass\n} $out]] == 8} "rc $rc: $out"
set libcheck [list tclsh $tcl/libcheck.tcl]
set timing {^(cell_rise|cell_fall|rise_transition|fall_transition)\s+pass}
lassign [run {*}$libcheck --lab $lab --netlist $b/kit.spice --subckt $sub --corner $tt --lib $b/tt.lib --out $b/lc] rc out
check resim_within_tolerance {[regexp -all -line $timing $out] == 4} {$out}

# A Liberty with one delay halved: the first cell_fall value, at the smallest slew and load.
set good [slurp $b/tt.lib]
set at [string first "values(\"" $good [string first cell_fall $good]]
set s [expr {$at + 8}]
set e [expr {[string first , $good $s] - 1}]
set v [string range $good $s $e]
spit $b/half.lib [string replace $good $s $e [format %.10f [expr {$v / 2.0}]]]
lassign [run tclsh $tcl/libcmp.tcl $b/tt.lib $b/tt.lib] rc out
check libcmp_same_passes {$rc == 0} $out
lassign [run tclsh $tcl/libcmp.tcl $b/tt.lib $b/half.lib] rc out
check libcmp_catches_halved_delay {$rc == 1 && [string match "*cell_fall*$v vs*" $out]} "rc $rc: $out"

# The resim check fails when the Liberty's entry at its point is 10 % off.
set lb [lib::load $b/tt.lib]
set lt [lib::table [lib::cell $lb] Y A cell_fall]
lassign [lib::point [lindex $lt 0] [lindex $lt 1]] pi pj
set pv [lindex $lt 2 $pi $pj]
set row [string first "values(\"" $good [string first cell_fall $good]]
for {set k 0} {$k < $pi} {incr k} { set row [string first \n $good [expr {$row + 1}]] }
set ps [string first [format %.10f $pv] $good $row]
spit $b/off.lib [string replace $good $ps [expr {$ps + 11}] [format %.10f [expr {$pv * 1.1}]]]
lassign [run {*}$libcheck --lib $b/off.lib --measured $b/lc/measured.txt] rc out
check resim_catches_10pct {$rc == 1 && [regexp -line {^  FAIL cell_fall A -> Y cell_fall \[\d+,\d+\]} $out]} {rc $rc: $out}

# OpenSTA: the good Liberty passes; one row short by a value fails (OpenSTA itself only warns).
lassign [run tclsh $tcl/sta_check.tcl $b/tt.lib $b/sta_good] rc out
check sta_good_liberty {$rc == 0} $out
set short [string replace $good $s [expr {$e + 2}] ""]
spit $b/short.lib $short
lassign [run tclsh $tcl/sta_check.tcl $b/short.lib $b/sta_short] rc out
check sta_wrong_table_size {$rc != 0 && [string match *1259* $out]} "rc $rc: $out"

# Verilog: specify delays from the Liberty; a changed delay is caught.
lassign [run tclsh $tcl/verilog.tcl $lab $b/tt.lib] rc v
spit $b/nand2_1.v $v\n
lassign [run tclsh $tcl/verilog.tcl --check $b/nand2_1.v $b/tt.lib] rc out
check verilog_check_passes {$rc == 0 && [string match *specify* $v]} "rc $rc: $out"
regexp {\(A => Y\) = \(([0-9.]+),} $v -> d
spit $b/bad.v [string map [list "(A => Y) = ($d," "(A => Y) = ([format %.6f [expr {$d * 1.01}]],"] $v]
lassign [run tclsh $tcl/verilog.tcl --check $b/bad.v $b/tt.lib] rc out
check verilog_check_catches_change {$rc == 1 && [string match *MISMATCH* $out]} "rc $rc: $out"
lassign [run iverilog -DUSE_POWER_PINS -o $b/pp.vvp $b/nand2_1.v] rc out
check verilog_power_pins_compile {$rc == 0} $out

# Every sensitising vector: the kit's a21oi_1 netlist as lab aoi21_1, whose B1 arc is sensitised by
# A1 A2 = 00, 01 and 10. sim.tcl measures all three; char.tcl's tables take the slowest at each
# point, and a Liberty built from the fastest at each point fails the re-simulation on B1's cell_rise.
set sub21 sky130_fd_sc_hd__a21oi_1
regexp "\n(.subckt $sub21 .*?\n.ends)" $kit -> a21
spit $b/a21.spice $a21\n
set lab21 [file join $::root labs aoi21_1]
set h_w [bg tclsh $tcl/char.tcl --lab $lab21 --netlist $b/a21.spice --subckt $sub21 --corner $tt \
    --area 4.9952 --out $b/a21_worst.lib --work $b/char21w -j 2]
set h_f [bg tclsh $tcl/char.tcl --lab $lab21 --netlist $b/a21.spice --subckt $sub21 --corner $tt \
    --area 4.9952 --out $b/a21_fast.lib --work $b/char21f -j 2 --pick fastest]
lassign [finish $h_w] rcw outw
lassign [finish $h_f] rcf outf
check char_worst_and_fastest_run {$rcw == 0 && $rcf == 0} "worst rc $rcw: $outw; fastest rc $rcf: $outf"
set sim21 [list tclsh $tcl/sim.tcl --lab $lab21 --netlist $b/a21.spice --subckt $sub21 --corner $tt]
lassign [run {*}$sim21 --out $b/sim21w] rc out
check sim_every_vector {[llength [regexp -all -line -inline {^arc B1 -> Y negative_unate vector } $out]] == 3} $out
lassign [run {*}$libcheck --lab $lab21 --netlist $b/a21.spice --subckt $sub21 --corner $tt --lib $b/a21_worst.lib --out $b/lc21] rc out
check resim_worst_vector_liberty_passes {[regexp -all -line $timing $out] == 4} {$out}
lassign [run {*}$libcheck --lib $b/a21_fast.lib --measured $b/lc21/measured.txt] rc out
check resim_catches_fastest_vector_liberty {$rc == 1 && [regexp -line {^  FAIL cell_rise B1 -> Y cell_rise } $out]} {rc $rc: $out}
