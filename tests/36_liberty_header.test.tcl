# The committed Liberty files say what tools look for, as the kit's do: the split power convention
# (its truth is libcheck's internal_power check), the slew limit of rules.tcl, the default pin caps
# and leakage, in-place swapping by footprint, and a footprint per function that OpenROAD's resizer
# matches: a second drive of the same function (a renamed copy here) is listed with the cell by
# `report_equiv_cells -match_cell_footprint`, and a copy under another footprint is not.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root tcl libcmp.tcl]
need_kit liberty_header
cd $::root

set want [dict create \
    switching_power_split_model true \
    in_place_swap_mode match_footprint \
    default_max_transition $::rule(max_transition) \
    default_fanout_load 1 \
    default_cell_leakage_power 0 \
    default_input_pin_cap 0 \
    default_output_pin_cap 0 \
    default_inout_pin_cap 0 \
    default_leakage_power_density 0 \
    revision 1]
proc same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}] }
    expr {$a eq $b}
}

foreach cell [labs] {
    # The footprint names the function: the cell less its drive suffix, under dulab's prefix.
    regsub {_[0-9]+$} $cell {} fn
    foreach corner [dict keys $::rule(corners)] {
        set f views/$cell/${cell}__$corner.lib
        if {[catch {lib::load $f} tree]} { fail $cell.$corner.header "$f: $tree"; continue }
        set top [lindex $tree 0]
        dict for {a v} $want {
            set got [lib::attr $top $a]
            check $cell.$corner.header.$a {[same $got $v]} "$f: $a '$got', want '$v'"
        }
        set text [readfile $f]
        check $cell.$corner.header.define_split {[string match "*define(switching_power_split_model,library,string);*" $text]} \
            "$f: switching_power_split_model is not declared (define(...,library,string))"
        set c [lindex [lib::find $top g cell] 0]
        set fp [lib::attr $c cell_footprint]
        check $cell.$corner.cell_footprint {$fp eq "dulab__$fn"} "$f: cell_footprint '$fp', want dulab__$fn"
    }
}

# OpenROAD: the resizer's view of equivalence, on the tt files.
set P $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
foreach cell [labs] {
    set d [file normalize build/liberty_header/$cell]
    file delete -force $d
    file mkdir $d
    set lib [readfile views/$cell/${cell}__tt_025C_1v80.lib]
    set lef [readfile views/$cell/$cell.lef]
    regsub {_[0-9]+$} $cell {} fn
    # _9: the same function and footprint (a later drive); _8: the same function, another footprint.
    foreach {n fp} [list ${fn}_9 dulab__$fn ${fn}_8 dulab__other] {
        set l [string map [list "\"$cell\"" "\"$n\"" "dulab_${cell}__" "dulab_${n}__" "\"dulab__$fn\"" "\"$fp\""] $lib]
        set h [open $d/$n.lib w]; puts -nonewline $h $l; close $h
        set h [open $d/$n.lef w]; puts -nonewline $h [regsub -all "\\m$cell\\M" $lef $n]; close $h
    }
    set h [open $d/eq.tcl w]
    # The resizer's commands want a buffer in the libraries: the hd cells give it.
    puts $h "read_lef $P/techlef/sky130_fd_sc_hd__nom.tlef\nread_lef $P/lef/sky130_fd_sc_hd.lef"
    puts $h "read_liberty $P/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    puts $h "read_lef [file normalize views/$cell/$cell.lef]"
    foreach n [list ${fn}_9 ${fn}_8] { puts $h "read_lef $d/$n.lef" }
    puts $h "read_liberty [file normalize views/$cell/${cell}__tt_025C_1v80.lib]"
    foreach n [list ${fn}_9 ${fn}_8] { puts $h "read_liberty $d/$n.lib" }
    puts $h "set f \[open $d/top.v w\]"
    puts $h "puts \$f {module top(); $cell u1(); endmodule}"
    puts $h "close \$f"
    puts $h "read_verilog $d/top.v\nlink_design top"
    puts $h "puts \"== footprint\"\nreport_equiv_cells -match_cell_footprint \[get_lib_cells */$cell\]"
    puts $h "puts \"== function\"\nreport_equiv_cells \[get_lib_cells */$cell\]"
    close $h
    lassign [run openroad -no_init -exit $d/eq.tcl] rc out
    set fpart [lindex [regexp -inline {== footprint(.*)== function} $out] 1]
    set apart [lindex [regexp -inline {== function(.*)$} $out] 1]
    set tail [string range $out end-600 end]
    check $cell.equiv.same_footprint {$rc == 0 && [regexp -line "^${fn}_9\\s" $fpart]} \
        {report_equiv_cells -match_cell_footprint $cell does not list ${fn}_9: $tail}
    check $cell.equiv.other_footprint {$rc == 0 && ![regexp -line "^${fn}_8\\s" $fpart] && [regexp -line "^${fn}_8\\s" $apart]} \
        {${fn}_8 (footprint dulab__other) should be listed by function alone, not with the footprint: $tail}
}
