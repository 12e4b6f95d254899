# Copies of the kit's sky130_fd_sc_hd__nand2_1 handed in as lab nand2_1, as a student might make them.
# Run by Magic (tests/62_copies): DULAB_OUT=folder magic -dnull -noconsole -rcfile <sky130A.magicrc> make.tcl
# Writes FOLDER/<case>/nand2_1.mag for each case below (the symlink case is made by the test).
#   renamed    the kit file as it is, under the lab's name (its ports are already A B Y and power)
#   noprops    the same without its properties (no GDS_FILE: Magic draws the GDS from the paint)
#   shifted    every coordinate moved 5 nm right (one unit at magscale 1 2), GDS_* properties dropped
#              (with them Magic would write the kit's own GDS bytes and the shift would not show)
#   flattened  Magic's flatten of the kit cell into a new cell nand2_1
#   mirrored   the flattened cell flipped left-right in its frame (a text edit: Magic's sideways on
#              a selection left the transistor tiles unflipped, and flattening a flipped instance
#              drops its labels)
#   mirrored_shifted  the mirrored one shifted 5 nm right, as `shifted`
set out $env(DULAB_OUT)
set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__nand2_1
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc write {case text} {
    file mkdir [file join $::out $case]
    set h [open [file join $::out $case nand2_1.mag] w]; puts -nonewline $h $text; close $h
}
# Move every rect and label 'dx' units right, first mirrored about x = w/2 when w is given; drop
# the properties matching 'drop'.
proc edit {text dx drop {w ""}} {
    set lines {}
    foreach l [split $text \n] {
        if {[regexp {^(rect|flabel \S+ \S+|rlabel \S+ \S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)(.*)$} $l - k x1 y1 x2 y2 rest]} {
            if {$w ne ""} { lassign [list [expr {$w - $x2}] [expr {$w - $x1}]] x1 x2 }
            set l "$k [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2$rest"
        } elseif {[regexp {^string (\S+)} $l - p] && [string match $drop $p]} {
            continue
        }
        lappend lines $l
    }
    join $lines \n
}
set text [slurp $kit.mag]
write renamed $text
regsub {<< properties >>\n.*<< end >>} $text {<< end >>} noprops
write noprops $noprops
write shifted [edit $text 1 GDS_*]

load $kit
flatten flat_copy
load flat_copy
file mkdir [file join $out flattened]
save [file join $out flattened nand2_1]
# Mirrored about the middle of its 276-unit (1.38 um) frame, the FIXED_BBOX of the kit cell.
set flat [slurp [file join $out flattened nand2_1.mag]]
write mirrored [edit $flat 0 GDS_* 276]
write mirrored_shifted [edit $flat 1 GDS_* 276]
quit -noprompt
