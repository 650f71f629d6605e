# COMMON-CENTROID PAIR
# Units A and B share the source S, each with its own gate and drain

namespace eval glacialtick {
    variable pair_terminals {A {gate GA drain DA} B {gate GB drain DB}}
}

proc glacialtick::pair_parameters {parameters} {
    set defaults {type nfet_01v8 units 2 rows 1 ring_width 0.5}
    set parameters [dict merge $defaults $parameters]
    if {![dict exists $parameters style]} {
        dict set parameters style [expr {[dict get $parameters rows] == 3 ? "separate" : "shared"}]
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "pair: parameter '$key' is missing"
        }
    }
    foreach key [dict keys $parameters] {
        if {$key ni {type w l units rows style ring_width}} {
            error "pair: unknown parameter '$key'"
        }
    }
    return $parameters
}

proc glacialtick::pair_layout {parameters} {
    variable pair_terminals
    set parameters [pair_parameters $parameters]
    dict set parameters what pair
    set pattern [pair_pattern [dict get $parameters units] [dict get $parameters rows]]
    return [array_layout $parameters $pattern $pair_terminals {DA DB GA GB S B}]
}

proc glacialtick::pair {name parameters directory} {
    set layout [pair_layout $parameters]
    write_primitive $name $layout $directory
    return $layout
}
