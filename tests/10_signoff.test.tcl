# Sign-off of every lab's reference cell, rebuilt from source by tests/run.tcl (make block):
# layout, DRC, LVS, simulation after extraction, Euler, yield, and the views against the
# committed ones. Each line names the lab and the check.
source [file join [file dirname [info script]] lib.tcl]
need_kit signoff
cd $::root

foreach lab [labs] {
    set b build/$lab
    set g $b/grade
    set v $b/views
    set c views/$lab

    # Layout rebuilt from its script equals the committed .mag.
    set gen [readfile $b/gen/$lab.mag]
    check $lab.layout.rebuilt {$gen ne "" && $gen eq [readfile labs/$lab/$lab.mag]} \
        "build/$lab/gen/$lab.mag differs from labs/$lab/$lab.mag (or is missing): run make $lab and commit"

    # The schematic netlist, from xschem, with no missing symbol.
    set sch [readfile $b/sch/$lab.spice]
    check $lab.schematic {[regexp -nocase {\.subckt} $sch] && ![string match "*IS MISSING*" $sch]} "xschem netlist missing or incomplete"

    # Every grader check and the total.
    set report [readfile $g/report.txt]
    foreach item {template drc_magic drc_klayout lvs devices sim euler contacts spacing} {
        set ok [regexp -line "^$item\\s+pass\\s+(\\d+)/(\\d+)" $report - p m]
        check $lab.grade.$item {$ok && $p == $m} "[lindex [regexp -inline -line "^$item .*" $report] 0]"
    }
    set ok [regexp -line {^total\s+(\d+)/(\d+)} $report - p m]
    check $lab.grade.full_marks {$ok && $p == $m && $m == 100} "total [expr {$ok ? "$p/$m" : "missing"}]"
    check $lab.grade.committed {[readfile $c/grade.txt] eq $report} "views/$lab/grade.txt differs from the regenerated report"

    # Magic DRC in full style, and the kit's full KLayout deck, on both benches.
    foreach bench {tap array} {
        set m [regexp -inline -line "^drc.bench_$bench .*" [readfile $g/magic.result]]
        check $lab.drc.magic.$bench {[lindex $m 0 1] eq "pass" && [lindex $m 0 2] == 0} "Magic: $m"
        set k [readfile $g/kdrc_$bench.result]
        check $lab.drc.klayout.$bench {[regexp -line {^klayout_drc 0$} $k]} "KLayout: [string range $k 0 200]"
    }

    # LVS against the xschem netlist, and the device count.
    set l [readfile $g/lvs.result]
    check $lab.lvs {[regexp -line {^lvs pass} $l]} "$l"
    check $lab.devices {[regexp -line {^devices pass} $l]} "$l"

    # Simulation on the extracted netlist with parasitics, at each corner.
    foreach corner [dict keys $::rule(corners)] {
        set s [readfile $g/sim_$corner.result]
        check $lab.sim.$corner {[regexp -line {^exit 0$} $s] && ![regexp -line {FAIL|fail$} $s]} "[lrange [split $s \n] end-3 end]"
    }

    # Views: LEF, CDL and Verilog as committed; Liberty within tolerance; LEF pins on their shapes.
    foreach f [list $lab.lef $lab.cdl $lab.v] {
        set new [readfile $v/$f]
        check $lab.view.$f {$new ne "" && $new eq [readfile $c/$f]} "$c/$f differs from the regenerated $v/$f"
    }
    lassign [run tclsh tcl/lefcheck.tcl $c/$lab.lef $g/${lab}_flat.mag] rc out
    check $lab.view.lef_on_shapes {$rc == 0} "$out"
    foreach corner [dict keys $::rule(corners)] {
        set lib ${lab}__$corner.lib
        lassign [run tclsh tcl/libcmp.tcl $c/$lib $v/$lib] rc out
        check $lab.view.$lib {$rc == 0} "[string range $out 0 400]"
        lassign [run tclsh tcl/sta_check.tcl $c/$lib build/sta/$lab/$corner] rc out
        check $lab.sta.$corner {$rc == 0} "[string range $out 0 400]"
    }
    set tt ${lab}__tt_025C_1v80.lib
    lassign [run tclsh tcl/verilog.tcl --check $c/$lab.v $c/$tt] rc out
    check $lab.verilog.delays_from_liberty {$rc == 0} "$out"
    # One arc re-simulated by an independent deck lies within 5 % or 2 ps of the committed table.
    lassign [run tclsh tcl/sim.tcl --lab labs/$lab --netlist $g/$lab.rc.spice --subckt $lab \
        --corner tt_025C_1v80 --out build/resim/$lab --resim $c/$tt] rc out
    check $lab.liberty.resim {$rc == 0} "[lrange [split $out \n] end-4 end]"

    # The datasheet compares with the nearest kit cell (reported only).
    set ds [readfile $c/datasheet.txt]
    source labs/$lab/lab.tcl
    check $lab.datasheet {[string match "*$lab(kit_cell)*" $ds] && [regexp -nocase {area} $ds]} "views/$lab/datasheet.txt missing or does not name $lab(kit_cell)"

    # No kit cell is equal to ours in diff, poly, li1 and met1.
    lassign [run tclsh tcl/kxor.tcl $g/$lab.gds $lab] rc out
    check $lab.not_a_kit_cell {$rc == 0} "[string range $out 0 400]"
}
