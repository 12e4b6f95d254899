# The routed block (block/, built earlier in the CI run by `make -C block`): every lab cell instanced,
# STA clean at every corner, Magic DRC 0, KLayout full deck 0, LVS match, all on this run's merged GDS.
# The SDC the flow used, the flow's own Liberty and RC, every Liberty's limits and the STA corner set
# are each compared with the block spec (rules.tcl rule(block_*)). Then each verdict and each
# comparison is shown to fail on a damaged input (one step off), so none of them passes by default,
# and the STA verdict is shown to fail at a setup and hold slack of -1 ps and pass at +1 ps.
#   DULAB_BLOCK_RUN names the run folder under build/block/ (default: run, as block/Makefile).
source [file join [file dirname [info script]] lib.tcl]
need_kit block
cd $::root
set ::dulab_check_lib 1
source [file join $::root block check.tcl]
set ::dulab_spec_lib 1
source [file join $::root block spec.tcl]

set runname [expr {[info exists env(DULAB_BLOCK_RUN)] ? $env(DULAB_BLOCK_RUN) : "run"}]
set w [file join $::root build block $runname]
set r $w/results/sky130hd/dulab_block/base
set c $w/checks
set gds $r/6_final.gds
set v   $r/6_final.v
if {![file exists $gds] || ![file exists $v]} {
    fail block.built "no $gds or $v: make -C block did not run or failed"
    exit 0
}
pass block.built
proc verdict {name result} {
    lassign $result ok detail
    check $name {$ok} "$detail"
}
# The environment block/sta.tcl ran with, read back from its log (corners, Liberty, RC, SPEF, SDC),
# to rerun the same STA; 0 when the log has none.
proc sta_env {log} {
    set t [readfile $log]
    set ks [lmap {- k} [regexp -all -line -inline {^dulab_sta corner (\S+) } $t] { set k }]
    if {![llength $ks] || ![regexp -line {^dulab_sta sdc (\S+)$} $t -> sdc]} { return 0 }
    set ::env(DULAB_CORNERS) $ks
    set ::env(DULAB_CELLS) [labs]
    set ::env(DULAB_V) $::v
    set ::env(DULAB_SDC) $sdc
    foreach {- k rc spef} [regexp -all -line -inline {^dulab_sta corner (\S+) rc (\S+) spef (\S+)$} $t] {
        set ::env(DULAB_RC_$k) $rc
        set ::env(DULAB_SPEF_$k) $spef
        set ::env(DULAB_LIBS_$k) [lmap {- f} [regexp -all -line -inline "^dulab_sta liberty $k (\\S+)\$" $t] { set f }]
    }
    return 1
}
# A result counts only if this build wrote it after the merged GDS.
proc fresh {f} { expr {[file exists $f] && [file mtime $f] >= [file mtime $::gds]} }

# Inputs: each lab's own Liberty at every corner of the spec, characterised in this build.
set inputs [readfile $w/inputs.txt]
regexp -line {^liberty (.*)$} $inputs - libs
set want {}
foreach k [spec::corners] { foreach l [labs] { lappend want [file join $::root build $l views ${l}__$k.lib] } }
check block.liberty {[info exists libs] && [lsort $libs] eq [lsort $want]} \
    "the block used [expr {[info exists libs] ? $libs : {no recorded Liberty}}]"

# Every lab cell is instanced in the routed netlist.
verdict block.cells [verdict_cells $v [labs]]
set n [llength [regexp -all -line -inline {^\s*\w+\s+\S+\s*\(\.} [readfile $v]]]
puts "  block: $n instances in the routed netlist ([lindex [verdict_cells $v [labs]] 1])"

# Placement: every lab cell in both row orientations (N and FS), and beside an hd cell on its left
# and on its right somewhere in the block, read from the routed DEF with widths from the LEFs.
proc lefsizes {file} {
    set out {}; set m ""
    foreach line [split [readfile $file] \n] {
        if {[regexp {^MACRO (\S+)} $line -> m]} continue
        if {$m ne "" && [regexp {^\s*SIZE ([0-9.]+) BY} $line -> w]} { dict set out $m $w; set m "" }
    }
    return $out
}
set width [lefsizes $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef]
foreach l [labs] { set width [dict merge $width [lefsizes build/$l/grade/$l.lef]] }
set def [readfile $r/6_final.def]
regexp {UNITS DISTANCE MICRONS (\d+)} $def -> dbu
set rows {}
foreach {- inst cell x y orient} [regexp -all -inline {\n\s*- (\S+) (\S+)[^;]*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)} $def] {
    dict lappend rows $y [list [expr {$x / double($dbu)}] $cell $orient]
}
set orients {}; set lefts {}; set rights {}
dict for {y list} $rows {
    set list [lsort -real -index 0 $list]
    for {set i 0} {$i < [llength $list]} {incr i} {
        lassign [lindex $list $i] x cell orient
        if {$cell ni [labs]} continue
        dict lappend orients $cell $orient
        foreach {side k} {lefts -1 rights 1} {
            set nb [lindex $list [expr {$i + $k}]]
            if {$nb eq ""} continue
            lassign $nb nx ncell
            set touch [expr {$k < 0 ? abs($nx + [dict get $width $ncell] - $x) < 1e-6 : abs($x + [dict get $width $cell] - $nx) < 1e-6}]
            if {$touch && [string match sky130_fd_sc_hd__* $ncell]} { dict lappend $side $cell $ncell }
        }
    }
}
proc kinds {d key} { expr {[dict exists $d $key] ? [lsort -unique [dict get $d $key]] : {}} }
foreach l [labs] {
    set o [kinds $orients $l]
    check block.place.$l.orientations {"N" in $o && "FS" in $o} "$l placed only in '$o'"
    foreach side {left right} {
        check block.place.$l.hd_$side {[llength [kinds [set ${side}s] $l]]} "no $l instance has an hd cell abutting its $side side"
    }
    puts "  block: $l in [join $o { and }] rows; hd cells abutting on the left: [kinds $lefts $l]; on the right: [kinds $rights $l]"
}

verdict block.merge [verdict_merge $w/logs/sky130hd/dulab_block/base/6_1_merge.log]
foreach {name file proc} [list sta $c/sta.log verdict_sta mdrc $c/mdrc.log verdict_mdrc \
                              kdrc $c/kdrc.out verdict_kdrc lvs $c/lvs/lvs.out verdict_lvs] {
    if {![fresh $file]} { fail block.$name "$file missing or older than the merged GDS"; continue }
    verdict block.$name [$proc $file]
}

# ---- the spec: SDC, flow config, Liberty limits and STA corners against rules.tcl rule(block_*) ----
set ports [spec::ports $::root/block/dulab_block.v]
set flowcorner [lindex [spec::corners] 0]

# The Liberty files of one corner as the spec has them: the kit's hd one and each lab cell's.
proc corner_libs {k} {
    concat [list [spec::hdlib $k]] [lmap l [labs] { file join $::root build $l views ${l}__$k.lib }]
}
# What the flow ran with, from its final report log: Liberty files and the OpenRCX rules. The flow
# reads the platform's copy of the hd Liberty (one corner, named by it) and the lab cells' of its corner.
proc flow_diff {log} {
    set t [readfile $log]
    set k $::flowcorner
    set d {}
    set libs [regexp -all -line -inline {^read_liberty (\S+)$} $t]
    set libs [lmap {- f} $libs { set f }]
    set lab [lmap f $libs { expr {[string match */sky130_fd_sc_hd__* $f] ? [continue] : $f} }]
    set hd  [lmap f $libs { expr {[string match */sky130_fd_sc_hd__* $f] ? $f : [continue]} }]
    set want [lrange [corner_libs $k] 1 end]
    if {[lsort $lab] ne [lsort $want]} { lappend d "flow's lab Liberty '$lab', spec corner $k: '$want'" }
    if {[llength $hd] != 1 || [file tail [lindex $hd 0]] ne "sky130_fd_sc_hd__$k.lib"} { lappend d "flow's hd Liberty '$hd', spec corner $k" }
    set rules [spec::rules [spec::rc $k]]
    if {![regexp -line {Reading extraction model file (\S+) \.\.\.} $t -> got]} {
        lappend d "the flow extracted no parasitics"
    } elseif {$got ne $rules} {
        lappend d "flow's RC rules $got, spec for $k: $rules"
    }
    return $d
}
# The STA corner set of a log: each corner of the spec, in order, with its own RC corner, a SPEF that
# rcx.tcl extracted with that RC corner's rules, the corner's Liberty files, the flow's written-back SDC.
proc sta_corner_diff {log} {
    set t [readfile $log]
    set d {}
    set ran [lmap {- k rc spef} [regexp -all -line -inline {^dulab_sta corner (\S+) rc (\S+) spef (\S+)$} $t] { list $k $rc $spef }]
    set spec [lmap {k rc} $::rule(block_corners) { list $k $rc }]
    if {[lmap x $ran { lrange $x 0 1 }] ne $spec} { lappend d "STA corners '[lmap x $ran { lrange $x 0 1 }]', spec '$spec'" }
    foreach x $ran {
        lassign $x k rc spef
        set rcx [readfile [file rootname $spef].log]
        if {![regexp -line {^dulab_rcx rc (\S+) rules (\S+) spef} $rcx -> xrc xrules]} {
            lappend d "$k: no rcx log beside $spef"
        } elseif {[dict exists $::rule(block_corners) $k] && ($xrc ne [spec::rc $k] || $xrules ne [spec::rules [spec::rc $k]])} {
            lappend d "$k: SPEF $spef extracted as $xrc with $xrules, spec [spec::rc $k]"
        }
    }
    foreach k [spec::corners] {
        set got [lmap {- f} [regexp -all -line -inline "^dulab_sta liberty $k (\\S+)\$" $t] { set f }]
        if {[lsort $got] ne [lsort [corner_libs $k]]} { lappend d "$k: Liberty '$got', spec '[corner_libs $k]'" }
    }
    set other [lmap {- k} [regexp -all -line -inline {^dulab_sta liberty (\S+) } $t] { expr {$k in [spec::corners] ? [continue] : $k} }]
    if {[llength $other]} { lappend d "Liberty read at corners outside the spec: [lsort -unique $other]" }
    if {![regexp -line {^dulab_sta sdc (\S+)$} $t -> sdc] || $sdc ne "$::r/6_final.sdc"} {
        lappend d "STA read [expr {[info exists sdc] ? $sdc : {no SDC}}], not the flow's $::r/6_final.sdc"
    }
    return $d
}
# A Liberty's limits against the spec: default_max_transition, and for a lab cell's every output
# its max_transition and a max_capacitance of its own.
proc pin_groups {t} {
    set out {}
    set start 0
    while {[regexp -start $start -indices {pin\s*\(\s*"?([^")]+)"?\s*\)\s*\{} $t all name]} {
        set n [string range $t {*}$name]
        set depth 1
        set i [expr {[lindex $all 1] + 1}]
        for {} {$depth > 0 && $i < [string length $t]} {incr i} {
            switch -- [string index $t $i] { "\{" { incr depth } "\}" { incr depth -1 } }
        }
        set body [string range $t [lindex $all 1]+1 $i-2]
        while {[regsub -all {[^;{}]*\{[^{}]*\}} $body {} body]} {}
        dict set out $n $body
        set start $i
    }
    return $out
}
proc attr {text name} {
    if {[regexp "(?:^|\[;\\s\])$name\\s*:\\s*\"?(\[^;\"\]+)\"?\\s*;" $text -> v]} { return [string trim $v] }
    return ""
}
# LABEL names the file in the differences (a damaged copy is named as its original).
proc lib_diff {file lab {label ""}} {
    if {$label eq ""} { set label [file tail $file] }
    if {![file exists $file]} { return [list "no $file"] }
    set f [open $file]
    set t [expr {$lab ? [read $f] : [read $f 20000]}]
    close $f
    regsub -all {/\*.*?\*/} $t {} t
    set want $::rule(block_max_transition)
    set d {}
    set dmt [attr $t default_max_transition]
    if {![string is double -strict $dmt] || abs($dmt - $want) > 1e-12} {
        lappend d "$label: default_max_transition '$dmt', spec $want"
    }
    if {!$lab} { return $d }
    set outs 0
    dict for {pin body} [pin_groups $t] {
        if {[attr $body direction] ne "output"} continue
        incr outs
        set mt [attr $body max_transition]
        if {![string is double -strict $mt] || abs($mt - $want) > 1e-12} { lappend d "$label $pin: max_transition '$mt', spec $want" }
        set mc [attr $body max_capacitance]
        if {$::rule(block_max_capacitance) eq "liberty"} {
            if {![string is double -strict $mc] || $mc <= 0} { lappend d "$label $pin: no max_capacitance ('$mc')" }
        } elseif {![string is double -strict $mc] || abs($mc - $::rule(block_max_capacitance)) > 1e-12} {
            lappend d "$label $pin: max_capacitance '$mc', spec $::rule(block_max_capacitance)"
        }
    }
    if {!$outs} { lappend d "$label: no output pin" }
    return $d
}
proc nodiff {name d} { check $name {![llength $d]} {[join $d {; }]} }

puts "  block spec: period $rule(block_clock_period) ns, io delays $rule(block_input_delay)/$rule(block_output_delay) ns,\
      derate $rule(block_derate), max_transition $rule(block_max_transition) ns, corners $rule(block_corners)"
# The derate is there to cover a lab cell's allowed re-simulation error (rules.tcl says so).
lassign $rule(resim_tolerance) rel
check block.spec.derate_covers_resim {[dict get $rule(block_derate) late] - 1 >= $rel - 1e-9 && 1 - [dict get $rule(block_derate) early] >= $rel - 1e-9} \
    "derate $rule(block_derate) narrower than the re-simulation tolerance $rel"
check block.spec.max_transition {$rule(block_max_transition) == $rule(max_transition)} \
    "block max_transition $rule(block_max_transition), Liberty rule $rule(max_transition)"
# The SDC: the flow's copy of the one it was given (1_2_yosys.sdc), and the one it wrote back at the
# end (6_final.sdc), which STA reads.
nodiff block.spec.sdc_given [spec::sdc_diff $r/1_2_yosys.sdc $ports]
nodiff block.spec.sdc_final [spec::sdc_diff $r/6_final.sdc $ports]
check block.spec.sdc_from_spec {[readfile $r/1_2_yosys.sdc] eq [spec::sdc_text]} "the flow's SDC is not spec.tcl's text of today's spec"
set flowlog $w/logs/sky130hd/dulab_block/base/6_report.log
nodiff block.spec.flow_config [flow_diff $flowlog]
foreach k [spec::corners] {
    set d [lib_diff [spec::hdlib $k] 0]
    foreach l [labs] { lappend d {*}[lib_diff [file join $::root build $l views ${l}__$k.lib] 1] }
    nodiff block.spec.liberty_limits.$k $d
}
nodiff block.spec.sta_corners [sta_corner_diff $c/sta.log]
check block.sta.no_extra_uncertainty {![regexp -line {^dulab_sta extra_uncertainty} [readfile $c/sta.log]]} \
    "the block's STA ran with a test's extra clock uncertainty"
foreach line [regexp -all -line -inline {^dulab_sta result .*$} [readfile $c/sta.log]] {
    puts "  block: [lindex $line 2] with RC [dict get $rule(block_corners) [lindex $line 2]]: [lrange $line 3 end]"
}

# ---- each verdict must be able to fail ---------------------------------------------------------
set neg $w/negative
file delete -force $neg
file mkdir $neg

# The netlist the flow read is block/dulab_block.v as block/netlist.tcl writes it for the run's labs.
# The writer stands a lab of issue 8 that is absent in for its kit twin, with every instance kept, and
# refuses a lab cell with no instance or an absent lab with no stand-in line.
proc instances {text} { lmap {- m i} [regexp -all -line -inline {^\s*(\w+)\s+(\w+)\s*\(\.} $text] { list $i $m } }
if {[regexp -line {^netlist (\S+)$} $inputs - flownet] && [regexp -line {^cells (.*)$} $inputs - cells]} {
    lassign [run tclsh block/netlist.tcl block/dulab_block.v $neg/netlist.v {*}$cells] rc out
    check block.netlist.as_written {$rc == 0 && [readfile $neg/netlist.v] eq [readfile $flownet]} \
        {the flow's $flownet is not netlist.tcl's text for '$cells': $out}
    # A lab with no kit stand-in (a central cell) left out: netlist.tcl must refuse.
    set standins [lmap {- l -} [regexp -all -line -inline {^// stand-in (\S+)\s+(\S+)\s*$} [readfile block/dulab_block.v]] { set l }]
    set gone [lindex [lmap x $cells { expr {$x in $standins ? [continue] : $x} }] 0]
    lassign [run tclsh block/netlist.tcl block/dulab_block.v $neg/nolab.v {*}[lmap x $cells { expr {$x eq $gone ? [continue] : $x} }]] rc out
    check block.netlist.catches_missing_lab {$gone ne "" && $rc == 1 && ![file exists $neg/nolab.v]} \
        {netlist.tcl wrote a netlist without lab '$gone' (which has no stand-in): $out}
    lassign [run tclsh block/netlist.tcl block/dulab_block.v $neg/extra.v {*}$cells nolab_1] rc out
    check block.netlist.catches_uninstanced {$rc == 1 && ![file exists $neg/extra.v]} \
        {netlist.tcl passed a lab with no instance: $out}
    # Each stand-in: with its lab left out, the same instances, none of the lab, the kit twin in its place.
    set full [instances [readfile $neg/netlist.v]]
    foreach {- lab kit} [regexp -all -line -inline {^// stand-in (\S+)\s+(\S+)\s*$} [readfile block/dulab_block.v]] {
        set less [lmap x $cells { expr {$x eq $lab ? [continue] : $x} }]
        lassign [run tclsh block/netlist.tcl block/dulab_block.v $neg/standin_$lab.v {*}$less] rc out
        set got [instances [readfile $neg/standin_$lab.v]]
        set want [lmap x $full { lassign $x i m; list $i [expr {$m eq $lab ? $kit : $m}] }]
        check block.netlist.standin.$lab {$rc == 0 && $got eq $want && [llength [lsearch -all -index 1 $got $kit]] > 0} \
            {without $lab: rc $rc, $out}
    }
} else {
    fail block.netlist.as_written "inputs.txt records no netlist or no cells"
}

# Each spec comparison must fail on a copy with one figure one step off (the SDC's 4th decimal,
# the Liberty's last), a statement added or left out, or a corner paired with the wrong RC.
proc damaged {name src from to} {
    set t [readfile $src]
    set n [string first $from $t]
    if {$n < 0} { return "" }
    set t [string replace $t $n [expr {$n + [string length $from] - 1}] $to]
    set f [open $::neg/$name w]; puts -nonewline $f $t; close $f
    return $::neg/$name
}
# The damaged copy must give a difference the original does not (ORIG: the original's differences).
proc catches {name file d {orig {}}} {
    set new [lmap x $d { expr {$x in $orig ? [continue] : $x} }]
    check $name {$file ne "" && [llength $new]} "[expr {$file eq {} ? {nothing to damage} : {the comparison passed a damaged copy}}]"
    if {$file ne "" && [llength $new]} { puts "  $name: [lindex $new 0]" }
}
set per [format %.4f $rule(block_clock_period)]
set early [format %.4f [dict get $rule(block_derate) early]]
set idl [format %.4f $rule(block_input_delay)]
set mtr [format %.4f $rule(block_max_transition)]
foreach {what from to} [list \
        period       "-period $per "                 "-period [format %.4f [expr {$per + 0.0001}]] " \
        derate       "-early $early"                 "-early [format %.4f [expr {$early + 0.0001}]]" \
        input_delay  "set_input_delay $idl "         "set_input_delay [format %.4f [expr {$idl - 0.0001}]] " \
        max_transition "set_max_transition $mtr"     "set_max_transition [format %.4f [expr {$mtr - 0.0001}]]" \
        no_late_derate "set_timing_derate -cell_delay -late" "#" \
        uncertainty  "set_max_transition"            "set_clock_uncertainty 0.0001 \[get_clocks {core_clock}\]\nset_max_transition" \
        ] {
    set f [damaged sdc_$what.sdc $r/6_final.sdc $from $to]
    catches block.spec.sdc_catches_$what $f [expr {$f eq "" ? {} : [spec::sdc_diff $f $ports]}]
}
set rc [spec::rc $flowcorner]
set other [lindex [lmap {x f} $rule(block_rc_rules) { expr {$x eq $rc ? [continue] : $x} }] 0]
set f [damaged flow_rc.log $flowlog [spec::rules $rc] [spec::rules $other]]
catches block.spec.flow_catches_rc $f [expr {$f eq "" ? {} : [flow_diff $f]}]
# Liberty: one step of the last decimal the file writes (1e-10) off the spec, on the header's
# default_max_transition and on an output's max_transition (each put in where the file has none, so
# a wrong value is caught whether or not the file has one); an output without max_capacitance.
set lab [lindex [labs] 0]
set lib [file join $::root build $lab views ${lab}__$flowcorner.lib]
set orig [lib_diff $lib 1]
set off [format %.10f [expr {$rule(block_max_transition) + 1e-10}]]
set t [readfile $lib]
if {[regexp {default_max_transition\s*:\s*[0-9.]+\s*;} $t old]} {
    set f [damaged lib_default.lib $lib $old "default_max_transition : $off;"]
} else {
    set f [damaged lib_default.lib $lib "delay_model" "default_max_transition : $off;\n    delay_model"]
}
catches block.spec.liberty_catches_default_max_transition $f [expr {$f eq "" ? {} : [lib_diff $f 1 [file tail $lib]]}] $orig
if {[regexp {(direction : "output";[^\}]*?)max_transition\s*:\s*[0-9.]+\s*;} $t old pre]} {
    set f [damaged lib_outmt.lib $lib $old "${pre}max_transition : $off;"]
} else {
    set f [damaged lib_outmt.lib $lib {direction : "output";} "direction : \"output\";\n            max_transition : $off;"]
}
catches block.spec.liberty_catches_output_max_transition $f [expr {$f eq "" ? {} : [lib_diff $f 1 [file tail $lib]]}] $orig
set f ""
if {[regexp {direction : "output";[^\}]*?max_capacitance : ([0-9.]+);} $t -> mc]} {
    set f [damaged lib_nomaxcap.lib $lib "max_capacitance : $mc;" ""]
}
catches block.spec.liberty_catches_no_max_capacitance $f [expr {$f eq "" ? {} : [lib_diff $f 1 [file tail $lib]]}] $orig
lassign [lrange $rule(block_corners) 2 3] k2 rc2
set f [damaged sta_rc.log $c/sta.log "corner $k2 rc $rc2 spef [file dirname $c/rcx/x]/$rc2.spef" \
          "corner $k2 rc $rc spef $c/rcx/$rc.spef"]
catches block.spec.sta_catches_rc_swap $f [expr {$f eq "" ? {} : [sta_corner_diff $f]}]
check block.sta.verdict_catches_rc_swap {$f ne "" && ![lindex [verdict_sta $f] 0]} "check.tcl passed an STA run with $k2 on RC $rc"
set f [damaged sta_onecorner.log $c/sta.log "dulab_sta corner $k2 " "dulab_sta dropped $k2 "]
catches block.spec.sta_catches_missing_corner $f [expr {$f eq "" ? {} : [sta_corner_diff $f]}]

# ---- block slack just negative: the STA verdict fails at -1 ps and passes at +1 ps ----------------
# The same STA rerun on the routed block with clock uncertainty of (slack + 1 ps) and (slack - 1 ps):
# the worst slack lands 1 ps below and 1 ps above zero.
set t [readfile $c/sta.log]
foreach {kind mm} {setup max hold min} {
    if {![regexp -line "^dulab_sta ${kind}_wns (\\S+)\$" $t -> wns] || ![sta_env $c/sta.log]} {
        fail block.sta.$kind.just_negative "no $kind slack in the block's STA log"
        fail block.sta.$kind.just_positive "no $kind slack in the block's STA log"
        continue
    }
    foreach {side u want_ok want_wns} [list just_negative [expr {$wns + 0.001}] 0 -0.001 just_positive [expr {$wns - 0.001}] 1 0.001] {
        if {$u < 0} { fail block.sta.$kind.$side "slack $wns ns: no uncertainty can put it 1 ps above 0"; continue }
        set env(DULAB_EXTRA_[string toupper $kind]_UNCERTAINTY) [format %.6f $u]
        lassign [run sta -no_init -exit block/sta.tcl] - out
        unset env(DULAB_EXTRA_[string toupper $kind]_UNCERTAINTY)
        set f [open $neg/sta_${kind}_$side.log w]; puts $f $out; close $f
        lassign [verdict_sta $neg/sta_${kind}_$side.log] ok detail
        set got [expr {[regexp -line "^dulab_sta ${kind}_wns (\\S+)\$" $out -> g] ? $g : "none"}]
        check block.sta.$kind.$side {[string is double -strict $got] && abs($got - $want_wns) < 1e-5 && $ok == $want_ok} \
            "uncertainty $u ns: $kind slack $got ns (wanted $want_wns), verdict [expr {$ok ? {PASS} : {FAIL}}]: $detail"
        puts "  block: $kind slack $got ns -> [expr {$ok ? {PASS} : {FAIL}}] ($detail)"
    }
}

# STA without the lab Liberty: the lab cells become black boxes (Warning 198), delays 0.
if {[sta_env $c/sta.log]} {
    foreach k [spec::corners] { set env(DULAB_LIBS_$k) [spec::hdlib $k] }
    lassign [run sta -no_init -exit block/sta.tcl] rc out
    set f [open $neg/sta_nolib.log w]; puts $f $out; close $f
    check block.sta.catches_black_box {![lindex [verdict_sta $neg/sta_nolib.log] 0] && [regexp {Warning 19[89]} $out]} \
        "STA without the lab Liberty passed"
} else {
    fail block.sta.catches_black_box "no STA log to rerun"
}

# Magic DRC on a lab cell alone: the lone cell's tap faults must be counted, not 0.
if {[regexp -line {^gds (.*)$} $inputs - cellgds]} {
    set lab [lindex [labs] 0]
    set g [lsearch -inline [split $cellgds] */$lab.gds]
    set env(DULAB_GDS) $g
    set env(DULAB_TOP) $lab
    set pwd [pwd]; cd $neg
    lassign [run magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        $::root/block/mdrc.tcl] rc out
    cd $pwd
    set f [open $neg/mdrc_lone.log w]; puts $f $out; close $f
    lassign [verdict_mdrc $neg/mdrc_lone.log] ok detail
    check block.mdrc.catches_lone_cell {!$ok && [regexp {nwell\.4} $out]} "lone $lab: $detail"
} else {
    fail block.mdrc.catches_lone_cell "inputs.txt records no cell GDS"
}

# LVS with two inputs of one lab-cell instance swapped in the schematic: netgen must not match.
set sch [readfile $c/lvs/dulab_block.sch.spice]
set swapped ""
set done 0
foreach line [split $sch \n] {
    if {!$done && [regexp {^X\S+ } $line] && [lindex $line end] in [labs]} {
        set nets [lrange $line 1 end-1]
        if {[lindex $nets 0] ne [lindex $nets 1]} {
            set line [join [list [lindex $line 0] [lindex $nets 1] [lindex $nets 0] {*}[lrange $nets 2 end] [lindex $line end]]]
            set done 1
        }
    }
    append swapped $line \n
}
if {$done && [file exists $c/lvs/dulab_block.spice]} {
    set f [open $neg/swapped.sch.spice w]; puts -nonewline $f $swapped; close $f
    lassign [run netgen -batch lvs "$c/lvs/dulab_block.spice dulab_block" "$neg/swapped.sch.spice dulab_block" \
        $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $neg/swapped.out] rc out
    lassign [verdict_lvs $neg/swapped.out] ok detail
    check block.lvs.catches_swap {!$ok && [file exists $neg/swapped.out]} "swapped inputs still match"
} else {
    fail block.lvs.catches_swap "no lab-cell instance to swap, or no extracted layout netlist"
}
