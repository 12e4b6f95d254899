# spec.tcl: the block spec (rules.tcl rule(block_*)) as the block's make, SDC, STA and test need it.
#   tclsh spec.tcl sdc OUT        write the block's SDC; OUT is left untouched when its text would not
#                                 change, so an edit elsewhere in rules.tcl does not rerun the flow
#   tclsh spec.tcl corners        the Liberty corners, the flow's own first
#   tclsh spec.tcl rc CORNER      the RC corner a Liberty corner is timed with
#   tclsh spec.tcl rules RC       that RC corner's OpenRCX rules file (absolute)
#   tclsh spec.tcl hdlib CORNER   the kit's hd Liberty of a Liberty corner (absolute)
# `source spec.tcl` with ::dulab_spec_lib set defines the procs (namespace spec) only; the tests
# compare SDC files with spec::sdc_diff.
namespace eval spec {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $spec::root rules.tcl]

namespace eval spec {
    proc corners {} { dict keys $::rule(block_corners) }
    proc rc {corner} {
        if {![dict exists $::rule(block_corners) $corner]} { return -code error "no corner $corner in rule(block_corners)" }
        dict get $::rule(block_corners) $corner
    }
    proc rules {rc} {
        if {![dict exists $::rule(block_rc_rules) $rc]} { return -code error "no RC corner $rc in rule(block_rc_rules)" }
        file join $::env(PDK_ROOT) sky130A libs.tech openlane [dict get $::rule(block_rc_rules) $rc]
    }
    proc hdlib {corner} {
        file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib
    }
    # The block's ports, from its netlist: {inputs {...} outputs {...}}.
    proc ports {{v ""}} {
        variable root
        if {$v eq ""} { set v [file join $root block dulab_block.v] }
        set f [open $v]; set t [read $f]; close $f
        set out {inputs {} outputs {}}
        foreach {- dir names} [regexp -all -inline {\n\s*(input|output)\s+([^;]+);} $t] {
            foreach n [split $names ,] { dict lappend out ${dir}s [string trim $n] }
        }
        return $out
    }

    proc sdc_text {} {
        foreach k {clock_port clock_period input_delay output_delay driving_cell output_load derate
                   max_transition max_capacitance} { set $k $::rule(block_$k) }
        lassign $driving_cell dcell dpin
        set t "# dulab_block SDC, written by block/spec.tcl from rules.tcl rule(block_*): change the spec, not this.\n"
        append t "current_design dulab_block\n"
        append t "create_clock -name core_clock -period $clock_period \[get_ports $clock_port\]\n"
        append t "set_input_delay $input_delay -clock core_clock \[all_inputs -no_clocks\]\n"
        append t "set_output_delay $output_delay -clock core_clock \[all_outputs\]\n"
        append t "set_driving_cell -lib_cell $dcell -pin $dpin \[all_inputs -no_clocks\]\n"
        append t "set_load $output_load \[all_outputs\]\n"
        append t "set_timing_derate -cell_delay -early [dict get $derate early]\n"
        append t "set_timing_derate -cell_delay -late [dict get $derate late]\n"
        append t "set_max_transition $max_transition \[current_design\]\n"
        if {$max_capacitance ne "liberty"} {
            append t "set_max_capacitance $max_capacitance \[current_design\]\n"
        }
        return $t
    }

    # Evaluate an SDC (ours, or the one the flow writes back with write_sdc) in a safe interpreter
    # whose object commands return tagged lists and where every other command is only recorded.
    # Returns the recorded commands, each {name arg...} with the objects as {ports p...}, {clocks c...}
    # or {design}.
    proc sdc_commands {file ports} {
        set f [open $file]; set t [read $f]; close $f
        set i [interp create -safe]
        $i eval [list set ::inputs [dict get $ports inputs]]
        $i eval [list set ::outputs [dict get $ports outputs]]
        $i eval {
            set ::cmds {}
            proc names {args} { join [lmap a $args { expr {[string match -* $a] ? [continue] : $a} }] }
            proc get_ports {args} { list ports {*}[names {*}$args] }
            proc get_clocks {args} { list clocks {*}[names {*}$args] }
            proc current_design {args} {
                if {[llength $args]} { lappend ::cmds [list current_design {*}$args]; return }
                list design
            }
            proc clock_ports {} {
                set p {}
                foreach c $::cmds {
                    if {[lindex $c 0] eq "create_clock" && [lindex $c end 0] eq "ports"} { lappend p {*}[lrange [lindex $c end] 1 end] }
                }
                return $p
            }
            proc all_inputs {args} {
                set clk [expr {"-no_clocks" in $args ? [clock_ports] : {}}]
                list ports {*}[lmap p $::inputs { expr {$p in $clk ? [continue] : $p} }]
            }
            proc all_outputs {args} { list ports {*}$::outputs }
            proc unknown {args} { lappend ::cmds $args; return }
        }
        if {[catch {$i eval $t} err]} { interp delete $i; return -code error "$file: $err" }
        set cmds [$i eval {set ::cmds}]
        interp delete $i
        return $cmds
    }

    # dict getdef of Tcl 8.7, for 8.6
    proc getdef {d k def} { expr {[dict exists $d $k] ? [dict get $d $k] : $def} }
    # SDC figures are equal when equal to the 4 decimals write_sdc keeps.
    proc same {a b} {
        expr {[string is double -strict $a] && [string is double -strict $b] && round($a * 1e4) == round($b * 1e4)}
    }
    # Options of the commands below that take a value; every other option is a flag.
    variable valued {-name -period -clock -lib_cell -library -pin -from_pin -input_transition_rise
                     -input_transition_fall -waveform}
    # {options-dict positional-list} of one recorded command's arguments.
    proc split_args {args} {
        variable valued
        set opts {}; set pos {}
        for {set k 0} {$k < [llength $args]} {incr k} {
            set a [lindex $args $k]
            if {[string match -* $a] && ![string is double -strict $a]} {
                if {$a in $valued} { dict set opts $a [lindex $args [incr k]] } else { dict set opts $a 1 }
            } else {
                lappend pos $a
            }
        }
        list $opts $pos
    }

    # Every way FILE differs from the spec, one line each; empty when it matches.
    # PORTS as from spec::ports.
    proc sdc_diff {file ports} {
        if {[catch {sdc_commands $file $ports} cmds]} { return [list $cmds] }
        set diff {}
        set port $::rule(block_clock_port)
        set data_in [lmap p [dict get $ports inputs] { expr {$p eq $port ? [continue] : $p} }]
        set outs [dict get $ports outputs]
        set seen {}
        foreach c $cmds {
            set name [lindex $c 0]
            lassign [split_args {*}[lrange $c 1 end]] opts pos
            set obj [lindex $pos end]
            set objs [lrange $obj 1 end]
            set val [lindex $pos 0]
            switch -- $name {
                current_design {
                    if {$val ne "dulab_block"} { lappend diff "current_design $val, not dulab_block" }
                }
                create_clock {
                    dict incr seen clock
                    if {$obj ne [list ports $port]} { lappend diff "clock on '$objs', spec: port $port" }
                    if {![same [dict get $opts -period] $::rule(block_clock_period)]} {
                        lappend diff "clock period [dict get $opts -period], spec $::rule(block_clock_period)"
                    }
                    if {[dict exists $opts -waveform]} { lappend diff "clock waveform [dict get $opts -waveform] (the spec has none)" }
                }
                set_propagated_clock {
                    # CTS's own statement (the flow's write-back): the clock is the routed tree's.
                }
                set_input_delay - set_output_delay {
                    set k [expr {$name eq "set_input_delay" ? "input_delay" : "output_delay"}]
                    set want [expr {$name eq "set_input_delay" ? $data_in : $outs}]
                    foreach p $objs {
                        if {$p ni $want} { lappend diff "$k on $p, which the spec leaves out" }
                        dict lappend seen $k $p
                    }
                    if {![same $val $::rule(block_$k)]} { lappend diff "$k $val on '$objs', spec $::rule(block_$k)" }
                    foreach o {-min -max -rise -fall -clock_fall -network_latency_included -source_latency_included} {
                        if {[dict exists $opts $o]} { lappend diff "$k $o on '$objs' (the spec has one value)" }
                    }
                }
                set_driving_cell {
                    lassign $::rule(block_driving_cell) dcell dpin
                    set got [list [getdef $opts -lib_cell ""] [getdef $opts -pin ""]]
                    if {$got ne [list $dcell $dpin]} { lappend diff "driving cell '$got' on '$objs', spec '$dcell $dpin'" }
                    foreach p $objs { dict lappend seen driving $p }
                }
                set_load {
                    if {![same $val $::rule(block_output_load)]} { lappend diff "load $val on '$objs', spec $::rule(block_output_load)" }
                    foreach p $objs { dict lappend seen load $p }
                }
                set_timing_derate {
                    set type [expr {[dict exists $opts -cell_delay] ? "cell_delay" : "not cell_delay only"}]
                    foreach o {-net_delay -cell_check -data -clock -rise -fall} {
                        if {[dict exists $opts $o]} { set type "with $o" }
                    }
                    set el [expr {[dict exists $opts -early] ? "early" : ([dict exists $opts -late] ? "late" : "")}]
                    if {$type ne "cell_delay" || $el eq ""} {
                        lappend diff "derate [lrange $c 1 end]: the spec derates cell delays early and late"
                    } elseif {![same $val [dict get $::rule(block_derate) $el]]} {
                        lappend diff "derate $el $val, spec [dict get $::rule(block_derate) $el]"
                    } else {
                        dict lappend seen derate $el
                    }
                }
                set_max_transition {
                    if {$obj ne "design"} { lappend diff "max_transition on '$obj': the spec sets the design's" }
                    if {![same $val $::rule(block_max_transition)]} { lappend diff "max_transition $val, spec $::rule(block_max_transition)" }
                    dict incr seen max_transition
                }
                set_max_capacitance {
                    if {$::rule(block_max_capacitance) eq "liberty"} {
                        lappend diff "max_capacitance $val on '$obj': the spec takes each output's Liberty max_capacitance"
                    } elseif {$obj ne "design" || ![same $val $::rule(block_max_capacitance)]} {
                        lappend diff "max_capacitance $val on '$obj', spec $::rule(block_max_capacitance) on the design"
                    }
                    dict incr seen max_capacitance
                }
                default {
                    lappend diff "'[lrange $c 0 3]...' is not in the spec"
                }
            }
        }
        if {[getdef $seen clock 0] != 1} { lappend diff "[getdef $seen clock 0] clocks, spec 1" }
        foreach {k want} [list input_delay $data_in output_delay $outs driving $data_in load $outs] {
            set got [lsort [getdef $seen $k {}]]
            if {$got ne [lsort $want]} { lappend diff "$k on '$got', spec on '[lsort $want]'" }
        }
        foreach el {early late} {
            if {[llength [lsearch -all [getdef $seen derate {}] $el]] != 1} { lappend diff "not one $el cell derate" }
        }
        if {[getdef $seen max_transition 0] != 1} { lappend diff "[getdef $seen max_transition 0] max_transition statements, spec 1" }
        if {$::rule(block_max_capacitance) ne "liberty" && [getdef $seen max_capacitance 0] != 1} {
            lappend diff "no design max_capacitance"
        }
        return $diff
    }

    # Write FILE only when its text changes.
    proc write_if_changed {file text} {
        if {[file exists $file]} {
            set f [open $file]; set old [read $f]; close $f
            if {$old eq $text} return
        }
        set f [open $file.tmp w]; puts -nonewline $f $text; close $f
        file rename -force $file.tmp $file
    }
}

if {[info exists ::dulab_spec_lib]} return
if {[catch {
    lassign $argv what arg
    switch -- $what {
        sdc     { spec::write_if_changed $arg [spec::sdc_text] }
        corners { puts [spec::corners] }
        rc      { puts [spec::rc $arg] }
        rules   { puts [spec::rules $arg] }
        hdlib   { puts [spec::hdlib $arg] }
        default { puts stderr "usage: tclsh spec.tcl sdc OUT | corners | rc CORNER | rules RC | hdlib CORNER"; exit 2 }
    }
} err]} {
    puts stderr "spec.tcl: $err"
    exit 1
}
