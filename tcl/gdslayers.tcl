# gdslayers.tcl: the layer/datatype pairs a GDS file draws, with each pair's bounding box (um).
# The grader uses it to see areaid.standardc (81/4), which has no Magic paint layer.
proc gdslayers {file} {
    set f [open $file rb]
    set data [read $f]
    close $f
    set pos 0
    set len [string length $data]
    set unit 0.001
    set out [dict create]
    set layer ""; set dtype ""
    while {$pos + 4 <= $len} {
        binary scan $data @${pos}Sucu size rtype
        if {$size < 4} break
        set body [expr {$pos + 4}]
        switch $rtype {
            3 { ;# UNITS: user unit, metres per database unit (8-byte GDS reals)
                set unit [expr {[gdsreal [string range $data [expr {$body + 8}] [expr {$body + 15}]]] * 1e6}]
            }
            13 { binary scan $data @${body}S layer }
            14 { binary scan $data @${body}S dtype }
            16 { ;# XY of a boundary: widen the pair's box
                set n [expr {($size - 4) / 4}]
                binary scan $data @${body}I$n xy
                set key $layer/$dtype
                set box [expr {[dict exists $out $key] ? [dict get $out $key] : {1e18 1e18 -1e18 -1e18}}]
                lassign $box x1 y1 x2 y2
                foreach {x y} $xy {
                    set x1 [expr {min($x1, $x * $unit)}]; set x2 [expr {max($x2, $x * $unit)}]
                    set y1 [expr {min($y1, $y * $unit)}]; set y2 [expr {max($y2, $y * $unit)}]
                }
                dict set out $key [list $x1 $y1 $x2 $y2]
            }
            17 { set layer ""; set dtype "" }
        }
        incr pos $size
    }
    return $out
}

# GDS excess-64 real, 8 bytes.
proc gdsreal {bytes} {
    binary scan $bytes cu first
    binary scan $bytes Wu word
    set mant [expr {$word & 0x00ffffffffffffff}]
    set sign [expr {$first & 0x80 ? -1 : 1}]
    set exp [expr {($first & 0x7f) - 64}]
    expr {$sign * $mant / double(1 << 56) * pow(16, $exp)}
}
