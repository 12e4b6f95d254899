# Sign-off of every lab's reference cell, rebuilt from source by tests/run.tcl (make block):
# layout, DRC, LVS, simulation after extraction, Euler, yield, and the views against the
# committed ones. Each line names the lab and the check.
source [file join [file dirname [info script]] lib.tcl]
need_kit signoff
cd $::root

foreach cell [labs] {
    set b build/$cell
    set g $b/grade
    set v $b/views
    set c views/$cell

    # Layout rebuilt from its script equals the committed .mag.
    set gen [readfile $b/gen/$cell.mag]
    check $cell.layout.rebuilt {$gen ne "" && $gen eq [readfile labs/$cell/$cell.mag]} \
        "build/$cell/gen/$cell.mag differs from labs/$cell/$cell.mag (or is missing): run make $cell and commit"

    # The schematic netlist, from xschem, with no missing symbol.
    set sch [readfile $b/sch/$cell.spice]
    check $cell.schematic {[regexp -nocase {\.subckt} $sch] && ![string match "*IS MISSING*" $sch]} "xschem netlist missing or incomplete"

    # Every grader check and the total.
    set report [readfile $g/report.txt]
    foreach item {template drc_magic drc_klayout lvs devices sim euler copy contacts spacing} {
        set ok [regexp -line "^$item\\s+pass\\s+(\\d+)/(\\d+)" $report - p m]
        check $cell.grade.$item {$ok && $p == $m} "[lindex [regexp -inline -line "^$item .*" $report] 0]"
    }
    set ok [regexp -line {^total\s+(\d+)/(\d+)} $report - p m]
    check $cell.grade.full_marks {$ok && $p == $m && $m == 100} "total [expr {$ok ? "$p/$m" : "missing"}]"
    check $cell.grade.committed {[readfile $c/grade.txt] eq $report} "views/$cell/grade.txt differs from the regenerated report"

    # Magic DRC in full style, and the kit's full KLayout deck, on both benches.
    foreach bench {tap array} {
        set m [regexp -inline -line "^drc.bench_$bench .*" [readfile $g/magic.result]]
        check $cell.drc.magic.$bench {[lindex $m 0 1] eq "pass" && [lindex $m 0 2] == 0} "Magic: $m"
        set k [readfile $g/kdrc.result]
        check $cell.drc.klayout.$bench {[regexp -line "^klayout_drc bench_$bench 0\$" $k]} "KLayout: [string range $k 0 200]"
    }

    # LVS against the xschem netlist, and the device count.
    set l [readfile $g/lvs.result]
    check $cell.lvs {[regexp -line {^lvs pass} $l]} "$l"
    check $cell.devices {[regexp -line {^devices pass} $l]} "$l"

    # Simulation on the extracted netlist with parasitics, at each corner.
    foreach corner [dict keys $::rule(corners)] {
        set s [readfile $g/sim_$corner.result]
        check $cell.sim.$corner {[regexp -line {^exit 0$} $s] && ![regexp -line {FAIL|fail$} $s]} "[lrange [split $s \n] end-3 end]"
    }

    # Views: LEF, CDL and Verilog as committed; Liberty within tolerance; LEF pins on their shapes.
    foreach f [list $cell.lef $cell.cdl $cell.v] {
        set new [readfile $v/$f]
        check $cell.view.$f {$new ne "" && $new eq [readfile $c/$f]} "$c/$f differs from the regenerated $v/$f"
    }
    lassign [run tclsh tcl/lefcheck.tcl $c/$cell.lef $g/${cell}_flat.mag] rc out
    check $cell.view.lef_on_shapes {$rc == 0} "$out"
    foreach corner [dict keys $::rule(corners)] {
        set lib ${cell}__$corner.lib
        lassign [run tclsh tcl/libcmp.tcl $c/$lib $v/$lib] rc out
        check $cell.view.$lib {$rc == 0} {[string range $out 0 400]}
        lassign [run tclsh tcl/sta_check.tcl $c/$lib build/sta/$cell/$corner] rc out
        check $cell.sta.$corner {$rc == 0} {[string range $out 0 400]}
    }
    set tt ${cell}__tt_025C_1v80.lib
    lassign [run tclsh tcl/verilog.tcl --check $c/$cell.v $c/$tt] rc out
    check $cell.verilog.delays_from_liberty {$rc == 0} "$out"
    # Every arc re-simulated by an independent bench (tcl/libcheck.tcl, run by the build) lies within
    # 5 % or 2 ps of the committed tables; tests/35_libcheck reports every other entry type.
    lassign [run tclsh tcl/libcheck.tcl --lib $c/$tt --measured build/$cell/libcheck/tt_025C_1v80/measured.txt] rc out
    check $cell.liberty.resim {[regexp -all -line {^(?:cell_rise|cell_fall|rise_transition|fall_transition)\s+pass} $out] == 4} \
        {[regexp -all -line -inline {^(?:cell_|rise_tr|fall_tr|  FAIL cell|libcheck:).*} $out]}

    # The datasheet compares with the nearest kit cell (reported only).
    set ds [readfile $c/datasheet.txt]
    source labs/$cell/lab.tcl
    check $cell.datasheet {[string match "*$lab(kit_cell)*" $ds] && [regexp -nocase {area} $ds]} "views/$cell/datasheet.txt missing or does not name $lab(kit_cell)"

    # No kit cell of any size, in any orientation, is within rules.tcl's copy limits of ours (the
    # report's copy row reads the same check on the grade's own GDS written from the paint).
    lassign [run tclsh tcl/kxor.tcl $g/$cell.gds $cell] rc out
    check $cell.not_a_kit_cell {$rc == 0 && [regexp -line {^kxor_verdict distinct$} $out]} {[string range $out 0 400]}
}
