source [file join [file dirname [info script]] link.tcl]

set corner [link::setting CORNER]
set vdd [link::setting VDD]
set rl [link::setting RL]
set folder [link::setting DIR]
set period [expr {1.0 / $link::fs}]
set table [file join $link::root benches oppoint.csv]

# the start-up regulates the amplitude until the freeze, then settles at a fixed amplitude
set startup_cycles 220
set freeze 160
set gain 5e4

# each trim pass runs from the last state at a corrected amplitude; post/oppoint.py judges
# whether a state is settled. A restart rings: at tt, 3.0 V and 500 ohm, at a fixed amplitude
# within 0.1 mV of its value, VDC swung by about 2 mV with a period of about 80 cycles and its
# ten-cycle means came within 0.5 mV of each other only after about 200 cycles, so six passes of
# 80 cycles did not settle that key on the block with offset devices; a pass runs 240 cycles
set trim_cycles 240
set trim_passes 6

# a state whose mean VDC misses by more than regulate_beyond, or whose ten-cycle means drift by more
# than regulate_drift, is brought near with the amplitude regulated, because a secant on the mean of a
# ringing pass overshoots and a new amplitude excites the block's envelope mode again. A regulated pass
# runs from the last state with an integrator of regulate_gain and a damping term of regulate_damping
# (link::regulated) until regulate_freeze and a fixed amplitude after it. The gain and damping were
# chosen from regulated passes of 300 cycles from unsettled states (benches/README.md): at ss_hot,
# 3.0 V and 500 ohm, 2e4 and 1e-7 s took VDC from a swing of 0.1 V to within 0.3 mV of the row's VDC
# with 0.01 mV of drift while the term was on, where the start-up's integrator alone drove the mode
# up to 1.4 V of swing
set regulate_beyond 0.02
set regulate_drift 0.002
set regulate_cycles 360
set regulate_freeze 280
set regulate_gain 2e4
set regulate_damping 1e-7

# a first pass has no measured input capacitance yet
if {[file exists [file join $link::root benches input_cap.csv]]} {
    set cin [link::input_cap]
} else {
    set cin 0
}
set c2 [link::c2_pf $cin]

# a stored state of this key, when there is one, replaces the start-up from rest
set stored {}
if {[file exists $table]} {
    foreach row [link::read_table $table] {
        if {[dict get $row corner] eq $corner && [dict get $row vdd] == $vdd && [dict get $row rl] == $rl} {
            set stored $row
        }
    }
}

# the bias line sits about 1.36 V under vctl (the schematic's bias at tt, 1.8 V and 3.3 V)
proc bias_guess {} {
    global vdd
    return [format %.3f [expr {$vdd - 1.36}]]
}

proc record {name cycles args} {
    global folder corner vdd rl c2 cin
    set output [link::python [file join $link::root post oppoint.py] [file join $folder $name.raw] \
        --corner $corner --vdd $vdd --rl $rl --c2 $c2 --cin $cin --after [expr {$cycles - 20}] \
        --netlist [link::netlist_kind] {*}[link::bias_args] --out [file join $folder $name.csv] {*}$args]
    return [link::measures $output {amp_v vdc_mean_v drift_mv settled}]
}

# guess is given only for a row of the table, which may predate the stored bias line
proc trim {name state amp {guess {}}} {
    global folder trim_cycles period rl c2
    dict set state amp_v $amp
    lassign [link::restored $state $guess] primary cards
    set control [string map [list @CARDS@ $cards @SAVE@ [link::save_card] @STOP@ [expr {$trim_cycles * $period}] \
            @MAX@ $link::maxstep] {@CARDS@
@SAVE@
.tran 50p @STOP@ 0 @MAX@}]
    link::ngspice $name [link::deck $primary $rl $c2 $control]
    return [record $name $trim_cycles --amp $amp --phase [dict get $state phase_deg]]
}

# a pass from a state with the amplitude regulated toward target until the freeze; its state reads
# the amplitude from the integrator
proc regulate {name state target} {
    global folder regulate_cycles regulate_freeze period rl c2 regulate_gain regulate_damping
    lassign [link::restored $state] - cards
    set primary [link::regulated $target $regulate_gain [expr {$regulate_freeze * $period}] [dict get $state phase_deg] \
            $regulate_damping]
    set control [string map [list @CARDS@ $cards @AMP@ [dict get $state amp_v] @STOP@ [expr {$regulate_cycles * $period}] \
        @MAX@ $link::maxstep @SAVE@ [link::save_card v(amp)]] {@CARDS@
.ic v(amp)=@AMP@
@SAVE@
.tran 50p @STOP@ 0 @MAX@}]
    link::ngspice $name [link::deck $primary $rl $c2 $control]
    return [record $name $regulate_cycles --phase [dict get $state phase_deg]]
}

if {$stored ne {}} {
    set name restart
    set result [trim $name $stored [dict get $stored amp_v] [bias_guess]]
} else {
    # start-up from rest with the output precharged
    set start [expr {$vdd / (6.0 + 2.0 * ($rl >= 2000))}]
    set tfreeze [expr {$freeze * $period}]
    set primary [link::regulated $vdd $gain $tfreeze]
    set control [string map [list @BIAS@ [bias_guess] @VDD@ $vdd @START@ $start @STOP@ [expr {$startup_cycles * $period}] \
            @MAX@ $link::maxstep @SAVE@ [link::save_card v(amp)]] {.ic v(vdc)=@VDD@ v(amp)=@START@
.nodeset v(xdut.vbp)=@BIAS@
@SAVE@
.tran 50p @STOP@ 0 @MAX@}]
    link::ngspice startup [link::deck $primary $rl $c2 $control]
    set result [record startup $startup_cycles]
    set name startup
}
set history [list [list [dict get $result amp_v] [dict get $result vdc_mean_v]]]
set regulated 0

# trim the amplitude until the settled mean VDC is on target
set pass 0
while {![dict get $result settled]} {
    incr pass
    if {$pass > $trim_passes} {
        link::fail "mean VDC is [dict get $result vdc_mean_v] V, drift [dict get $result drift_mv] mV after $trim_passes trim passes"
    }
    set state [lindex [link::read_table [file join $folder $name.csv]] 0]
    # a key that has once needed a regulated pass rings at a fixed amplitude, so its later passes are
    # regulated too: at ss_hot and 3.0 V, secant trims after a regulated pass that ended 1.3 mV and
    # 1.9 mV off drifted by 0.7 mV to 4.6 mV on both loads
    if {$regulated || abs([dict get $result vdc_mean_v] - $vdd) > $regulate_beyond || abs([dict get $result drift_mv]) > 1e3 * $regulate_drift} {
        # after the freeze VDC moves on by a few mV that the integrator does not see, about the same
        # from pass to pass: at ss_hot, 3.3 V and 2 kohm on the netlist with resistance on the inner
        # nets, five passes toward 3.3 V ended 1.9 mV to 2.9 mV high. A regulated pass after a
        # regulated pass aims that far the other way, at most regulate_beyond
        if {$regulated} {
            set target [link::next_target $target [dict get $result vdc_mean_v] $vdd $regulate_beyond]
        } else {
            set target $vdd
        }
        set regulated 1
        set name regulate$pass
        set result [regulate $name $state $target]
        set history [list [list [dict get $result amp_v] [dict get $result vdc_mean_v]]]
        continue
    }
    lassign [lindex $history end] amp mean
    if {[llength $history] > 1} {
        lassign [lindex $history end-1] amp_before mean_before
    }
    if {[llength $history] > 1 && abs($mean - $mean_before) > 1e-4} {
        set next [expr {$amp + ($vdd - $mean) * ($amp - $amp_before) / ($mean - $mean_before)}]
    } else {
        set next [expr {$amp * $vdd / $mean}]
    }
    # at 1.8 V and 2 kohm a restart can fall back to passive rectification, where VDC hardly
    # follows the amplitude, so one pass may move the amplitude by 25 % at most
    set amp [expr {min(max($next, 0.75 * $amp), 1.25 * $amp)}]
    set name trim$pass
    set result [trim $name $state $amp]
    lappend history [list $amp [dict get $result vdc_mean_v]]
}

file copy -force [file join $folder $name.csv] [file join $folder state.csv]
foreach figure {vdc_mean_v drift_mv amp_v phase_deg cin_pf iq_ua} {
    puts "$figure = [dict get $result $figure]"
}
puts "trim_passes = $pass"
