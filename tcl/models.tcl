# models.tcl: the kit's model section cut down to the devices a netlist uses, for ngspice.
# `.lib combined/sky130.lib.spice tt` makes ngspice read 2 MB of fet subcircuits and a hundred more
# files for the two devices a cell uses: 5-9 s of every deck. The cut keeps every card of the section
# as it lies, in order (parameters, options, top-level models, from every file the section includes,
# however deep), and drops only the .subckt blocks the netlist does not reach, so ngspice sees the
# same definitions as with the whole library (tests/32_models compares the two on every corner).
# It is read from the kit on the machine at each run and written into the run's own folder.
#   source tcl/models.tcl; models::write SECTION DEVICES OUT ?NETLIST?
# tcl/libcheck.tcl keeps the whole library: it checks char.tcl and must not share this path.

namespace eval models {
    variable cache
}

proc models::kitlib {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: point it at the folder holding sky130A" }
    file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice
}

proc models::slurp {file} {
    if {[catch {open $file} f]} { error "$file: cannot read: the kit's model library is incomplete" }
    set t [read $f]; close $f
    return $t
}

# A path as a card names it: quotes dropped, relative to the file that holds the card (as ngspice
# resolves it).
proc models::path {from word} {
    file normalize [file join [file dirname $from] [string trim $word {"'}]]
}

# The cards of section SECTION of library FILE, every .include and .lib FILE SECTION in it
# followed, as a list of items in file order: {text LINES} or {subckt NAME LINES}, LINES raw.
# Raw because a comment may sit between a card and its + continuation (models_fet.spice does
# this): only ngspice's own reading joins them right.
proc models::section {file section {depth 0}} {
    if {$depth > 20} { error "$file: .include or .lib nested over 20 deep" }
    set in 0; set found 0; set lines {}
    foreach line [split [models::slurp $file] \n] {
        set w [regexp -inline -all {\S+} $line]
        set w0 [string tolower [lindex $w 0]]
        if {$w0 eq ".lib" && [llength $w] == 2} {
            if {$in} { error "$file: .lib [lindex $w 1] opens inside section $section" }
            set in [expr {[string tolower [lindex $w 1]] eq [string tolower $section]}]
            if {$in} { set found 1 }
            continue
        }
        if {$w0 eq ".endl" && $in} { set in 0; continue }
        if {$in} { lappend lines $line }
    }
    if {!$found} { error "$file: no section .lib $section: name a section of the kit's library in rule(corners)" }
    models::cards $file $lines $depth
}
proc models::incfile {file depth} {
    if {$depth > 20} { error "$file: .include or .lib nested over 20 deep" }
    models::cards $file [split [models::slurp $file] \n] $depth
}
proc models::cards {file lines depth} {
    set items {}; set text {}; set block {}; set nest 0
    foreach line $lines {
        # Only a dot card can open, close or include: a quick test keeps 40000 model lines cheap.
        if {[string index [string trimleft $line] 0] ne "."} {
            if {$nest} { lappend block $line } else { lappend text $line }
            continue
        }
        set w [regexp -inline -all {\S+} $line]
        set w0 [string tolower [lindex $w 0]]
        if {$nest} {
            lappend block $line
            if {$w0 eq ".subckt"} { incr nest }
            if {$w0 eq ".ends" && [incr nest -1] == 0} { lappend items [list subckt $name $block] }
            continue
        }
        switch -- $w0 {
            .subckt {
                if {[llength $text]} { lappend items [list text $text]; set text {} }
                set name [string tolower [lindex $w 1]]; set block [list $line]; set nest 1
            }
            .include - .inc {
                if {[llength $text]} { lappend items [list text $text]; set text {} }
                lappend items {*}[models::incfile [models::path $file [lindex $w 1]] [expr {$depth + 1}]]
            }
            .lib {
                if {[llength $w] != 3} { error "$file: '$line': only .lib FILE SECTION can stand in a section" }
                if {[llength $text]} { lappend items [list text $text]; set text {} }
                lappend items {*}[models::section [models::path $file [lindex $w 1]] [lindex $w 2] [expr {$depth + 1}]]
            }
            default { lappend text $line }
        }
    }
    if {$nest} { error "$file: .subckt $name has no .ends" }
    if {[llength $text]} { lappend items [list text $text] }
    return $items
}

# Subcircuit names an X card of LINES (a kept block) may call: every word of X cards and of their
# continuations. A word that names no block is ignored; one too many costs only load time.
proc models::calls {lines} {
    set r {}; set inx 0
    foreach line $lines {
        set c [string index [string trimleft $line] 0]
        if {$c eq "*" || $c eq ""} continue
        if {$c ne "+"} { set inx [expr {$c in {x X}}] }
        if {$inx} { lappend r {*}[string tolower [regexp -inline -all {[^\s=]+} $line]] }
    }
    return $r
}

# The cut of SECTION for DEVICES (subckt or top-level model names), as text. Every name must be
# defined by the section; a subckt another kept subckt calls is kept too.
proc models::text {section devices {netlist ""}} {
    set lib [models::kitlib]
    set items [models::section $lib $section]
    set defs {}; set models {}
    foreach it $items {
        lassign $it kind a b
        if {$kind eq "subckt"} { dict lappend defs $a $b; continue }
        foreach line $a {
            if {[regexp -nocase {^\s*\.model\s+(\S+)} $line -> m]} { lappend models [string tolower $m] }
        }
    }
    set want {}
    set queue [lsort -unique [string tolower $devices]]
    while {[llength $queue]} {
        set d [lindex $queue 0]; set queue [lrange $queue 1 end]
        if {[dict exists $want $d]} continue
        if {![dict exists $defs $d]} {
            if {$d in $models} continue
            set who [expr {$netlist eq "" ? "" : "$netlist: "}]
            error "${who}device $d is not defined in model section '$section' of $lib: use a device that section defines"
        }
        dict set want $d 1
        foreach body [dict get $defs $d] {
            foreach c [models::calls [lrange $body 1 end]] {
                if {[dict exists $defs $c] && ![dict exists $want $c]} { lappend queue $c }
            }
        }
    }
    set out "* dulab: section $section of $lib, subckts [lsort [dict keys $want]] only (tcl/models.tcl)\n"
    foreach it $items {
        lassign $it kind a b
        if {$kind eq "text"} { append out [join $a \n] \n } elseif {[dict exists $want $a]} { append out [join $b \n] \n }
    }
    return $out
}

# Write the cut to OUT, through a temporary name and a rename, so a run never reads half a file.
# One process cuts a section once per device set (char.tcl writes one per deck folder).
proc models::write {section devices out {netlist ""}} {
    variable cache
    set key [list [models::kitlib] $section [lsort -unique [string tolower $devices]]]
    if {![info exists cache($key)]} { set cache($key) [models::text $section $devices $netlist] }
    set tmp $out.[pid].tmp
    set f [open $tmp w]; puts -nonewline $f $cache($key); close $f
    file rename -force $tmp $out
    return $out
}

# The devices a netlist's cards call: the subckt of each X card and the model of each M card, with
# the names the text defines itself left out. TEXT is SPICE with continuations already joined
# (sp::subckt writes dut.spice so).
proc models::devices {text {dir .}} {
    set own {}; set r {}
    models::Uses $text $dir own r {}
    lsort -unique [lmap d $r { expr {$d in $own || $d eq "" ? [continue] : $d} }]
}
# The subckts and models TEXT defines (OWNV) and the devices it calls (USESV), the files it
# .include's among them (relative to DIR, as ngspice resolves them): a wrapper that includes the
# extracted cell defines the cell it calls.
proc models::Uses {text dir ownv usesv seen} {
    upvar 1 $ownv own $usesv r
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        set c [string tolower [string index [lindex $w 0] 0]]
        set card [string tolower [lindex $w 0]]
        if {$card in {.include .inc} && [llength $w] >= 2} {
            set f [string trim [lindex $w 1] {"'}]
            if {[file pathtype $f] ne "absolute"} { set f [file join $dir $f] }
            set f [file normalize $f]
            if {$f in $seen || ![file readable $f]} continue
            lappend seen $f
            set h [open $f]; set t [read $h]; close $h
            models::Uses $t [file dirname $f] own r $seen
            continue
        }
        if {$card in {.subckt .model}} { lappend own [string tolower [lindex $w 1]] }
        if {$c eq "x"} {
            # The subckt is the word before the first parameter: name=value, or name = value.
            set k [lsearch -glob $w *=*]
            if {$k < 0} { set k [llength $w] } elseif {[string index [lindex $w $k] 0] eq "="} { incr k -1 }
            if {$k >= 2} { lappend r [string tolower [lindex $w $k-1]] }
        } elseif {$c eq "m" && [llength $w] >= 6} {
            lappend r [string tolower [lindex $w 5]]
        }
    }
}
