# kdrc.tcl: the kit's full KLayout DRC deck (FEOL, BEOL, off-grid) on one GDS, counted.
#   tclsh tcl/kdrc.tcl ?-threads N? ?-pins? GDS TOPCELL REPORT.lyrdb
#   tclsh tcl/kdrc.tcl ?-threads N? -benches BENCHES REPORT.lyrdb
# Prints `klayout_drc <count>` and the rules with items (count each), first few only.
# Exit 0 only when the deck ran, the report was written and holds zero items.
#   -threads N  KLayout threads (default: nproc)
#   -pins       the GDS is a flow's merged GDS whose pin shapes may sit on datatype 16 only:
#               a copy (beside the report) gets every L/16 shape of a drawn layer also on L/20.
#               The input file is never changed.
#   -benches    a grade's benches (BENCHES: grade.tcl's benches.txt, tcl/drcfault.tcl; each bench's
#               GDS beside it) in one run of the deck, as the deck's start-up is most of its time:
#               one GDS (beside the report) holds every bench, each with its own copies of its
#               cells (so each is checked as alone), far enough apart that no rule reaches from
#               one to the next. Prints `klayout_drc BENCH <count>` per bench, `  RULE BENCH n ...`
#               and one `fault drc_klayout ...` line per rule (the cell's frame, tcl/drcfault.tcl).
# sky130A.lydrc alone skips FEOL; sky130A_mr.drc with feol=1 beol=1 offgrid=1 is the full deck.
proc kdrc_usage {} {
    puts stderr "usage: tclsh kdrc.tcl ?-threads N? ?-pins? GDS TOPCELL REPORT.lyrdb | ?-threads N? -benches BENCHES REPORT.lyrdb"
    exit 2
}
proc kdrc_nproc {} {
    if {[catch {exec nproc} n]} { set n 4 }
    return $n
}

set threads [kdrc_nproc]
if {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne ""} { set threads $::env(NUM_CORES) }
set pins 0
set benches ""
set args $argv
while {[string match -* [lindex $args 0]]} {
    switch -- [lindex $args 0] {
        -threads { set threads [lindex $args 1]; set args [lrange $args 2 end] }
        -pins    { set pins 1; set args [lrange $args 1 end] }
        -benches { set benches [lindex $args 1]; set args [lrange $args 2 end] }
        default  { kdrc_usage }
    }
}
if {$benches ne ""} {
    if {[llength $args] != 1 || $pins} { kdrc_usage }
    set report [lindex $args 0]
    set gds [file rootname [file normalize $report]].gds
    set top kdrc_benches
} else {
    if {[llength $args] != 3} { kdrc_usage }
    lassign $args gds top report
}
foreach v {PDK_ROOT PYTHON_EXE} {
    if {![info exists ::env($v)]} { puts stderr "kdrc: $v is not set"; exit 2 }
}
set gds    [file normalize $gds]
set report [file normalize $report]
set deck   [file normalize $::env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc]
if {![file readable $deck]} { puts stderr "kdrc: no deck $deck"; exit 2 }
file mkdir [file dirname $report]
file delete -force $report

if {$benches ne ""} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    source [file join $root rules.tcl]
    source [file join $root tcl drcfault.tcl]
    set benches [file normalize $benches]
    if {![file readable $benches]} { puts stderr "kdrc: no benches file $benches"; puts "klayout_drc error"; exit 2 }
    drcfault::load $benches
    set files {}
    dict for {b v} $drcfault::benches {
        set f [file join [file dirname $benches] [lindex $v 0]]
        if {![file readable $f]} { puts stderr "kdrc: no GDS $f"; puts "klayout_drc error"; exit 2 }
        lappend files $b $f
    }
    # Each bench keeps its own frame but for a shift in y (printed: `shift BENCH dy y1 y2`, its
    # extent in the merged top). The gap is three times the deck's longest reach (dnwell.2, 6.3 um).
    set py {
import sys, klayout.db as db
out, top, gap = sys.argv[1], sys.argv[2], 20.0
ly = db.Layout()
t = None
y = 0.0
for name, f in zip(sys.argv[3::2], sys.argv[4::2]):
    src = db.Layout(); src.read(f)
    if t is None:
        ly.dbu = src.dbu
        t = ly.create_cell(top)
    c = ly.create_cell(name)
    c.copy_tree(src.cell(name))
    bb = c.dbbox()
    dy = y - bb.bottom if not bb.empty() else y
    t.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(0, dy))))
    print("shift", name, repr(dy), repr(dy + bb.bottom), repr(dy + bb.top))
    y = dy + bb.top + gap
ly.write(out)
}
    if {[catch {exec $::env(PYTHON_EXE) -c $py $gds $top {*}$files 2>@1} out]} {
        puts stderr "kdrc: merging the benches failed: $out"; puts "klayout_drc error"; exit 2
    }
    set shifts {}
    foreach l [split $out \n] { if {[lindex $l 0] eq "shift"} { lappend shifts [lrange $l 1 end] } }
}
if {![file readable $gds]}  { puts stderr "kdrc: no GDS $gds"; exit 2 }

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

if {$benches ne ""} {
    # Every item: its rule, the cell it is reported in, its box there and in the merged top (through
    # the report's first reference of that cell: one instance; a copy of a bench's cell lies in that
    # bench alone). The deck runs hierarchically: an error the same in every instance of the lab
    # cell is reported once, in the cell, in its own frame.
    set py {
import sys, klayout.rdb as rdb, klayout.db as db
r = rdb.ReportDatabase(""); r.load(sys.argv[1])
def up(cid, box):
    for _ in range(64):
        refs = list(r.cell_by_id(cid).each_reference())
        if not refs:
            break
        box = refs[0].trans * box
        cid = refs[0].parent_cell_id
    return box
for c in r.each_category():
    print("cat\t%s\t%s" % (c.name(), " ".join(c.description.split())))
for it in r.each_item():
    b = db.DBox()
    for v in it.each_value():
        for k, g in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                     ("is_edge", "edge"), ("is_path", "path")):
            if getattr(v, k)():
                x = getattr(v, g)()
                b += x if k == "is_box" else x.bbox()
    t = up(it.cell_id(), b) if not b.empty() else b
    nums = [] if b.empty() else [b.left, b.bottom, b.right, b.top, t.left, t.bottom, t.right, t.top]
    print("\t".join(["item", r.category_by_id(it.category_id()).name(), r.cell_by_id(it.cell_id()).name()] +
                    ["%.4f" % v for v in nums]))
}
    if {[catch {exec $::env(PYTHON_EXE) -c $py $report 2>@1} out]} {
        puts stderr "kdrc: cannot read $report: $out"
        puts "klayout_drc error"
        exit 2
    }
    lassign $drcfault::cell cell - - x0 y0
    set desc [dict create]
    set total [dict create]
    foreach s $shifts { dict set total [lindex $s 0] 0 }
    set count [dict create]
    set places [dict create]
    foreach l [split $out \n] {
        set f [split $l \t]
        switch -- [lindex $f 0] {
            cat { dict set desc [lindex $f 1] [lindex $f 2]; continue }
            item {}
            default continue
        }
        lassign $f - cat in x1 y1 x2 y2 tx1 ty1 tx2 ty2
        # The bench whose extent holds the item, else the nearest.
        set bench [lindex $shifts 0 0]; set dy [lindex $shifts 0 1]
        if {$x1 ne ""} {
            set yc [expr {($ty1 + $ty2) / 2.0}]
            set best 1e99
            foreach s $shifts {
                lassign $s b d lo hi
                set dist [expr {$yc < $lo ? $lo - $yc : $yc > $hi ? $yc - $hi : 0}]
                if {$dist < $best} { set best $dist; set bench $b; set dy $d }
            }
        }
        dict incr total $bench
        set name [drcfault::klayout_name $cat [expr {[dict exists $desc $cat] ? [dict get $desc $cat] : ""}]]
        dict update count $name c { dict incr c $bench }
        if {$x1 eq ""} continue
        # copy_tree named the other benches' copies of the cell CELL$1, CELL$2...
        if {[regsub {\$\d+$} $in ""] eq $cell} {
            set p [drcfault::within $bench [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {$x2 - $x0}] [expr {$y2 - $y0}]]]
        } else {
            set p [drcfault::locate $bench [list $tx1 [expr {$ty1 - $dy}] $tx2 [expr {$ty2 - $dy}]]]
        }
        dict lappend places $name {*}$p
    }
    dict for {b n} $total { puts "klayout_drc $b $n" }
    foreach name [lsort -dictionary [dict keys $count]] {
        puts "  [lindex [split $name] 0] [join [dict get $count $name]]"
    }
    foreach name [lsort -dictionary [dict keys $count]] {
        puts "fault drc_klayout [drcfault::text $name [dict get $count $name] [expr {[dict exists $places $name] ? [dict get $places $name] : {}}]]"
    }
    exit [expr {[tcl::mathop::+ {*}[dict values $total]] == 0 ? 0 : 1}]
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
