# spice.tcl: what sim.tcl and char.tcl share - reading the lab, the netlist and the corner,
# the expected truth table (from the Verilog model through iverilog), arcs, and running ngspice.
# Bad input ends the script with exit 2 and one line naming the file and the fix.

set ::root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $::root rules.tcl]
source [file join $::root tcl verilog.tcl]
source [file join $::root tcl models.tcl]

namespace eval sp {
    # run folder -> the netlist its dut.spice was cut from, so a model error names that file
    variable source
}

proc sp::die {msg} { puts stderr $msg; exit 2 }

# Options --name value into an array; unknown names are an error, not silently ignored.
# Names already set in the array are optional (their value is the default).
proc sp::opts {argv known arrName} {
    upvar 1 $arrName o
    if {[llength $argv] % 2} { sp::die "options come in pairs: --name value" }
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {$k ni $known} { sp::die "unknown option --$k: known are --[join $known { --}]" }
        set o($k) $v
    }
    foreach k $known { if {![info exists o($k)]} { sp::die "missing option --$k" } }
}

proc sp::lab {dir} {
    if {[catch {vlog::lab $dir} r]} { sp::die $r }
    return $r
}

proc sp::corner {name} {
    if {![dict exists $::rule(corners) $name]} {
        sp::die "rules.tcl: corner '$name' unknown: use one of [dict keys $::rule(corners)]"
    }
    dict get $::rule(corners) $name
}

proc sp::kit {} {
    if {![info exists ::env(PDK_ROOT)]} { sp::die "PDK_ROOT is not set: point it at the folder holding sky130A" }
    file join $::env(PDK_ROOT) sky130A
}
proc sp::kit_lib {corner} { file join [sp::kit] libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib }

# The .subckt block NAME of FILE as {pins text}. Continuation lines are joined so the pin list
# is whole; only the block is copied, so a stray .end or top-level card in the file cannot leak in.
proc sp::subckt {file name} {
    if {![file readable $file]} { sp::die "$file: cannot read: give a SPICE netlist holding .subckt $name" }
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set keep 0; set block {}; set pins {}
    foreach line [split $text \n] {
        set w [split [string trim $line]]
        set w0 [string tolower [lindex $w 0]]
        if {!$keep && $w0 eq ".subckt" && [lindex $w 1] eq $name} {
            set keep 1
            foreach p [lrange $w 2 end] { if {$p ne "" && ![string match *=* $p]} { lappend pins $p } }
        }
        if {$keep} { append block $line \n }
        if {$keep && $w0 eq ".ends"} { return [list $pins $block] }
    }
    sp::die "$file: no complete .subckt $name ... .ends: give the subckt name the netlist defines"
}

# Check the pins against the lab and write the run folder: .spiceinit and dut.spice.
proc sp::prepare {dir netlist subckt labd} {
    lassign [sp::subckt $netlist $subckt] pins block
    foreach p [concat [dict get $labd inputs] [dict get $labd outputs] $::rule(power_pins)] {
        if {$p ni $pins} { sp::die "$netlist: .subckt $subckt has no pin $p (pins: $pins): extract with the lab's pin names" }
    }
    file mkdir $dir
    sp::spiceinit $dir
    set f [open [file join $dir dut.spice] w]; puts -nonewline $f $block; close $f
    set ::sp::source([file normalize $dir]) $netlist
    return $pins
}
proc sp::spiceinit {dir} {
    # One thread per run: results must not depend on how the machine is loaded.
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
}

# The deck of run folder DIR (sp::prepare wrote its dut.spice) loads the kit's model section cut
# down to the devices dut.spice calls (tcl/models.tcl), written into DIR: ngspice reads the whole
# combined library in 5-9 s, the cut in a tenth of a second, with the same figures.
proc sp::header {title corner dir} {
    set c [sp::corner $corner]
    set dir [file normalize $dir]
    set dut [file join $dir dut.spice]
    set from [expr {[info exists ::sp::source($dir)] ? $::sp::source($dir) : $dut}]
    set f [open $dut]; set devices [models::devices [read $f] [file dirname $from]]; close $f
    if {[catch {models::write [dict get $c lib] $devices [file join $dir models.spice] $from} e]} { sp::die $e }
    set s "* $title\n"
    append s ".include models.spice\n"
    append s ".include dut.spice\n.temp [dict get $c temp]\n"
    append s ".option method=gear\n"
    append s "vvdd vdd 0 [dict get $c vdd]\n"
}

# An instance line: node for each subckt pin from MAP (pin -> node); power pins default to rails.
proc sp::inst {name pins subckt map} {
    set m [dict merge {VPWR vdd VPB vdd VGND 0 VNB 0} $map]
    set nodes {}
    foreach p $pins { lappend nodes [expr {[dict exists $m $p] ? [dict get $m $p] : "nc_${name}_$p"}] }
    return "X$name [join $nodes] $subckt\n"
}

# Expected outputs for every input vector: the Verilog model run in iverilog.
# Returns a list of {vector outputs}, vector and outputs as bit strings in lab order.
proc sp::truth {labdir dir} {
    set labd [sp::lab $labdir]
    file mkdir $dir
    set ins [dict get $labd inputs]; set outs [dict get $labd outputs]; set n [llength $ins]
    set f [open [file join $dir model.v] w]; puts -nonewline $f [vlog::write $labdir]; close $f
    set tb "module tb;\n  reg \[[expr {$n-1}]:0\] v;\n"
    foreach o $outs { append tb "  wire $o;\n" }
    set conn {}
    set k [expr {$n-1}]
    foreach i $ins { lappend conn ".$i\(v\[$k\]\)"; incr k -1 }
    foreach o $outs { lappend conn ".$o\($o\)" }
    append tb "  [dict get $labd cell] dut ([join $conn {, }]);\n  integer i;\n"
    append tb "  initial begin\n    for (i = 0; i < [expr {1<<$n}]; i = i + 1) begin\n"
    append tb "      v = i; #1; \$display(\"V %b %b\", v, {[join $outs {, }]});\n    end\n    \$finish;\n  end\nendmodule\n"
    set f [open [file join $dir tb.v] w]; puts -nonewline $f $tb; close $f
    if {[catch {exec iverilog -o [file join $dir tb.vvp] [file join $dir tb.v] [file join $dir model.v] 2>@1} e]} {
        sp::die "[file join $labdir lab.tcl]: lab(function) does not compile as Verilog: $e"
    }
    set out [exec vvp -n [file join $dir tb.vvp]]
    set r {}
    foreach {- v y} [regexp -all -inline -line {^V (\S+) (\S+)$} $out] { lappend r [list $v $y] }
    if {[llength $r] != (1<<$n) || [regexp {[xzXZ]} [join $r]]} {
        sp::die "[file join $labdir lab.tcl]: the Verilog model gives x or z: write lab(function) over the inputs only"
    }
    return $r
}

# One arc per input and output, with every side-input vector that sensitises it: a list of
# dicts {in out sense sides quiet}, sides a list of {vector sense} in counting order (the vector
# holds the input itself at 0), sense the arc's timing_sense over all of them; quiet is the first
# vector where the input does not move any output (for the input pin's own power), or empty.
proc sp::arcs {labd truth} {
    set ins [dict get $labd inputs]; set outs [dict get $labd outputs]
    set tt [dict create {*}[join $truth]]
    set r {}
    foreach out $outs {
        set ko [lsearch $outs $out]
        foreach in $ins {
            set ki [lsearch $ins $in]
            set sides {}; set quiet ""
            foreach v [dict keys $tt] {
                if {[string index $v $ki] ne "0"} continue
                set v1 [string replace $v $ki $ki 1]
                set y0 [string index [dict get $tt $v] $ko]; set y1 [string index [dict get $tt $v1] $ko]
                if {$y0 ne $y1} {
                    lappend sides [list $v [expr {$y1 ? "positive_unate" : "negative_unate"}]]
                } elseif {$quiet eq "" && [dict get $tt $v] eq [dict get $tt $v1]} { set quiet $v }
            }
            if {![llength $sides]} continue
            set senses [lsort -unique [lmap s $sides {lindex $s 1}]]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend r [dict create in $in out $out sense $sense sides $sides quiet $quiet]
        }
    }
    return $r
}

# The side inputs of a vector, as "A1=0, A2=1" (the arc's own input left out).
proc sp::sidename {labd v in} {
    join [lmap i [dict get $labd inputs] b [split $v ""] {if {$i eq $in} continue; format %s=%s $i $b}] {, }
}

# Node map for DUT NAME with inputs set from vector V, except input IN driven by node SRC.
proc sp::vecmap {labd v {in ""} {src ""}} {
    set m {}
    foreach i [dict get $labd inputs] b [split $v ""] {
        dict set m $i [expr {$i eq $in ? $src : ($b ? "vdd" : "0")}]
    }
    return $m
}

# Run decks in parallel, N at a time, one folder each. JOBS is a list of folders holding deck.cir.
# Returns dict folder -> ngspice output (also kept in folder/ngspice.log).
proc sp::run_all {jobs n} {
    set ::sp_done {}
    set ::sp_running 0
    set queue $jobs
    while {[llength $queue] || $::sp_running} {
        while {[llength $queue] && $::sp_running < $n} {
            set dir [lindex $queue 0]; set queue [lrange $queue 1 end]
            set here [pwd]; cd $dir
            set ch [open "|ngspice -b deck.cir 2>@1" r]
            cd $here
            fconfigure $ch -blocking 0
            set ::sp_buf($ch) ""
            fileevent $ch readable [list sp::collect $ch $dir]
            incr ::sp_running
        }
        vwait ::sp_running
    }
    return $::sp_done
}
proc sp::collect {ch dir} {
    append ::sp_buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    catch {close $ch}
    set f [open [file join $dir ngspice.log] w]; puts -nonewline $f $::sp_buf($ch); close $f
    dict set ::sp_done $dir $::sp_buf($ch)
    unset ::sp_buf($ch)
    incr ::sp_running -1
}

# Lines the decks echo as "R key value...": dict key -> values. A failed measure echoes nothing
# after the key, so its entry is empty and the caller reports it.
proc sp::results {out} {
    set r {}
    foreach line [split $out \n] {
        if {[regexp {^R (\S+)\s*(.*)$} $line -> k v]} { dict set r $k [string trim $v] }
    }
    return $r
}

# ngspice aborts ("timestep too small") when a source corner lies a whole number of max steps
# from 0, as 13.1785 ns did with 1 ps steps: a step just off the round value does not line up.
proc sp::maxstep {{step ""}} {
    if {$step eq ""} { set step $::rule(sim_step) }
    expr {$step * 0.997}
}

# Input ramp 0-100 % for a Liberty slew measured 20-80 %.
proc sp::ramp {slew} { expr {$slew / ($::rule(slew_upper) - $::rule(slew_lower))} }

# Control-language lines measuring one arc's two output edges, echoed as R <tag>_<what> value.
# The input rises first; OUTFIRST is the output's first edge (fall for a negative-unate arc).
proc sp::meas_arc {tag in out vdd outfirst} {
    set h [format %.6g [expr {$vdd * $::rule(delay_threshold)}]]
    set lo [format %.6g [expr {$vdd * $::rule(slew_lower)}]]; set hi [format %.6g [expr {$vdd * $::rule(slew_upper)}]]
    set second [expr {$outfirst eq "fall" ? "rise" : "fall"}]
    set s ""
    foreach {inedge edge} [list rise $outfirst fall $second] {
        append s "meas tran ${tag}_cell_$edge trig v($in) val=$h $inedge=1 targ v($out) val=$h $edge=1\n"
        if {$edge eq "rise"} {
            append s "meas tran ${tag}_rise_transition trig v($out) val=$lo rise=1 targ v($out) val=$hi rise=1\n"
        } else {
            append s "meas tran ${tag}_fall_transition trig v($out) val=$hi fall=1 targ v($out) val=$lo fall=1\n"
        }
    }
    foreach w {cell_rise cell_fall rise_transition fall_transition} {
        append s "echo \"R ${tag}_$w \$&${tag}_$w\"\n"
    }
    return $s
}
