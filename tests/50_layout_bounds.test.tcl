# Layout gates at their limits: each case of tests/cases/bounds/<lab>.tcl (format in its README)
# stands one grid (rule(drc_grid), the kit's MANUFACTURINGGRID) past a gate's limit, and must fail that gate's row,
# or at the limit or just inside it, and must pass it. A case is drawn by tests/damage_draw.tcl and
# graded only as far as its row needs (lab.mk's magic.result; lvs.result for devices, euler.result
# for euler), one run folder and one core each, side by side (DULAB_J).
#   tclsh tests/50_layout_bounds.test.tcl
set self [file normalize [info script]]
source [file join [file dirname $self] lib.tcl]
need_kit layout_bounds
cd $::root
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
# The grader's steps each row reads.
set steps {template magic.result spacing magic.result contacts magic.result
           devices {magic.result lvs.result} euler {magic.result euler.result}}

# One case, run by the test itself as a job: draw, grade the steps, write the report.
#   tclsh tests/50_layout_bounds.test.tcl -job LAB CASE FOLDER STEP...
if {[lindex $argv 0] eq "-job"} {
    lassign $argv - cell name dir
    set mag $dir/in/$cell.mag
    file delete -force $dir
    file mkdir $dir/in $dir/grade
    if {[catch {exec env DULAB_CELL=$cell DAMAGE=$name DULAB_CASES=tests/cases/bounds/$cell.tcl \
            DULAB_OUT=$dir/in {*}$magic tests/damage_draw.tcl >& $dir/draw.log < /dev/null}] || ![file exists $mag]} {
        exit 1
    }
    catch {exec make -f lab.mk LAB=$cell MAG=$mag OUT=$dir/grade {*}[lmap s [lrange $argv 4 end] {string cat $dir/grade/ $s}] \
        >& $dir/make.log < /dev/null}
    catch {exec tclsh tcl/report.tcl labs/$cell $mag $dir/grade > $dir/report.txt 2> $dir/report.log}
    exit 0
}

# One grid step: rules.tcl's, which must be the kit's MANUFACTURINGGRID.
set grid $::rule(drc_grid)
set f [open $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef]
regexp -line {^\s*MANUFACTURINGGRID\s+(\S+)} [read $f] - kitgrid
close $f
check layout_bounds.grid_is_kits {[info exists kitgrid] && abs($kitgrid - $grid) < 1e-9} \
    "rule(drc_grid) $grid, the kit's MANUFACTURINGGRID [expr {[info exists kitgrid] ? $kitgrid : {not found}}]"

# Every gate of issue 6 part 1 with a layout limit, and how many sides it has.
set gates {height 2 width 2 rail 2 pin_track 1 pin_access 1 poly_space 1 li_space 1 contacts 1 devices 2 euler 1}
set cases {}
proc case {name kind fails why edits} {
    lappend ::cases [list $::cell $name $kind $fails $why $edits]
}
foreach file [lsort [glob tests/cases/bounds/*.tcl]] {
    set cell [file rootname [file tail $file]]
    if {![file isdirectory labs/$cell]} { fail bounds.$cell "$file names no lab"; continue }
    if {$cell in [labs]} { source $file }
}
dict for {gate sides} $gates {
    set in [llength [lsearch -all -glob -index 2 $cases "inside:$gate:*"]]
    set past [llength [lsearch -all -glob -index 2 $cases "past:$gate:*"]]
    check bounds.gate.$gate.cases {$in >= 1 && $past >= $sides} \
        "$in inside and $past past cases in tests/cases/bounds/, wanted 1 and $sides"
}

# Cases of one lab with the same edits share a run; each run grades every step its cases need.
set runs [dict create]
set folder [dict create]
foreach c $cases {
    lassign $c cell name kind fails why edits
    lassign [split $kind :] side gate row
    if {$side ni {inside past} || ![dict exists $gates $gate] || ![dict exists $steps $row]} {
        fail bounds.$cell.$name "KIND '$kind' is not inside|past:GATE:ROW with a known gate and row"
        continue
    }
    set key [list $cell [string trim $edits]]
    if {![dict exists $runs $key]} { dict set runs $key [list $name {}] }
    lassign [dict get $runs $key] first need
    # magic.result first: make stops at the first step that fails, and lab.mk's euler.result does
    # not make its folder.
    foreach s [dict get $steps $row] { if {$s ni $need} { lappend need $s } }
    dict set runs $key [list $first $need]
    dict set folder $cell $name [file normalize build/bounds/$cell/$first]
}
# The schematic netlists every run's lvs and euler steps read, made once before the runs start.
foreach cell [lsort -unique [lmap c $cases {lindex $c 0}]] {
    catch {exec make -f lab.mk LAB=$cell build/$cell/sch/$cell.spice >& /dev/null}
}
set j [expr {[info exists env(DULAB_J)] ? $env(DULAB_J) : [exec nproc]}]
proc start {key} {
    lassign $key cell
    lassign [dict get $::runs $key] first need
    open |[list tclsh $::self -job $cell $first [file normalize build/bounds/$cell/$first] {*}$need] r
}
pool [dict keys $runs] $j start

# magic.result and lvs.result: one Tcl list a line, check verdict detail...
proc entries {file} {
    set out [dict create]
    foreach l [split [string trim [readfile $file]] \n] { catch {dict set out [lindex $l 0] [lrange $l 1 end]} }
    return $out
}
foreach c $cases {
    lassign $c cell name kind fails why
    lassign [split $kind :] side gate row
    if {![dict exists $folder $cell $name]} continue
    set dir [dict get $folder $cell $name]
    set id bounds.$cell.$name
    set report [readfile $dir/report.txt]
    if {![regexp -line "^$row\\s+(pass|fail)\\s+(\\d+)/(\\d+)\\s+(.*)$" $report line verdict p m detail]} {
        fail $id.$row "no $row row (see $dir)"
        continue
    }
    set want [expr {$side eq "inside" ? "pass" : "fail"}]
    # A case with edits must have been drawn as something other than the reference.
    set strip {text { regsub -line {^timestamp .*$} $text {} }}
    set drawn [expr {[string trim [lindex $c 5]] eq "" ||
        [apply $strip [readfile $dir/in/$cell.mag]] ne [apply $strip [readfile labs/$cell/$cell.mag]]}]
    check $id.$row {$drawn && $verdict eq $want} \
        "[expr {$drawn ? "" : "drawn equal to the reference; "}]$row $verdict, wanted $want ($why): $line"
    if {$side eq "inside"} continue

    set magic [entries $dir/grade/magic.result]
    set tfails [lmap f $fails { expr {[string match template.* $f] ? $f : [continue]} }]
    if {$row eq "template"} {
        set got [lsort [dict keys [dict filter $magic script {k v} {
            expr {[string match template.* $k] && [lindex $v 0] ne "pass"}
        }]]]
        check $id.checks {$got eq [lsort $tfails]} "failing template checks '$got', wanted '$tfails'"
    }
    foreach f $fails {
        switch -glob -- $f {
            template.* {}
            spacing.* {
                # One fault of the class, at the margin less one grid.
                set class [lindex [split $f .] 1]
                set margin $::rule([expr {$class eq "poly" ? "poly_space_relaxed" : "li_space_relaxed"}])
                set sp [expr {[dict exists $magic yield.spacing] ? [lindex [dict get $magic yield.spacing] 2] : {}}]
                set ok [expr {[llength $sp] == 1 && [lindex $sp 0 0] eq $class
                    && abs([lindex $sp 0 1] - ($margin - $grid)) < 1e-6}]
                check $id.$f $ok "faults {$sp}, wanted one $class fault at [expr {$margin - $grid}]"
            }
            contacts.* {
                set n [lindex [split $f .] 1]
                set got [expr {[dict exists $magic yield.contacts] ? [lindex [dict get $magic yield.contacts] 1] : "none"}]
                check $id.$f {$got eq $n && $p == $m - $n * $::rule(deduct_single_contact)} \
                    "$got single-contact terminals with room for two, $p/$m points; wanted $n"
            }
            devices.* {
                set l [readfile $dir/grade/lvs.result]
                set d [expr {$f eq "devices.more" ? 1 : -1}]
                # lvs.tcl counts by model ("layout 2 nfet_01v8 + 2 pfet_01v8_hvt, schematic ..."): summed.
                set sum {s { tcl::mathop::+ 0 {*}[regexp -all -inline {\m\d+\M} $s] }}
                set ok [expr {[regexp -line {^devices \S+ layout (.*), schematic ([^;]*)} $l - sl ss]
                    && [apply $sum $sl] == [apply $sum $ss] + $d}]
                check $id.$f $ok "lvs.result: [regexp -inline -line {^devices .*} $l], wanted the layout [expr {$d > 0 ? "one more" : "one fewer"}]"
            }
            euler.one_break {
                set e [dict create]
                foreach l [split [readfile $dir/grade/euler.result] \n] { if {[llength $l] >= 2} { dict set e [lindex $l 0] [lindex $l 1] } }
                set b [expr {[dict exists $magic breaks.n] && [dict exists $magic breaks.p]
                    ? [lindex [dict get $magic breaks.n] 1] + [lindex [dict get $magic breaks.p] 1] : -1}]
                set min [expr {[dict exists $e common_min_breaks] ? [dict get $e common_min_breaks] : -2}]
                check $id.$f {$b == $min + 1 && $p == $m - $::rule(deduct_break)} \
                    "breaks $b against minimum $min, $p/$m points; wanted one above, $::rule(deduct_break) points off"
            }
            default { fail $id.$f "unknown FAILS item $f" }
        }
    }
}
