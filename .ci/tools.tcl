# tools.tcl: every tool and library the CI run calls is there, and each one's version is printed.
#   tclsh .ci/tools.tcl      (run by .ci/run before the tests)
# A missing one that Debian packages is installed with apt-get (after one apt-get update); whatever
# is still missing then ends the check with one line naming it, and exit 1.
# DULAB_NO_INSTALL=1: say what would be installed and install nothing (to test the missing path).
set root [file normalize [file join [file dirname [info script]] ..]]
set t0 [clock milliseconds]
set work [file join $root build ci-tools]
file mkdir $work
# Version commands run with a HOME of their own: xschem writes ~/.xschem, and CI's HOME may be
# empty, unset or read-only.
set home [file join $work home]
file mkdir $home

# name, command looked up on PATH, version command, line pattern of its version, Debian package
# (Debian 13; empty: none that gives the command), what to do without one.
set tools {
    magic    magic    {magic --version}    {^[0-9]}  {}       "install Magic 8.3 with Tcl on PATH, Debian 13 has no package"
    netgen   netgen   {netgen -batch quit} {^Netgen} {}       "install Netgen 1.5, the LVS tool, on PATH as netgen; Debian's netgen is another program"
    xschem   xschem   {xschem --version}   {XSCHEM}  xschem   ""
    ngspice  ngspice  {ngspice -v}         {ngspice-} ngspice ""
    klayout  klayout  {klayout -v}         {KLayout} klayout  ""
    openroad openroad {openroad -version}  {\S}      {}       "install OpenROAD on PATH, Debian has no package"
    sta      sta      {sta -version}       {\S}      opensta  ""
    yosys    yosys    {yosys -V}           {Yosys}   yosys    ""
    iverilog iverilog {iverilog -V}        {Icarus}  iverilog ""
    vvp      vvp      {vvp -V}             {Icarus}  iverilog ""
    make     make     {make --version}     {Make}    make     ""
}

# {ok version-or-why}
proc version {cmd pattern} {
    set exe [auto_execok [lindex $cmd 0]]
    if {$exe eq ""} { return {0 "not on PATH"} }
    set rc [catch {exec env HOME=$::home {*}$exe {*}[lrange $cmd 1 end] </dev/null 2>@1} out]
    foreach line [split $out \n] {
        set line [string trim [string trim $line "* "]]
        if {[regexp -- $pattern $line]} { return [list 1 "$line ([lindex $exe 0])"] }
    }
    list 0 "`$cmd` printed no version[expr {$rc ? " and failed" : ""}]: [string range [string map {\n { | }} $out] 0 160]"
}
proc tcllib {} {
    # A fresh tclsh: this one's package index was read before any install.
    set script {puts "Tcl [info patchlevel], tcllib [package require tcllib] (json [package require json], csv [package require csv])"}
    if {[catch {exec [info nameofexecutable] << $script 2>@1} out]} { return [list 0 "tcllib: [lindex [split $out \n] 0]"] }
    list 1 $out
}
proc pymod {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} { return {0 "PYTHON_EXE is not set"} }
    set py $::env(PYTHON_EXE)
    if {[catch {exec env HOME=$::home $py -c "import klayout.db as db; print(db.__version__)" </dev/null 2>@1} out]} {
        return [list 0 "$py cannot import klayout: [lindex [split $out \n] end]"]
    }
    list 1 "klayout.db $out ($py)"
}
proc kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { return {0 "PDK_ROOT is not set"} }
    set k [file join $::env(PDK_ROOT) sky130A]
    foreach need {libs.tech/combined/sky130.lib.spice libs.tech/magic/sky130A.magicrc libs.tech/netgen/sky130A_setup.tcl
                  libs.tech/xschem/xschemrc libs.tech/klayout/drc/sky130A_mr.drc libs.ref/sky130_fd_sc_hd} {
        if {![file exists [file join $k $need]]} { return [list 0 "$k has no $need"] }
    }
    set v "version not recorded"
    set f [file join $k .config nodeinfo.json]
    if {[file readable $f]} {
        set h [open $f]; set t [read $h]; close $h
        if {[regexp {"open_pdks":\s*"([0-9][^"]*)"} $t - n]} { set v "open_pdks $n" }
    }
    list 1 "sky130A $v ($k)"
}
proc flow {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} { return {0 "FLOW_HOME is not set"} }
    set h $::env(FLOW_HOME)
    # The platform the block is made on.
    set plat sky130hd
    set cf [file join $::root block config.mk]
    if {[file readable $cf]} { set c [open $cf]; regexp -line {PLATFORM\s*=\s*(\S+)} [read $c] - plat; close $c }
    foreach need [list Makefile platforms/$plat/config.mk] {
        if {![file exists [file join $h $need]]} { return [list 0 "$h has no $need"] }
    }
    list 1 "OpenROAD-flow-scripts, platform $plat, no version recorded ($h)"
}

proc check {name} {
    switch -- $name {
        tclsh   { return [tcllib] }
        klayout_python { return [pymod] }
        kit     { return [kit] }
        flow    { return [flow] }
        default {
            foreach {n cmd vcmd pat pkg hint} $::tools { if {$n eq $name} { return [version $vcmd $pat] } }
        }
    }
}
set names [list]
foreach {n - - - - -} $tools { lappend names $n }
lappend names klayout_python tclsh kit flow
set package [dict create tclsh {tcl tcllib} klayout_python {} kit {} flow {}]
set hint [dict create \
    klayout_python "set PYTHON_EXE to a Python that has the klayout module, e.g. after PYTHON_EXE -m pip install klayout" \
    kit  "set PDK_ROOT to the folder holding the sky130A kit (open_pdks)" \
    flow "set FLOW_HOME to the flow folder of OpenROAD-flow-scripts"]
foreach {n cmd vcmd pat pkg h} $tools { dict set package $n $pkg; dict set hint $n $h }

set missing {}
foreach n $names {
    lassign [check $n] ok v
    puts "tool $n [expr {$ok ? $v : "MISSING: $v"}]"
    if {!$ok} { lappend missing $n $v }
}

# Install what Debian packages, once, then look again.
set pkgs [lsort -unique [concat {*}[lmap {n v} $missing { dict get $package $n }]]]
set noinst [expr {[info exists env(DULAB_NO_INSTALL)] && $env(DULAB_NO_INSTALL) ni {"" 0}}]
set tried ""
if {[llength $pkgs]} {
    if {$noinst} {
        puts "tools: would install Debian's [join $pkgs {, }] (DULAB_NO_INSTALL is set: installing nothing)"
        set tried "not installed, DULAB_NO_INSTALL is set"
    } elseif {[auto_execok apt-get] eq ""} {
        set tried "not installed, no apt-get here"
    } else {
        puts "tools: installing Debian's [join $pkgs {, }] (log in build/ci-tools/apt.log)"
        set log [file join $work apt.log]
        set env(DEBIAN_FRONTEND) noninteractive
        catch {exec apt-get update >>& $log}
        catch {exec apt-get install -y {*}$pkgs >>& $log}
        set tried "installed, still missing"
        set still {}
        foreach {n v} $missing {
            if {[dict get $package $n] eq ""} { lappend still $n $v; continue }
            lassign [check $n] ok v
            puts "tool $n [expr {$ok ? $v : "MISSING after install: $v"}]"
            if {!$ok} { lappend still $n $v }
        }
        set missing $still
    }
}
set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {[llength $missing]} {
    set why [lmap {n v} $missing {
        set p [dict get $package $n]
        format "%s (%s; %s)" $n $v [expr {$p eq "" ? [dict get $hint $n] : "Debian's [join $p { and }] $tried"}]
    }]
    puts "tools: missing [join $why {, }]: the tests cannot run"
    exit 1
}
puts "tools: all [llength $names] present ($secs s)"
