# The cell generator (tcl/gen.tcl) on its own, for every lab it draws (a layout.tcl that calls
# gen::cell), from the build tests/run.tcl makes: the drawn breaks (grade's magic.result) equal
# euler.tcl's common minimum; the devices per model, W and L equal the schematic's; the committed
# .mag equals a fresh generation; and an order with one break more, drawn by the generator, still
# matches the schematic (LVS) while the grader's euler row loses rule(deduct_break). Each
# generation's time is printed (a figure, not a timed test).
source [file join [file dirname [info script]] lib.tcl]
need_kit gen
cd $::root
source tcl/gen.tcl
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set j [expr {[info exists env(DULAB_J)] ? $env(DULAB_J) : [exec nproc]}]

# Transistors of a netlist by model, W and L: "model w l" -> count.
proc devices {file} {
    set out {}
    foreach line [split [readfile $file] \n] {
        if {![regexp -nocase {^\s*X\S*\s.*?(sky130_fd_pr__\S+)\s(.*)$} $line - model params]} continue
        set w ""; set l ""
        regexp -nocase {\mw=([0-9.e+-]+)} $params - w
        regexp -nocase {\ml=([0-9.e+-]+)} $params - l
        dict incr out [format "%s w %.3f l %.3f" [string tolower $model] $w $l]
    }
    return $out
}

proc check_pick {cell pick} {
    check $cell.gen.one_break_more.drawn {$pick ne ""} "no order with one break more than the minimum routes"
    expr {$pick ne ""}
}

set gen {}
foreach cell [labs] {
    if {![string match *gen::cell* [readfile labs/$cell/layout.tcl]]} continue
    lappend gen $cell
}
check gen.labs {[llength $gen] > 0} "no lab's layout.tcl calls gen::cell"

set jobs {}
foreach cell $gen {
    set sch build/$cell/sch/$cell.spice
    set res [readfile build/$cell/grade/magic.result]
    set eu [euler::analyse $sch $cell]
    set min [dict get $eu common_min_breaks]
    set ok [expr {[regexp -line {^breaks.n count (\d+)} $res - bn] && [regexp -line {^breaks.p count (\d+)} $res - bp]}]
    check $cell.gen.breaks_minimum {$ok && $bn + $bp == $min} \
        "layout breaks [expr {$ok ? "n $bn p $bp" : "missing from build/$cell/grade/magic.result"}], euler minimum $min"
    set lay [devices build/$cell/grade/$cell.lvs.spice]
    set want [devices $sch]
    check $cell.gen.devices {[llength $want] && [lsort -stride 2 $lay] eq [lsort -stride 2 $want]} \
        "layout {$lay}, schematic {$want}"
    set g [readfile build/$cell/gen/$cell.mag]
    check $cell.gen.committed_equals_fresh {$g ne "" && $g eq [readfile labs/$cell/$cell.mag]} \
        "build/$cell/gen/$cell.mag differs from labs/$cell/$cell.mag: run make -f lab.mk LAB=$cell layout and commit"
    puts "  $cell: [string trim [readfile build/$cell/gen/$cell.gen.txt]]"

    # One break more: the first order with min+1 breaks that the generator draws, at the lab's width
    # where one is drawn so (only the euler row then moves).
    source labs/$cell/lab.tcl
    set pick ""
    foreach o [gen::orders labs/$cell $sch] {
        lassign $o order b
        if {$b != $min + 1 || [catch {gen::plan labs/$cell $sch -order $order} p]} continue
        if {$pick eq "" || ([dict get $p sites] == $lab(sites) && [lindex $pick 1] != $lab(sites))} {
            set pick [list $order [dict get $p sites]]
        }
    }
    if {![check_pick $cell $pick]} continue
    set d build/test22/$cell
    file delete -force $d
    file mkdir $d
    set f [open $d/gen.tcl w]
    puts $f [list source [file normalize tcl/gen.tcl]]
    puts $f [list gen::cell [file normalize labs/$cell] [file normalize $sch] -out [file normalize $d] -order [lindex $pick 0]]
    puts $f "quit -noprompt"
    close $f
    lappend jobs [list $cell {*}$pick $min]
}

# Draw and grade the one-break-more layouts, j at a time.
proc start {job} {
    lassign $job cell order sites
    set d build/test22/$cell
    open "|sh -c [list "cd $d && $::magic gen.tcl > gen.log 2>&1 </dev/null; cd $::root && bin/dulab grade $cell $d/$cell.mag -o $d/grade -j 1 > $d/grade.log 2>&1"]" r
}
pool $jobs $j start
foreach job $jobs {
    lassign $job cell order sites min
    set d build/test22/$cell
    puts "  $cell order {$order} ($sites sites): [string trim [readfile $d/$cell.gen.txt]]"
    set rep [readfile $d/grade/report.txt]
    set ok [regexp -line {^euler\s+(\S+)\s+(\d+)/(\d+)\s+layout breaks n (\d+) p (\d+)} $rep - v pts max n p]
    check $cell.gen.one_break_more.euler_marked_down \
        {$ok && $v eq "fail" && $n + $p == $min + 1 && $pts == $max - $::rule(deduct_break)} \
        "[lindex [regexp -inline -line {^euler .*} $rep] 0] (wants breaks [expr {$min + 1}], points less $::rule(deduct_break))"
    check $cell.gen.one_break_more.lvs {[regexp -line {^lvs\s+pass} $rep]} "[lindex [regexp -inline -line {^lvs .*} $rep] 0]"
}
