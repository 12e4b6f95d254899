# cellgen.tcl: Magic procs that draw a cell on the dulab template. Sourced by each lab's layout.tcl.
# Coordinates are um; every number that belongs to the template comes from rules.tcl.
set cellgen_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $cellgen_root rules.tcl]

namespace eval cellgen {
    variable name ""
    variable width 0
    variable nport 0
    namespace export begin rails wells diff_row rect cuts pin finish
}

# Magic keeps the sc gate types locked; they are the ones that give areaid.standardc and sc rules.
tech unlock scnmos
tech unlock scpmoshvt

proc cellgen::um {v} { return [format %.3fum $v] }
# Magic takes geometry properties in lambda (0.01 um), halves included, and writes them at the
# file's magscale.
proc cellgen::lambda {v} {
    set l [expr {round($v * 200) / 2.0}]
    expr {$l == int($l) ? int($l) : $l}
}
proc cellgen::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A new cell of $sites hd sites; an old file is removed first because `load` would read it back.
proc cellgen::begin {cell sites outdir} {
    variable name $cell
    variable width [expr {$sites * $::rule(site_width)}]
    variable nport 0
    file mkdir $outdir
    file delete -force [file join $outdir $cell.mag]
    cd $outdir
    load $cell -silent
    select top cell
}

# Power rails and their li1 straps and mcons, one mcon per li1 track.
proc cellgen::rails {} {
    variable width
    set h $::rule(cell_height)
    set hw [expr {$::rule(rail_width) / 2.0}]
    foreach y [list 0 $h] {
        rect metal1 0 [expr {$y - $hw}] $width [expr {$y + $hw}]
        set lw [expr {$::rule(li_rail_width) / 2.0}]
        rect locali 0 [expr {$y - $lw}] $width [expr {$y + $lw}]
        for {set x $::rule(li_offset_x)} {$x < $width} {set x [expr {$x + $::rule(li_pitch_x)}]} {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

# nwell over the upper plane, reaching past the cell edges as hd cells do so neighbours merge;
# pwell under the lower plane so the body net is VNB and not the substrate.
proc cellgen::wells {} {
    variable width
    set nb $::rule(nwell_bottom)
    set o $::rule(nwell_overhang)
    rect nwell -$o $nb [expr {$width + $o}] [expr {$::rule(cell_height) + $o}]
    rect pwell 0 0 $width $nb
}

# Transistor strip: diffusion pieces between gates, the sc gate types at each gate.
# gates: list of x-left; gate length from rule table is fixed at 0.15.
proc cellgen::diff_row {difftype gatetype x1 x2 y1 y2 gates} {
    set x $x1
    foreach g $gates {
        rect $difftype $x $y1 $g $y2
        rect $gatetype $g $y1 [expr {$g + 0.15}] $y2
        set x [expr {$g + 0.15}]
    }
    rect $difftype $x $y1 $x2 $y2
}

# Contact cuts of 0.17 um at the given lower-left corners.
proc cellgen::cuts {type x ys} {
    foreach y $ys { rect $type $x $y [expr {$x + 0.17}] [expr {$y + 0.17}] }
}

# A port label on the rectangle; ports are numbered in call order, which is the schematic's order.
proc cellgen::pin {pname layer x1 y1 x2 y2 class use} {
    variable nport
    incr nport
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $pname FreeSans 0.1um 0 0 0 c $layer
    port make $nport
    port class $class
    port use $use
}

# Abutment box, implant and well hints across the full width (so abutted neighbours merge
# and no nsdm.1/psdm.1/hvtp.2 slivers appear), LEF properties, fixed timestamp, save.
proc cellgen::finish {hints} {
    variable name
    variable width
    set w [lambda $width]
    property FIXED_BBOX 0 0 $w [lambda $::rule(cell_height)]
    foreach {hint y1 y2} $hints {
        property MASKHINTS_$hint 0 [lambda $y1] $w [lambda $y2]
    }
    property LEFclass CORE
    property LEFsite $::rule(site)
    property LEFsymmetry "X Y"
    select top cell
    box values 0 0 0 0
    cellname timestamp $name 1
    save $name
}
