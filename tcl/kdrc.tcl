# kdrc.tcl: the kit's full KLayout DRC deck (FEOL, BEOL, off-grid) on one GDS, counted.
#   tclsh tcl/kdrc.tcl ?-threads N? ?-pins? GDS TOPCELL REPORT.lyrdb
# Prints `klayout_drc <count>` and the rules with items (count each), first few only.
# Exit 0 only when the deck ran, the report was written and holds zero items.
#   -threads N  KLayout threads (default: nproc)
#   -pins       the GDS is a flow's merged GDS whose pin shapes may sit on datatype 16 only:
#               a copy (beside the report) gets every L/16 shape of a drawn layer also on L/20.
#               The input file is never changed.
# sky130A.lydrc alone skips FEOL; sky130A_mr.drc with feol=1 beol=1 offgrid=1 is the full deck.
proc kdrc_usage {} {
    puts stderr "usage: tclsh kdrc.tcl ?-threads N? ?-pins? GDS TOPCELL REPORT.lyrdb"
    exit 2
}
proc kdrc_nproc {} {
    if {[catch {exec nproc} n]} { set n 4 }
    return $n
}

set threads [kdrc_nproc]
if {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne ""} { set threads $::env(NUM_CORES) }
set pins 0
set args $argv
while {[string match -* [lindex $args 0]]} {
    switch -- [lindex $args 0] {
        -threads { set threads [lindex $args 1]; set args [lrange $args 2 end] }
        -pins    { set pins 1; set args [lrange $args 1 end] }
        default  { kdrc_usage }
    }
}
if {[llength $args] != 3} { kdrc_usage }
lassign $args gds top report
foreach v {PDK_ROOT PYTHON_EXE} {
    if {![info exists ::env($v)]} { puts stderr "kdrc: $v is not set"; exit 2 }
}
set gds    [file normalize $gds]
set report [file normalize $report]
set deck   [file normalize $::env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc]
if {![file readable $gds]}  { puts stderr "kdrc: no GDS $gds"; exit 2 }
if {![file readable $deck]} { puts stderr "kdrc: no deck $deck"; exit 2 }
file mkdir [file dirname $report]
file delete -force $report

if {$pins} {
    set copy [file rootname $report].pins.gds
    set py {
import sys, klayout.db as db
src, dst = sys.argv[1], sys.argv[2]
ly = db.Layout(); ly.read(src)
moved = 0
for li in list(ly.layer_indexes()):
    info = ly.get_info(li)
    if info.datatype != 16:
        continue
    dl = ly.layer(info.layer, 20)
    for c in ly.each_cell():
        for s in c.shapes(li).each():
            if s.is_box() or s.is_polygon() or s.is_path():
                c.shapes(dl).insert(s); moved += 1
ly.write(dst)
print("kdrc_pins", moved)
}
    if {[catch {exec $::env(PYTHON_EXE) -c $py $gds $copy 2>@1} out]} {
        puts stderr "kdrc: pin copy failed: $out"; exit 2
    }
    puts [lindex [split $out \n] end]
    set gds $copy
}

set log [file rootname $report].log
set rc [catch {exec klayout -b -r $deck -rd input=$gds -rd top_cell=$top -rd report=$report \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=$threads > $log 2>@1} err]
if {$rc || ![file exists $report]} {
    puts stderr "kdrc: klayout failed (see $log): $err"
    puts "klayout_drc error"
    exit 2
}

set py {
import sys, klayout.rdb as rdb
r = rdb.ReportDatabase(""); r.load(sys.argv[1])
per = {}
for it in r.each_item():
    c = r.category_by_id(it.category_id()).name()
    per[c] = per.get(c, 0) + 1
print(r.num_items())
for c, n in sorted(per.items(), key=lambda x: -x[1]):
    print(c, n)
}
if {[catch {exec $::env(PYTHON_EXE) -c $py $report 2>@1} out]} {
    puts stderr "kdrc: cannot read $report: $out"
    puts "klayout_drc error"
    exit 2
}
set lines [split [string trim $out] \n]
set count [lindex $lines 0]
if {![string is integer -strict $count]} { puts "klayout_drc error"; exit 2 }
puts "klayout_drc $count"
foreach l [lrange $lines 1 8] { puts "  $l" }
exit [expr {$count == 0 ? 0 : 1}]
