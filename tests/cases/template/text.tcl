# Template cases written as text from the reference nand2_1.mag (Magic's own save would rewrite a
# `use` line into its canonical form). Each `textcase NAME KIND FAILS WHY BUILD`, KIND and FAILS as
# in nand2_1.tcl; BUILD is Tcl run with $ref (the reference .mag's text) and $dir (an empty folder)
# that writes the submission, $dir/nand2_1.mag, and whatever it uses.

textcase hierarchical full {} \
    "a top cell holding only the ports and the properties over a subcell `core` of its own folder
     that holds all the paint: grades as the flat reference, 100/100" {
    set at [string first "<< labels >>" $ref]
    set head [join [lrange [split $ref \n] 0 3] \n]
    write $dir/core.mag "[string range $ref 0 [expr {$at - 1}]]<< end >>\n"
    write $dir/nand2_1.mag "$head\nuse core  core_0\ntimestamp 1\ntransform 1 0 0 0 1 0\nbox 0 0 276 544\n[string range $ref $at end]"
}
textcase kit_use_tabs magic {template.subcells {use of sky130_fd_sc_hd__nand2_1: a kit cell (sky130_fd_sc_hd); draw the cell yourself; only cells from the layout's own folder may be used}} \
    "the reference with a kit nand2_1 placed beside it by a `use` line of tabs and a leading space
     and the kit's path field: refused, whatever Magic would have read" {
    set at [string first "<< labels >>" $ref]
    write $dir/nand2_1.mag "[string range $ref 0 [expr {$at - 1}]] use\t\tsky130_fd_sc_hd__nand2_1 \t kit_0\t\$PDKPATH/libs.ref/sky130_fd_sc_hd/mag\ntimestamp 1\ntransform 1 0 400 0 1 0\nbox 0 0 276 544\n[string range $ref $at end]"
}
textcase kit_use_own_copy magic {template.subcells {use of sky130_fd_sc_hd__inv_1: a kit cell (sky130_fd_sc_hd)*}} \
    "a subcell named as a kit cell, even with a file of that name in the student's folder: Magic's
     search path would give the kit's" {
    set at [string first "<< labels >>" $ref]
    write $dir/sky130_fd_sc_hd__inv_1.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< end >>\n"
    write $dir/nand2_1.mag "[string range $ref 0 [expr {$at - 1}]]use sky130_fd_sc_hd__inv_1 inv_0\ntimestamp 1\ntransform 1 0 0 0 1 0\nbox 0 0 0 0\n[string range $ref $at end]"
}
textcase link_to_kit magic {template.subcells {use of core: core.mag is a link; put the file itself in the folder; *}} \
    "a subcell of a name of the student's own whose file is a link to the kit's nand2_1" {
    set at [string first "<< labels >>" $ref]
    file link -symbolic $dir/core.mag [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__nand2_1.mag]
    write $dir/nand2_1.mag "[string range $ref 0 [expr {$at - 1}]]use core core_0\ntimestamp 1\ntransform 1 0 400 0 1 0\nbox 0 0 276 544\n[string range $ref $at end]"
}
