proc kawlay::mim {params} {
    kawlay::draw::require kawlay::mim
    set params [kawlay::params::mim $params]
    set plan [kawlay::plan::mim $params]
    set ports {top bottom}
    if {[dict get $params dummy]} {
        lappend ports [dict get $params dnet]
    }
    set result [kawlay::draw::cell kawlay::mim $params $plan $ports]
    dict set result pitch [lmap value [dict get $plan pitch] {kawlay::params::um $value}]
    dict set result dummies [dict get $plan dummies]
    return $result
}
