# Damaged copies of each reference cell must each be caught by the check that should catch it.
# Layout damage: tests/cases/damage/<lab>.tcl draws the copies in Magic, the grader grades them.
# View damage: a LEF pin moved off its shape, a Liberty delay table halved.
source [file join [file dirname [info script]] lib.tcl]
need_kit damage
cd $::root
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]

# case -> {report row, wanted verdict} pairs: the catching check, and checks that must not misfire.
set expect {
    spacing_cut      {drc_magic fail drc_klayout fail lvs pass}
    contact_removed  {lvs fail}
    inner_node_cut   {lvs fail sim fail}
    one_contact_less {contacts fail lvs pass drc_magic pass sim pass}
    poly_relaxed     {spacing fail drc_magic pass drc_klayout pass lvs pass}
}

foreach cell [labs] {
    set script tests/cases/damage/$cell.tcl
    if {![file exists $script]} { fail $cell.damage "no damaged copies in $script"; continue }
    # Grade every damaged copy side by side, one run folder each.
    set pipes {}
    dict for {case -} $expect {
        set d [file normalize build/damage/$cell/$case]
        file delete -force $d
        file mkdir $d
        set cmd "cd $::root && DAMAGE=$case DULAB_OUT=$d [join $magic] $script >$d/damage.log 2>&1 </dev/null\
            && make -s -f lab.mk LAB=$cell MAG=$d/$cell.mag OUT=$d/grade J=1 grade >$d/make.log 2>&1"
        lappend pipes $case [open "|sh -c [list $cmd] 2>@1"]
    }
    foreach {case ch} $pipes { read $ch; catch {close $ch} }
    dict for {case want} $expect {
        set report [readfile build/damage/$cell/$case/grade/report.txt]
        if {$report eq ""} { fail $cell.damage.$case "no report (see build/damage/$cell/$case)"; continue }
        foreach {row verdict} $want {
            set got [lindex [regexp -inline -line "^$row\\s+(pass|fail)" $report] 1]
            check $cell.damage.$case.$row.$verdict {$got eq $verdict} "$row is '$got', wanted $verdict"
        }
        regexp -line {^total\s+(\d+)/(\d+)} $report - p m
        check $cell.damage.$case.loses_marks {[info exists p] && $p < $m} "total [expr {[info exists p] ? "$p/$m" : "missing"}]"
        unset -nocomplain p m
    }

    # LEF: pin A's first rectangle moved 0.5 um right, off its li1 shape.
    set lef [readfile views/$cell/$cell.lef]
    set d build/damage/$cell/views
    file mkdir $d
    source labs/$cell/lab.tcl
    set pin [lindex $lab(inputs) 0]
    set at [string first "RECT " $lef [string first "PIN $pin\n" $lef]]
    set eol [string first ";" $lef $at]
    lassign [string range $lef [expr {$at + 5}] [expr {$eol - 1}]] x1 y1 x2 y2
    set moved [format "RECT %.3f %s %.3f %s " [expr {$x1 + 0.5}] $y1 [expr {$x2 + 0.5}] $y2]
    set bad [string replace $lef $at [expr {$eol - 1}] $moved]
    set f [open $d/$cell.lef w]; puts -nonewline $f $bad; close $f
    lassign [run tclsh tcl/lefcheck.tcl $d/$cell.lef build/$cell/grade/${cell}_flat.mag] rc out
    check $cell.damage.lef_pin_moved.lefcheck {$rc == 1} "lefcheck: $out"
    check $cell.damage.lef_pin_moved.differs {[readfile $d/$cell.lef] ne [readfile build/$cell/views/$cell.lef]} "the moved LEF equals the regenerated one"

    # Liberty: the first cell_fall table halved.
    set tt ${cell}__tt_025C_1v80.lib
    set text [readfile views/$cell/$tt]
    set at [string first "cell_fall" $text]
    set vs [string first "values" $text $at]
    set end [string first ");" $text $vs]
    set table [string range $text $vs $end]
    set halved [regsub -all {[0-9]+\.[0-9]+(e-?[0-9]+)?} $table {[format %.10f [expr {&/2.0}]]} t]
    set bad [string replace $text $vs $end [subst -nobackslashes -novariables $t]]
    set f [open $d/$tt w]; puts -nonewline $f $bad; close $f
    lassign [run tclsh tcl/libcmp.tcl views/$cell/$tt $d/$tt] rc out
    check $cell.damage.liberty_halved.libcmp {$halved && $rc == 1} "libcmp: [string range $out 0 300]"
    lassign [run tclsh tcl/verilog.tcl --check views/$cell/$cell.v $d/$tt] rc out
    check $cell.damage.liberty_halved.verilog {$rc == 1} "verilog --check: $out"
    lassign [run tclsh tcl/sim.tcl --lab labs/$cell --netlist build/$cell/grade/$cell.rc.spice --subckt $cell \
        --corner tt_025C_1v80 --out build/damage/$cell/resim --resim $d/$tt] rc out
    check $cell.damage.liberty_halved.resim {$rc == 1} "resim: [lrange [split $out \n] end-3 end]"
}
