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
# whether a state is settled
set trim_cycles 80
set trim_passes 6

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
        --netlist [link::netlist_kind] --out [file join $folder $name.csv] {*}$args]
    return [link::measures $output {amp_v vdc_mean_v drift_mv settled}]
}

# guess is given only for a row of the table, which may predate the stored bias line
proc trim {name state amp {guess {}}} {
    global folder trim_cycles period rl c2
    dict set state amp_v $amp
    lassign [link::restored $state $guess] primary cards
    set control [string map [list @CARDS@ $cards @STOP@ [expr {$trim_cycles * $period}] @MAX@ $link::maxstep] {@CARDS@
.save v(vdc) v(s1) v(s2) v(p1) v(p2) i(vsl1) i(vsl2) i(vs1) v(xdut.vbp) i(vq)
.tran 50p @STOP@ 0 @MAX@}]
    link::ngspice $name [link::deck $primary $rl $c2 $control]
    return [record $name $trim_cycles --amp $amp --phase [dict get $state phase_deg]]
}

if {$stored ne {}} {
    set name restart
    set result [trim $name $stored [dict get $stored amp_v] [bias_guess]]
} else {
    # start-up from rest with the output precharged
    set start [expr {$vdd / (6.0 + 2.0 * ($rl >= 2000))}]
    set tfreeze [expr {$freeze * $period}]
    set primary [string map [list @VDD@ $vdd @GAIN@ $gain @TF@ $tfreeze] {bp p0 0 v = max(v(amp), 0) * sin(2 * pi * fs * time)
bint 0 amp i = time < @TF@ ? @GAIN@ * (@VDD@ - v(vdc)) : 0
camp amp 0 1
ramp amp 0 1e12}]
    set control [string map [list @BIAS@ [bias_guess] @VDD@ $vdd @START@ $start @STOP@ [expr {$startup_cycles * $period}] @MAX@ $link::maxstep] {.ic v(vdc)=@VDD@ v(amp)=@START@
.nodeset v(xdut.vbp)=@BIAS@
.save v(vdc) v(s1) v(s2) v(p1) v(p2) v(amp) i(vsl1) i(vsl2) i(vs1) v(xdut.vbp) i(vq)
.tran 50p @STOP@ 0 @MAX@}]
    link::ngspice startup [link::deck $primary $rl $c2 $control]
    set result [record startup $startup_cycles]
    set name startup
}
set history [list [list [dict get $result amp_v] [dict get $result vdc_mean_v]]]

# trim the amplitude until the settled mean VDC is on target
set pass 0
while {![dict get $result settled]} {
    incr pass
    if {$pass > $trim_passes} {
        link::fail "mean VDC is [dict get $result vdc_mean_v] V, drift [dict get $result drift_mv] mV after $trim_passes trim passes"
    }
    set state [lindex [link::read_table [file join $folder $name.csv]] 0]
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
