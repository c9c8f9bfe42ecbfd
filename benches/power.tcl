source [file join [file dirname [info script]] link.tcl]

set table [expr {$argc ? [lindex $argv 0] : "benches/oppoint.csv"}]
set corner [link::setting CORNER]
set vdd [link::setting VDD]
set rl [link::setting RL]

# mismatch samples run at tt, so they start from the typical entry
set state [link::oppoint $table $corner $vdd $rl]

set c2 [link::c2_pf [link::input_cap]]
if {abs([dict get $state c2_pf] - $c2) > 0.01} {
    link::fail "the stored state was made with C2 = [dict get $state c2_pf] pF, but input_cap.csv now gives $c2 pF; run make oppoint"
}

# a state of the schematic does not hold for the extracted block, whose input capacitance differs
set netlist [link::netlist_kind]
if {![dict exists $state netlist] || [dict get $state netlist] ni {schematic extracted}} {
    link::fail "the stored state does not say whether it was made on the schematic or the extracted netlist; run make oppoint"
}
if {[dict get $state netlist] ne $netlist} {
    link::fail "the stored state is of the [dict get $state netlist], but this run simulates the $netlist netlist; run make oppoint"
}

lassign [link::restored $state] primary cards
puts [link::power power $primary $cards $rl $vdd $c2 30 21 30]
