source [file join [file dirname [file normalize [info script]]] .. .. benches link.tcl]

proc usage {} {
    link::fail "usage: tclsh study/logic/oneshot.tcl ?-out folder? ?-cycles n? ?-ioff amperes?"
}

set root $link::root
set here [file join $root study logic]
set options [dict create -out [file join $root build logic] -cycles 60 -ioff 30e-6]
if {[llength $argv] % 2} {
    usage
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        usage
    }
    dict set options $name $value
}
set folder [file normalize [dict get $options -out]]
set cycles [dict get $options -cycles]
set ioff [dict get $options -ioff]
if {![string is integer -strict $cycles] || $cycles < 12} {
    link::fail "-cycles must be a whole number of at least 12, got $cycles"
}
if {![string is double -strict $ioff] || $ioff <= 0} {
    link::fail "-ioff must be a current above 0 A, got $ioff"
}
if {![info exists ::env(PDK_ROOT)] || ![file readable [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]} {
    link::fail "PDK_ROOT does not hold sky130A/libs.tech/combined/sky130.lib.spice"
}
file mkdir $folder
cd $folder

# logic library, rebuilt when a source is newer
set sources [list [file join $here rectifier_logic.v] [file join $root rtl adiode_logic.v] [file join $root rtl fall_delay.v]]
set library [file join $folder rectifier_logic.so]
set stale [expr {![file exists $library]}]
foreach source $sources {
    if {!$stale && [file mtime $source] > [file mtime $library]} {
        set stale 1
    }
}
if {$stale} {
    file delete -force $library [file join $folder rectifier_logic_obj_dir]
    set log [file join $folder build.log]
    # ngspice finds vlnggen on its script path; the arguments after it go to Verilator
    if {[catch {exec ngspice -- vlnggen --timing {*}$sources < /dev/null >& $log}] || ![file exists $library]} {
        link::fail "the Verilator build of the logic failed; see $log"
    }
}

# kit header and ngspice settings of the run folder
set handle [open [file join $folder header.spice] w]
puts $handle "* tt\n.lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt\n.option seed=1\n.temp 27"
close $handle
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $handle
set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
set ::env(SIGNOFF_NETLIST) [file join $here rectifier_logic.spice]
set ::env(SIGNOFF_DIR) $folder

# stored state of the extracted block at tt, 3.0 V and 500 ohm, used as a near-steady start
set rl 500
set state [link::oppoint benches/oppoint.csv tt 3.0 $rl]
set c2 [link::c2_pf [link::input_cap]]
lassign [link::restored $state] primary cards

set period [expr {1.0 / $link::fs}]
set probes {v(vdc) v(vac1) v(vac2) v(xdut.gn1) v(xdut.gn2) v(xdut.out1) v(xdut.out2)
    v(xdut.s_block1_v) v(xdut.s_block2_v) v(xdut.s_hold1_v) v(xdut.s_hold2_v)
    v(xdut.s_on_sample1_v) v(xdut.s_on_sample2_v)}
set first [expr {$cycles - 9}]
set figures {}
foreach {case oneshot} {without 0 with 1} {
    set extra [join [list $cards \
        ".param oneshot=$oneshot ioff=$ioff" \
        ".save [join $probes]" \
        ".tran 50p [expr {$cycles * $period}] 0 $link::maxstep"] \n]
    set deck [link::deck $primary $rl $c2 $extra]
    if {![regsub {(?n)^(xdut vac1 vac2 vdc vctl 0) rectifier$} $deck {\1 rectifier_logic} deck]} {
        link::fail "the link deck no longer places the block as xdut"
    }
    set start [clock milliseconds]
    link::ngspice $case $deck
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set output [link::python [file join $here pulses.py] [file join $folder $case.raw] --first $first --last $cycles]
    puts "$case (S_block [expr {$oneshot ? "on" : "removed"}], ioff [format %g $ioff] A, [format %.0f $seconds] s)"
    puts $output
    regexp {(?m)^pulses_max = (\S+)$} $output -> count
    lappend figures "pulses_max_$case = $count"
}
puts [join $figures \n]
