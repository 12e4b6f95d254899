# 32_models: the decks of sim.tcl and char.tcl load the kit's model section cut down to the devices
# they use (tcl/models.tcl); the whole library and the cut must give the same figures. For each
# corner of rules.tcl one bench (the template's two devices at the widths and lengths the cells use,
# on, off and half on, and an inverter in DC and switching a load) runs once with the kit's
# combined library and once with the cut written by sp::header; every printed figure must agree to
# 1e-9 relative. A device the section does not define stops a run with one line naming netlist and
# device.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
need_kit 32_models
source [file join $::root tcl spice.tcl]

set b [file join $::root build test32]
file delete -force $b
file mkdir $b
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
set fulllib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set nfet $::rule(nfet); set pfet $::rule(pfet)
# pfet_01v8_lvt is no template device, but the section defines it: the cut carries whatever the
# netlist calls, not a fixed pair (its shortest bin is 0.35 um).
set lvt sky130_fd_pr__pfet_01v8_lvt

# One device card, with junction areas and perimeters as Magic extracts them for a single finger.
proc dev {name d g s bulk model w l} {
    set a [format %.4g [expr {$w * 0.265}]]; set p [format %.4g [expr {2 * $w + 0.53}]]
    return "X$name $d $g $s $bulk $model ad=$a pd=$p as=$a ps=$p w=$w l=$l\n"
}
# Each device's drain current through a 0 V source, gate at 0, vdd/2 and vdd (nodes g0 gh g1).
set cards ""
set probes {}
set k 0
foreach {model w l} [list $nfet 0.42 0.15  $nfet 0.65 0.15  $nfet 1.3 0.15  $nfet 0.65 0.25 \
                          $pfet 0.42 0.15  $pfet 1.0 0.15   $pfet 2.0 0.15  $pfet 1.0 0.25  $lvt 1.0 0.35] {
    foreach g {g0 gh g1} {
        if {[string match *nfet* $model]} {
            append cards "vd$k vdd d$k 0\n" [dev m$k d$k $g 0 0 $model $w $l]
        } else {
            append cards "vd$k d$k 0 0\n" [dev m$k d$k $g vdd vdd $model $w $l]
        }
        lappend probes i$k "i(vd$k)"
        incr k
    }
}
# Inverters: one at vdd/2 and one swept for its switching point (DC gain at its highest), one
# driving 5 fF from a ramp.
append cards [dev invn1 ym gh 0 0 $nfet 0.65 0.15] [dev invp1 ym gh vdd vdd $pfet 1.0 0.15]
append cards [dev invn3 ys gs 0 0 $nfet 0.65 0.15] [dev invp3 ys gs vdd vdd $pfet 1.0 0.15]
append cards [dev invn2 y in 0 0 $nfet 0.65 0.15] [dev invp2 y in vdd vdd $pfet 1.0 0.15] "cl y 0 5f\n"
lappend probes vmid "v(ym)" iddq "i(vvdd)"

proc bench {dir corner} {
    global cards probes
    set c [sp::corner $corner]
    set vdd [dict get $c vdd]
    set h [format %.6g [expr {$vdd / 2}]]
    file mkdir $dir
    sp::spiceinit $dir
    spit [file join $dir dut.spice] $cards
    set d [sp::header "32_models $corner" $corner $dir]
    append d "vg0 g0 0 0\nvgh gh 0 $h\nvg1 g1 0 $vdd\n"
    append d "vin in 0 pulse(0 $vdd 0.1n 60p 60p 0.6n 2n)\nvgs gs 0 0\n"
    # print, not echo: only print gives numdgt digits.
    append d ".control\nset numdgt=15\nop\n"
    foreach {name expr} $probes { append d "let r_$name = $expr\nprint r_$name\n" }
    append d "dc vgs 0 $vdd 1m\nmeas dc vswitch find v(gs) when v(ys)=$h\nlet r_vswitch = vswitch\nprint r_vswitch\n"
    append d "tran 1p 1.5n\n"
    foreach {name in out edge} {tphl rise fall fall tplh fall rise rise} {
        append d "meas tran $name trig v(in) val=$h $in=1 targ v(y) val=$h $edge=1\n"
    }
    append d "meas tran tfall trig v(y) val=[expr {0.8 * $vdd}] fall=1 targ v(y) val=[expr {0.2 * $vdd}] fall=1\n"
    append d "meas tran v_at_200p find v(y) at=200p\nmeas tran q_vdd integ i(vvdd) from=0 to=1.5n\n"
    foreach name {tphl tplh tfall v_at_200p q_vdd} { append d "let r_$name = $name\nprint r_$name\n" }
    append d ".endc\n.end\n"
    spit [file join $dir deck.cir] $d
    return $d
}
proc ngspice {dir} {
    set t0 [clock milliseconds]
    set out [dict get [sp::run_all [list $dir] 1] $dir]
    set r {}
    foreach {- k v} [regexp -all -inline -line {^r_(\S+) = (\S+)$} $out] { dict set r $k $v }
    list $r [expr {([clock milliseconds] - $t0) / 1000.0}] $out
}
set nvalues [expr {[llength $probes] / 2 + 6}]

foreach corner [dict keys $::rule(corners)] {
    set section [dict get $::rule(corners) $corner lib]
    set cut [file join $b $corner cut]
    set full [file join $b $corner full]
    set t0 [clock microseconds]
    set d [bench $cut $corner]
    set tcut [expr {([clock microseconds] - $t0) / 1000.0}]
    # The same deck on the whole library: only the model line differs.
    set dfull [string map [list ".include models.spice\n" ".lib $fulllib $section\n"] $d]
    check $corner.deck_includes_cut {$dfull ne $d && ![string match *sky130.lib.spice* $d]} \
        "sp::header's deck does not include models.spice in place of the library:\n$d"
    file mkdir $full
    sp::spiceinit $full
    file copy -force [file join $cut dut.spice] $full
    spit [file join $full deck.cir] $dfull

    # The cut holds exactly the devices the bench calls, and is a cut (not the library again).
    set mtext [readfile [file join $cut models.spice]]
    set subckts [lsort [lmap {- n} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $mtext] {string tolower $n}]]
    check $corner.cut_holds_used_subckts {$subckts eq [lsort [list $nfet $pfet $lvt]]} \
        "models.spice defines subckts '$subckts'"
    check $corner.no_temp_left {![llength [glob -nocomplain -directory $cut *.tmp]]} "a .tmp file is left in $cut"

    lassign [ngspice $cut] rcut lcut ocut
    lassign [ngspice $full] rfull lfull ofull
    puts "# $corner: cut written in [format %.0f $tcut] ms ([file size [file join $cut models.spice]] bytes); ngspice [format %.2f $lcut] s with the cut, [format %.2f $lfull] s with the library"
    check $corner.full_library_runs {[dict size $rfull] == $nvalues} "[dict size $rfull] of $nvalues values: $ofull"
    check $corner.cut_runs {[dict size $rcut] == $nvalues} "[dict size $rcut] of $nvalues values: $ocut"
    set bad {}; set n 0
    dict for {key v} $rfull {
        set w [expr {[dict exists $rcut $key] ? [dict get $rcut $key] : ""}]
        if {![string is double -strict $v] || ![string is double -strict $w]} { lappend bad "$key '$v' vs '$w'"; continue }
        if {abs($v - $w) > 1e-9 * max(abs($v), abs($w))} { lappend bad "$key $v vs $w" } else { incr n }
    }
    check $corner.same_figures {![llength $bad] && $n == $nvalues} "$n of $nvalues equal; differ: [join $bad {; }]"
    # Not a bench of constants: the on devices conduct, wider more, and the inverter switches.
    if {![dict size $rfull]} continue
    set ion [dict get $rfull i5]; set ion2 [dict get $rfull i8]; set ioff [dict get $rfull i3]
    check $corner.bench_measures {abs($ion2) > 1.5 * abs($ion) && abs($ion) > 1e3 * abs($ioff) && [dict get $rfull tphl] > 0} \
        "nfet 0.65 on $ion A, 1.3 on $ion2 A, 0.65 off $ioff A, tphl [dict get $rfull tphl]"
}

# A device the section does not define: the kit's SONOS cell lives outside the corner sections.
set sonos sky130_fd_bs_flash__special_sonosfet_star
set rc [catch {models::write tt [list $nfet $sonos] [file join $b x.spice] student.spice} e]
check undefined_device_error {$rc == 1 && [string match "student.spice: *$sonos*" $e] && ![string match *\n* $e]} \
    "rc $rc: $e"
check undefined_device_writes_nothing {![file exists [file join $b x.spice]]} "models::write left [file join $b x.spice]"
# Through sim.tcl: the kit's nand2_1 netlist with one pfet named so, exit 2 and one line.
set kit [readfile $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
regexp "\n(.subckt sky130_fd_sc_hd__nand2_1 .*?\n.ends)" $kit -> cellsp
set bad [regsub {sky130_fd_pr__pfet_01v8_hvt} $cellsp $sonos]
check sonos_netlist_differs {$bad ne $cellsp} "no pfet_01v8_hvt in the kit's nand2_1 netlist"
spit [file join $b sonos.spice] $bad\n
set corner [lindex [dict keys $::rule(corners)] 0]
lassign [run tclsh [file join $::root tcl sim.tcl] --lab [file join $::root labs nand2_1] --netlist [file join $b sonos.spice] \
    --subckt sky130_fd_sc_hd__nand2_1 --corner $corner --out [file join $b simsonos]] rc out
set out [string trim $out]
check sim_undefined_device_exit2 {$rc == 2 && [llength [split $out \n]] == 1 && [string match "*sonos.spice*$sonos*" $out]} "rc $rc: $out"

# A kit without the library: the cut names the file it could not read.
set keep $::env(PDK_ROOT)
set ::env(PDK_ROOT) [file join $b nokit]
file mkdir $::env(PDK_ROOT)
set rc [catch {models::text tt [list $nfet]} e]
set ::env(PDK_ROOT) $keep
check nokit_library_error {$rc == 1 && [string match "*nokit*sky130.lib.spice: cannot read*" $e]} "rc $rc: $e"
