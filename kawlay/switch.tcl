# kawlay::switch hides Tcl's switch command from code in the kawlay namespace, which must call ::switch
proc kawlay::switch {params} {
    kawlay::draw::require kawlay::switch
    set params [kawlay::params::switch $params]
    set plan [kawlay::plan::switch $params]
    set result [kawlay::draw::cell kawlay::switch $params $plan {a b ph phb body}]
    dict set result length [kawlay::params::um [dict get $plan length]]
    return $result
}
