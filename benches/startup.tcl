source [file join [file dirname [info script]] link.tcl]

set corner [link::setting CORNER]
set vdd [link::setting VDD]
set rl [link::setting RL]
set folder [link::setting DIR]
set period [expr {1.0 / $link::fs}]
set dropout [expr {[info exists ::env(SIGNOFF_DROPOUT)] ? $::env(SIGNOFF_DROPOUT) : 0}]
if {![string is integer -strict $dropout] || $dropout < 0} {
    link::fail "SIGNOFF_DROPOUT must be a whole number of cycles, got $dropout"
}

set cycles 250
set window 10

# no stored state is restored here, so the step need not be the one the states were made with; at tt,
# 3.0 V and 500 ohm the end VDC read 3.039 V with a 300 ps step and 3.037 V with 100 ps, in 4.3 and
# 6.5 minutes for 300 cycles
set maxstep 300p

# a drop-out starts from the running state: the primary is cut after lead cycles and returns after
# dropout cycles, and the run goes on for cycles more
set lead 10

set state [link::oppoint benches/oppoint.csv $corner $vdd $rl]
set c2 [link::c2_pf [link::input_cap]]
if {abs([dict get $state c2_pf] - $c2) > 0.01} {
    link::fail "the stored state was made with C2 = [dict get $state c2_pf] pF, but input_cap.csv now gives $c2 pF; run make oppoint"
}
if {![dict exists $state netlist] || [dict get $state netlist] ne [link::netlist_kind]} {
    link::fail "the stored state is not of the [link::netlist_kind] netlist, so its amplitude is not this block's; run make oppoint"
}
set amp [dict get $state amp_v]
set target [dict get $state vdc_mean_v]
set save {.save v(vdc) v(vac1) v(vac2) v(xdut.gn1) v(xdut.gn2) v(xdut.vbp) v(xdut.hold) i(vs1) i(vs2) i(vq)}

if {$dropout == 0} {
    # from rest: no initial condition, so every node starts at 0 V with the primary at its zero
    set primary "vp p0 0 sin(0 $amp \{fs\} 0 0 0)"
    set cards {}
    set total $cycles
    set back {}
} else {
    lassign [link::restored $state] - cards
    set phase [dict get $state phase_deg]
    set cut [expr {$lead * $period}]
    set return [expr {($lead + $dropout) * $period}]
    set primary "bp p0 0 v = $amp * sin(2 * pi * fs * time + $phase * pi / 180) * (time < $cut || time >= $return ? 1 : 0)"
    set total [expr {$lead + $dropout + $cycles}]
    set back [list --back [expr {$lead + $dropout + 1}]]
}

set control [string map [list @CARDS@ $cards @SAVE@ $save @STOP@ [expr {$total * $period}] @MAX@ $maxstep] {@CARDS@
@SAVE@
.tran 50p @STOP@ 0 @MAX@}]
link::ngspice startup [link::deck $primary $rl $c2 $control]
puts [link::python [file join $link::root post startup.py] [file join $folder startup.raw] --cycles $total \
        --window $window --target $target {*}$back]
