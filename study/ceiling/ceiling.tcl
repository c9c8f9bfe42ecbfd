# Ceiling study of one point (study/ceiling/README.md): the extracted variant
# rectifier_ea with each side's V_ea forced by bench sources, run by
#   signoff sim study/ceiling/ceiling.toml ceiling --corner C --at vdd=V --at rl=R
# (study/ceiling/run.py runs every point). It writes ceiling.csv in its run
# folder, one row for the loops' settling point and one for each V_ea tried.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches link.tcl]

set corner [link::setting CORNER]
set vdd [link::setting VDD]
set rl [link::setting RL]
set folder [link::setting DIR]
set period [expr {1.0 / $link::fs}]
set root $link::root

# the settling run: amplitude and loops regulated until the freeze, then fixed
set loop_cycles 220
set loop_freeze 190
# each run at a fixed V_ea: amplitude regulated until its freeze, then fixed
set fixed_cycles 60
set fixed_freeze 40
# the start-up gain of benches/oppoint.tcl; twice that gain let VDC undershoot
# from 2.06 V to 1.5 V at tt and 1.8 V, where the block stopped switching
set amp_gain 5e4
# loop gains in 1/s: the held error in volts, clipped to 0.1 V, times the gain
# is the rate of the source-gate voltage of the offset devices, so that one
# cycle moves it by 37 mV (off) or 22 mV (on) at most; the clip keeps the
# first cycles after the restore, whose held error is of the order of a volt,
# from throwing the loops far past their settling point. Each integrator stops
# at 0 V and at vdc, the ends of the range of its offset devices' V_ea, so that
# it does not wind up past them
set gain_off 5e6
set gain_on 3e6
set vsg_start 1.1
# steps of the search around the settling point, in volts of source-gate voltage; the
# first, 0 V, reruns the settling point itself from its stored state with the amplitude
# regulated again, so that its figures stand on a settled VDC. The off voltages are not
# stepped: the off loop's own settling point is the turn-off at zero current
set steps_on {0.0 0.03 -0.03}
set steps_off {}
# the on loop's sample ends this long after the gate rises (the logic's lag)
set lag 0.2n

# the stored states to start from; CEILING_STATES may name a copy of the table
# while make oppoint renews it
set states [expr {[info exists ::env(CEILING_STATES)] ? $::env(CEILING_STATES) : "benches/oppoint.csv"}]
set state [link::oppoint $states $corner $vdd $rl]
set c2 [link::c2_pf [link::input_cap]]
set cin [link::input_cap]

# the primary, regulated toward vdd until the freeze; the other cards of the stored state
proc primary {state freeze} {
    global amp_gain vdd
    return [link::regulated $vdd $amp_gain $freeze [dict get $state phase_deg]]
}

# the logic of both sides, from the schematic of cells/rectifier.spice on its
# own supply, so that its current is not in iq; each gets a copy of its gate,
# which loads the gate with nothing. Its bias line is held the stored state's
# bias voltage under its supply: with a bias cell of its own, the operating
# point of a restored state at tt and 3.0 V did not converge
proc logic {state} {
    global root vdd
    set drop [expr {$vdd - [dict get $state vbp_v]}]
    set lines [list ".include \"[file join $root cells rectifier.spice]\"" \
        ".include \"[file join $root study ceiling on_window.spice]\"" \
        "vlg vdc vlog 0" \
        "blbp lbp 0 v = v(vlog) - $drop"]
    foreach side {1 2} {
        lappend lines "bg$side g$side 0 v = v(xdut.gn$side)" \
            "xlg$side g$side lout$side lbp vlog 0 s_block$side s_hold$side sos$side s_off$side s_plain$side logic" \
            "xwin$side sos$side vac$side s_on$side vlog 0 on_window"
    }
    return [join $lines \n]
}

# ideal sampled loops: vac held at the gate's fall (off) and 0.2 ns after its
# rise (on), each copied onto a second hold node while the first tracks, as
# C1 and C2 do, and integrated from there into the source-gate voltage of its
# offset devices
proc loops {freeze} {
    global gain_off gain_on vsg_start lag
    set lines [list ".model swm sw vt=0 vh=0.001 ron=10 roff=1e12"]
    set ics {}
    foreach side {1 2} {
        lappend lines [string map [list @S@ $side @KOFF@ $gain_off @KON@ $gain_on @TF@ $freeze @LAG@ $lag] \
{bco@S@ co@S@ 0 v = v(xdut.gn@S@) - v(vdc) / 2
sho@S@ ho@S@ vac@S@ co@S@ 0 swm
cho@S@ ho@S@ 0 0.1p
bcob@S@ cob@S@ 0 v = -v(co@S@)
shob@S@ hob@S@ ho@S@ cob@S@ 0 swm
chob@S@ hob@S@ 0 0.1p
bgd@S@ gdi@S@ 0 v = v(xdut.gn@S@)
tgd@S@ gdi@S@ 0 gd@S@ 0 z0=100 td=@LAG@
rgd@S@ gd@S@ 0 100
bcn@S@ cn@S@ 0 v = v(vdc) / 2 - v(gd@S@)
shn@S@ hn@S@ vac@S@ cn@S@ 0 swm
chn@S@ hn@S@ 0 0.1p
bcnb@S@ cnb@S@ 0 v = -v(cn@S@)
shnb@S@ hnb@S@ hn@S@ cnb@S@ 0 swm
chnb@S@ hnb@S@ 0 0.1p
bko@S@ 0 ko@S@ i = time < @TF@ && (v(ko@S@) < v(vdc) || v(hob@S@) < 0) && (v(ko@S@) > 0 || v(hob@S@) > 0) ? @KOFF@ * max(-0.1, min(0.1, v(hob@S@))) : 0
cko@S@ ko@S@ 0 1
bkn@S@ 0 kn@S@ i = time < @TF@ && (v(kn@S@) < v(vdc) || v(hnb@S@) > 0) && (v(kn@S@) > 0 || v(hnb@S@) < 0) ? -@KON@ * max(-0.1, min(0.1, v(hnb@S@))) : 0
ckn@S@ kn@S@ 0 1
beaoff@S@ eaoff@S@ 0 v = @CLAMP(v(vdc) - v(ko@S@))@
roff@S@ eaoff@S@ ea_off@S@ 1k
beaon@S@ eaon@S@ 0 v = @CLAMP(v(vdc) - v(kn@S@))@
ron@S@ eaon@S@ ea_on@S@ 1k}]
        lappend ics "v(ko$side)=$vsg_start" "v(kn$side)=$vsg_start"
    }
    lappend lines ".ic [join $ics]"
    set text [join $lines \n]
    while {[regexp {@CLAMP\(([^@]*)\)@} $text -> inner]} {
        set text [string map [list "@CLAMP($inner)@" [clamp $inner]] $text]
    }
    return $text
}

# fixed V_ea: vsg is {off1 on1 off2 on2}, each below vdc
proc fixed {vsg} {
    lassign $vsg off1 on1 off2 on2
    set lines {}
    foreach {name side value} [list off 1 $off1 on 1 $on1 off 2 $off2 on 2 $on2] {
        lappend lines "bea$name$side ea$name$side 0 v = [clamp "v(vdc) - $value"]" "r$name$side ea$name$side ea_$name$side 1k"
    }
    return [join $lines \n]
}

# V_ea held at 0 V or above by a smooth clamp, (x + sqrt(x^2 + 1e-4)) / 2, which is within
# 2.5 mV of max(x, 0) beyond 50 mV: a min and max stopped ngspice on a too-small time step once
# V_ea_on reached 0 V. Each V_ea reaches its pin through 1 kohm, as through an amplifier's
# output, because a bench source straight on the gates stopped ngspice on a too-small step at
# ff_cold and 3.0 V with V_ea fixed
proc clamp {x} {
    return "(($x) + sqrt(($x) * ($x) + 1e-4)) / 2"
}

proc run {name state freeze cycles sources {controls logic}} {
    global period rl c2
    lassign [link::restored $state] - cards
    set probes {v(vdc) v(vac1) v(vac2) i(vs1) i(vs2) i(vq) v(xdut.gn1) v(xdut.gn2) v(amp)
        v(s1) v(s2) v(p1) v(p2) i(vsl1) i(vsl2) v(xdut.vbp)
        v(ea_off1) v(ea_on1) v(ea_off2) v(ea_on2) v(s_on1) v(s_on2)}
    # the bias's inner nets, which post/oppoint.py stores with the state the later runs restart from
    foreach {column node} [link::bias_nodes] {
        lappend probes v($node)
    }
    if {[string match *ho1* $sources]} {
        lappend probes v(hob1) v(hnb1) v(hob2) v(hnb2)
    }
    if {$controls eq "logic"} {
        set controls [logic $state]
    }
    set extra [join [list $cards ".ic v(amp)=[dict get $state amp_v]" $controls $sources \
        ".save [join $probes]" \
        ".tran 50p [expr {$cycles * $period}] 0 $link::maxstep"] \n]
    set deck [link::deck [primary $state [expr {$freeze * $period}]] $rl $c2 $extra]
    set dut "xdut vac1 vac2 vdc vctl 0 ea_off1 ea_on1 s_off1 s_on1 s_block1 ea_off2 ea_on2 s_off2 s_on2 s_block2 rectifier_ea"
    set count [regsub {\nxdut vac1 vac2 vdc vctl 0 rectifier\n} $deck "\n$dut\n" deck]
    if {$count != 1} {
        link::fail "the link deck has no block line to replace"
    }
    # the link's decks skip the operating point's first direct iteration, which found another
    # solution from a state of the block alone (one of the bias resistor's joint, see link.tcl); from the restored states of this deck, with
    # the logic in it, gmin and source stepping then failed at tt, where the direct iteration finds it.
    # At ff_cold, 1.8 V and 3.0 V the direct iteration failed in turn, so a run whose operating point
    # fell back to a transient one is made once more with the link's option kept
    set direct $deck
    if {[regsub {\n\.option noopiter\n} $direct "\n" direct] != 1} {
        link::fail "the link deck has no noopiter option to drop"
    }
    set log [link::ngspice $name $direct]
    if {[string match "*Transient op started*" $log]} {
        set log [link::ngspice $name $deck]
    }
    # a run whose operating point fell back to a transient one has lost the restored state
    if {[string match "*Transient op started*" $log]} {
        link::fail "the operating point of $name did not converge either way, so the stored state was not restored"
    }
}

# figures of one run, as a dict; the row of ceiling.csv
proc figures {name kind cycles} {
    global folder rl vdd root
    set output [link::python [file join $root study ceiling post.py] [file join $folder $name.raw] \
        --rl $rl --vdd $vdd --first [expr {$cycles - 9}] --last $cycles]
    set found [link::measures $output {pce_pct vcr off_delay_signed_ns on_delay_signed_ns i_reverse_ma iq_ua
        vsg_off1 vsg_on1 vsg_off2 vsg_on2 vdc_error_mv vdc_drift_mv pulses_max settled}]
    dict set found run $name
    dict set found kind $kind
    return $found
}

# CEILING_MODE=intrinsic makes one run instead, with the offsets held off as the block holds
# them (V_ea at vdc, both switch phases at vdc, S_block at 0 V) and no logic: the intrinsic
# delays of the reworked active diode at the row's VDC
if {[info exists ::env(CEILING_MODE)] && $::env(CEILING_MODE) eq "intrinsic"} {
    set held "vsoff1 s_off1 vdc 0\nvsoff2 s_off2 vdc 0\nvson1 s_on1 vdc 0\nvson2 s_on2 vdc 0\nvsblk1 s_block1 0 0\nvsblk2 s_block2 0 0"
    run intrinsic $state $loop_freeze $loop_cycles [fixed {0 0 0 0}] $held
    set found [figures intrinsic intrinsic $loop_cycles]
    foreach key {pce_pct vcr off_delay_signed_ns on_delay_signed_ns i_reverse_ma iq_ua vdc_error_mv vdc_drift_mv settled} {
        puts "$key = [dict get $found $key]"
    }
    exit 0
}

set rows {}
run loops $state $loop_freeze $loop_cycles [loops [expr {$loop_freeze * $period}]]
set null [figures loops settling $loop_cycles]
lappend rows $null
set output [link::python [file join $root post oppoint.py] [file join $folder loops.raw] \
    --corner $corner --vdd $vdd --rl $rl --c2 $c2 --cin $cin --after [expr {$loop_cycles - 20}] \
    --netlist [link::netlist_kind] {*}[link::bias_args] --phase [dict get $state phase_deg] \
    --out [file join $folder loops_state.csv]]
set start [lindex [link::read_table [file join $folder loops_state.csv]] 0]
foreach key {corner vdd rl} {
    dict set start $key [dict get $state $key]
}

# coordinate search from the settling point: the on voltages first, then the off
set vsg [lmap key {vsg_off1 vsg_on1 vsg_off2 vsg_on2} {dict get $null $key}]
set best $null
set number 0
foreach {which steps} [list on $steps_on off $steps_off] {
    set base [lmap key {vsg_off1 vsg_on1 vsg_off2 vsg_on2} {dict get $best $key}]
    foreach step $steps {
        lassign $base off1 on1 off2 on2
        if {$which eq "on"} {
            set trial [list $off1 [expr {$on1 + $step}] $off2 [expr {$on2 + $step}]]
        } else {
            set trial [list [expr {$off1 + $step}] $on1 [expr {$off2 + $step}] $on2]
        }
        set name fixed[incr number]
        run $name $start $fixed_freeze $fixed_cycles [fixed $trial]
        set row [figures $name "$which [format %+.3f $step]" $fixed_cycles]
        lappend rows $row
    }
    set table [file join $folder ceiling_rows.csv]
    set handle [open $table w]
    set columns {run kind vsg_off1 vsg_on1 vsg_off2 vsg_on2 pce_pct vcr off_delay_signed_ns on_delay_signed_ns
        i_reverse_ma iq_ua vdc_error_mv vdc_drift_mv pulses_max settled}
    puts $handle [join $columns ,]
    foreach row $rows {
        puts $handle [join [lmap column $columns {dict get $row $column}] ,]
    }
    close $handle
    set pick [link::python [file join $root study ceiling post.py] --best $table]
    if {![regexp -line {^best = (\S+)$} $pick -> chosen]} {
        link::fail "the post step gave no best run: $pick"
    }
    set best [lindex $rows [lsearch -exact [lmap row $rows {dict get $row run}] $chosen]]
}

file copy -force [file join $folder ceiling_rows.csv] [file join $folder ceiling.csv]
foreach {label row} [list settle $null best $best] {
    foreach key {pce_pct vcr off_delay_signed_ns on_delay_signed_ns i_reverse_ma iq_ua
            vsg_off1 vsg_on1 vsg_off2 vsg_on2 settled} {
        puts "${label}_$key = [dict get $row $key]"
    }
}
