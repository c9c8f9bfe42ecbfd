source [file join [file dirname [info script]] link.tcl]

set vdd [link::setting VDD]
if {![string is double -strict $vdd] || $vdd <= 0} {
    link::fail "SIGNOFF_VDD is $vdd, not a supply voltage"
}

# the gate falls linearly in 1.1 ns, a little slower than the driver's slowest edge in the power runs,
# and crosses vdd/2 where vac crosses 0 V at 10 mV/ns
set fall 1.1
set cycles 8
set period 25.0
set preset 3.0

proc pwl {points} {
    set last -1
    set text {}
    foreach {time value} $points {
        if {$time <= $last} {
            link::fail "pwl times must rise: $time ns follows $last ns"
        }
        set last $time
        append text " [format %.4f $time]n $value"
    }
    return "pwl($text)"
}

# every switch is on and vac is at 0 V in the operating point, so the held nodes start at 0 V in both
# paths without .ic, whose release at t = 0 stopped ngspice on a too-small step
set vac [list 0 0 2 0]
set gate [list 0 $vdd]
set hold [list 0 $vdd 1 $vdd 1.2 0]
set sample [list 0 $vdd 1 $vdd 1.2 0]
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    set start [expr {$preset + $cycle * $period}]
    set edge [expr {$start + 10}]
    lappend vac $start -0.1 [expr {$start + 22}] 0.12 [expr {$start + 24.5}] -0.1
    if {$cycle > 0} {
        lappend gate [expr {$start + 1}] 0 [expr {$start + 2}] $vdd
    }
    lappend gate [expr {$edge - $fall / 2}] $vdd [expr {$edge + $fall / 2}] 0
    lappend hold [expr {$start + 13}] 0 [expr {$start + 13.2}] $vdd [expr {$start + 16.2}] $vdd [expr {$start + 16.4}] 0
    if {$cycle < $cycles - 1} {
        lappend sample [expr {$start + 18}] 0 [expr {$start + 18.2}] $vdd [expr {$start + $period + 1.4}] $vdd [expr {$start + $period + 1.6}] 0
    }
}
set stop [expr {$preset + $cycles * $period}]

set deck [string map [list @HEADER@ [link::setting HEADER] @NETLIST@ [link::setting NETLIST] @VDD@ $vdd \
    @VAC@ [pwl $vac] @GATE@ [pwl $gate] @HOLD@ [pwl $hold] @SAMPLE@ [pwl $sample] @STOP@ ${stop}n] {* sample and hold on a vac ramp
.include "@HEADER@"
.include "@NETLIST@"
.option method=gear

* supply and phases
vvctl vctl 0 @VDD@
vvac vac 0 @VAC@
vgn gn 0 @GATE@
vhold s_hold 0 @HOLD@
von s_on_sample 0 @SAMPLE@

xdut vac 0 vctl gn s_hold s_on_sample off1 off2 off_ref1 off_ref2 on1 on2 on_ref1 on_ref2 sample_hold

.save v(vac) v(gn) v(vctl) v(s_hold) v(s_on_sample) v(off1) v(off2) v(off_ref1) v(off_ref2) v(on1) v(on2) v(on_ref1) v(on_ref2)
.tran 5p @STOP@ 0 5p
.end
}]

link::ngspice sampler $deck
puts [link::python [file join $link::root post sampler.py] [file join [link::setting DIR] sampler.raw] --vdd $vdd]
