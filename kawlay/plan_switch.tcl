namespace eval kawlay::plan {
    # where the diffusion widens from a dummy's w/2 to the switch's w, past the
    # dummy gate by the 0.075 um of poly.4 and a margin
    variable jog 80
    # tap ring strips from the diffusion, 0.235 um from the gate poly contacts (licon.9)
    variable ring_gap 1000
}

# One row, dummy | switch | dummy, diffusion from y = 0. The dummies' diffusion
# is w/2 high and the switch's w, so the row steps up at a jog in each shared
# region. The contact there sits beyond the jog and covers the whole switch.
# The proc hides Tcl's switch command from the namespace, which must call ::switch.
proc kawlay::plan::switch {params} {
    variable contact
    variable contact_gate
    variable diff_contact
    variable endcap
    variable strip
    variable jog
    variable ring_gap
    variable tap_offset
    variable tap_width
    variable well_margin

    set kind [expr {[string match nfet* [dict get $params device]] ? "mvn" : "mvp"}]
    set w [expr {round([dict get $params w] * 1000)}]
    set half [expr {$w / 2}]
    set l [expr {round([dict get $params l] * 1000)}]

    # gate edges and contact columns along x
    set edge [expr {$diff_contact + $contact + $contact_gate}]
    set shared [expr {$jog + $diff_contact + $contact + $contact_gate}]
    set dummy_a $edge
    set gate [expr {$dummy_a + $l + $shared}]
    set dummy_b [expr {$gate + $l + $shared}]
    set length [expr {$dummy_b + $l + $edge}]
    set jog_a [expr {$dummy_a + $l + $jog}]
    set jog_b [expr {$dummy_b - $jog}]
    set columns [list \
            [list a [expr {$diff_contact + $contact / 2}] $half] \
            [list a [expr {$gate - $contact_gate - $contact / 2}] $w] \
            [list b [expr {$gate + $l + $contact_gate + $contact / 2}] $w] \
            [list b [expr {$length - $diff_contact - $contact / 2}] $half]]

    set shapes {}
    lappend shapes [list ${kind}diff 0 0 $jog_a $half]
    lappend shapes [list ${kind}diff $jog_a 0 $jog_b $w]
    lappend shapes [list ${kind}diff $jog_b 0 $length $half]

    # switch gate contacted above the row
    lappend shapes [list poly $gate -$endcap [expr {$gate + $l}] [expr {$w + 470}]]
    lappend shapes [list polycont [expr {$gate + 80}] [expr {$w + 250}] [expr {$gate + $l - 80}] [expr {$w + 420}]]
    lappend shapes [list locali $gate [expr {$w + 250}] [expr {$gate + $l}] [expr {$w + 420}]]
    lappend shapes [list viali [expr {$gate + 80}] [expr {$w + 250}] [expr {$gate + $l - 80}] [expr {$w + 420}]]
    set ph [list metal1 $gate [expr {$w + 220}] [expr {$gate + $l}] [expr {$w + 450}]]
    lappend shapes $ph

    # dummy gates contacted below the row, joined by one metal1 bar
    foreach x [list $dummy_a $dummy_b] {
        lappend shapes [list poly $x -470 [expr {$x + $l}] [expr {$half + $endcap}]]
        lappend shapes [list polycont [expr {$x + 80}] -420 [expr {$x + $l - 80}] -250]
        lappend shapes [list locali $x -420 [expr {$x + $l}] -250]
        lappend shapes [list viali [expr {$x + 80}] -420 [expr {$x + $l - 80}] -250]
    }
    set phb [list metal1 $dummy_a -450 [expr {$dummy_b + $l}] -220]
    lappend shapes $phb

    # source and drain columns, each pair joined on metal2 over its dummy
    set rails {}
    foreach column $columns {
        lassign $column net x top
        set x0 [expr {$x - $contact / 2}]
        set x1 [expr {$x + $contact / 2}]
        set m0 [expr {$x - $strip / 2}]
        set m1 [expr {$x + $strip / 2}]
        lappend shapes [list ${kind}dc $x0 $diff_contact $x1 [expr {$top - $diff_contact}]]
        lappend shapes [list locali $x0 -20 $x1 [expr {$top + 20}]]
        lappend shapes [list viali $x0 $diff_contact $x1 [expr {$top - $diff_contact}]]
        lappend shapes [list metal1 $m0 0 $m1 $top]
        lappend shapes [list via1 $m0 $diff_contact $m1 [expr {$top - $diff_contact}]]
        dict lappend rails $net [list metal2 $m0 0 $m1 $top]
    }
    set pins {}
    foreach net {a b} {
        lassign [dict get $rails $net] first second
        set bar [list metal2 [expr {min([lindex $first 1], [lindex $second 1])}] 0 \
                [expr {max([lindex $first 3], [lindex $second 3])}] $half]
        set inner [expr {[lindex $first 4] == $w ? $first : $second}]
        lappend shapes $bar $inner
        dict set pins $net [list $bar $inner]
    }
    dict set pins ph [list $ph]
    dict set pins phb [list $phb]

    # Body tap ring: the ends as kawlay::mos draws them, joined by tap strips
    # under and over the gate contacts. The strips carry li only, so the gate
    # bars can leave on metal1, and they keep every diffusion of a long row
    # within the 15 um latch-up reach.
    set tap_kind [expr {$kind eq "mvn" ? "mvpsd" : "mvnsd"}]
    set cut_kind [expr {$kind eq "mvn" ? "mvpsc" : "mvnsc"}]
    set low -$ring_gap
    set high [expr {$w + $ring_gap}]
    set left -$tap_offset
    set right [expr {$length + $tap_offset}]
    set bodies {}
    foreach centre [list $left $right] {
        set c0 [expr {$centre - $contact / 2}]
        set c1 [expr {$centre + $contact / 2}]
        lappend shapes [list $tap_kind [expr {$centre - $tap_width / 2}] $low [expr {$centre + $tap_width / 2}] $high]
        lappend shapes [list $cut_kind $c0 [expr {$low + 120}] $c1 [expr {$high - 120}]]
        lappend shapes [list locali $c0 [expr {$low - 20}] $c1 [expr {$high + 20}]]
        lappend shapes [list viali $c0 [expr {$low + 120}] $c1 [expr {$high - 120}]]
        set body [list metal1 [expr {$centre - $strip / 2}] [expr {$low + 60}] [expr {$centre + $strip / 2}] [expr {$high - 60}]]
        lappend shapes $body
        lappend bodies $body
    }
    foreach y0 [list $low [expr {$high - $tap_width}]] {
        set y1 [expr {$y0 + $tap_width}]
        lappend shapes [list $tap_kind [expr {$left - $tap_width / 2}] $y0 [expr {$right + $tap_width / 2}] $y1]
        lappend shapes [list $cut_kind [expr {$left + $contact / 2 + 200}] [expr {$y0 + 60}] \
                [expr {$right - $contact / 2 - 200}] [expr {$y1 - 60}]]
        lappend shapes [list locali [expr {$left - $contact / 2}] [expr {$y0 + 60}] \
                [expr {$right + $contact / 2}] [expr {$y1 - 60}]]
    }
    dict set pins body $bodies

    if {$kind eq "mvp"} {
        set reach [expr {$tap_offset + $tap_width / 2 + $well_margin}]
        lappend shapes [list nwell -$reach [expr {$low - $well_margin}] \
                [expr {$length + $reach}] [expr {$high + $well_margin}]]
    }

    set gates [list $dummy_a $gate $dummy_b]
    return [dict create shapes $shapes pins $pins length $length gates $gates]
}
