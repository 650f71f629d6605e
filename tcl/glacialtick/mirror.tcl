# INTERDIGITATED MIRROR
# m input units, diode-connected, and n output units on one gate line IN,
# sharing the source S, in one row of separate units

namespace eval glacialtick {
    variable mirror_terminals {I {gate IN drain IN} O {gate IN drain OUT}}
}

proc glacialtick::mirror_parameters {parameters} {
    set parameters [dict merge {type nfet_01v8 ring_width 0.5} $parameters]
    foreach key {w l m n} {
        if {![dict exists $parameters $key]} {
            error "mirror: parameter '$key' is missing"
        }
    }
    foreach key [dict keys $parameters] {
        if {$key ni {type w l m n ring_width}} {
            error "mirror: unknown parameter '$key'"
        }
    }
    dict set parameters style separate
    dict set parameters what mirror
    return $parameters
}

proc glacialtick::mirror_layout {parameters} {
    variable mirror_terminals
    set parameters [mirror_parameters $parameters]
    set pattern [mirror_pattern [dict get $parameters m] [dict get $parameters n]]
    set layout [array_layout $parameters [list [dict get $pattern row]] $mirror_terminals {IN OUT S B}]
    set note ""
    if {![dict get $pattern exact]} {
        set note "mirror: [dict get $parameters m]:[dict get $parameters n] has no row with both centroids at the centre, using [join [dict get $pattern row] {}]"
    }
    return [dict merge $layout [dict create note $note]]
}

proc glacialtick::mirror {name parameters directory} {
    set layout [mirror_layout $parameters]
    if {[dict get $layout note] ne ""} {
        puts "$name: [dict get $layout note]"
    }
    write_primitive $name $layout $directory
    return $layout
}
