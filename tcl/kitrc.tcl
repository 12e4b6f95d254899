# kitrc.tcl: the kit twin's own layout through dulab's extraction, for the datasheet's fair column.
# Magic batch script, run in the run folder with the sky130A rc file:
#   DULAB_KIT=sky130_fd_sc_hd__nand2_1 magic ... tcl/kitrc.tcl
# The kit's .mag is copied into the run folder first (Magic writes .ext files beside the cell,
# and the kit's folder is not ours to write); writes <kit>.lvs.spice and <kit>.rc.spice.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl extract.tcl]
set kit $::env(DULAB_KIT)
set src [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $kit.mag]
if {[catch {
    if {![file readable $src]} { error "$src: no such kit layout: name a sky130_fd_sc_hd cell in lab(kit_cell)" }
    file copy -force $src $kit.mag
    lvsx $kit
    rcx $kit
} err]} {
    puts stderr "kitrc.tcl: $err"
    set f [open kitrc.error w]; puts $f $err; close $f
}
quit -noprompt
