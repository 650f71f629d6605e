# MATCHED ROWS AND GROUPS
# k devices of one unit, each unit its own island with the source on the
# left, so that every unit of a cell has one orientation. Device i drains on
# Di, and its gate and source are on the numbered nets that gates and sources
# give it, G1 and S1 unless they say otherwise.

# Gate or source numbers, one a device, that use every number from 1 up
proc glacialtick::net_numbers {what key numbers count} {
    if {$numbers eq ""} {
        return [lrepeat $count 1]
    }
    if {![string is list $numbers] || [llength $numbers] != $count} {
        error "$what: $key must list one number for each of the $count devices, got '$numbers'"
    }
    foreach number $numbers {
        if {![regexp {^[1-9][0-9]*$} $number]} {
            error "$what: $key holds '$number', not a positive whole number"
        }
    }
    set used [lsort -integer -unique $numbers]
    if {[lindex $used end] != [llength $used]} {
        error "$what: $key uses [join $used {, }], which leaves a number out below [lindex $used end]"
    }
    return $numbers
}

proc glacialtick::matched_parameters {what parameters allowed required} {
    set parameters [dict merge {type nfet_01v8 ring_width 0.5 gates {} sources {}} $parameters]
    check_keys $what $parameters $allowed $required
    dict set parameters style separate
    dict set parameters what $what
    return $parameters
}

# Terminals of each device and the cell's ports
proc glacialtick::matched_terminals {what parameters count} {
    set gates [net_numbers $what gates [dict get $parameters gates] $count]
    set sources [net_numbers $what sources [dict get $parameters sources] $count]
    set terminals [dict create]
    set drains {}
    for {set device 1} {$device <= $count} {incr device} {
        dict set terminals $device [dict create drain D$device \
            gate G[lindex $gates $device-1] source S[lindex $sources $device-1]]
        lappend drains D$device
    }
    set ports [concat $drains \
        [lmap number [lsort -integer -unique $gates] {string cat G $number}] \
        [lmap number [lsort -integer -unique $sources] {string cat S $number}] B]
    return [list $terminals $ports]
}

# ROW
proc glacialtick::row_layout {parameters} {
    set parameters [matched_parameters row $parameters {type w l units gates sources ring_width} {w l units}]
    set pattern [row_pattern [dict get $parameters units]]
    lassign [matched_terminals row $parameters [llength [dict get $parameters units]]] terminals ports
    return [array_layout $parameters $pattern $terminals $ports]
}

proc glacialtick::row {name parameters directory} {
    set layout [row_layout $parameters]
    write_primitive $name $layout $directory
    return $layout
}

# GROUP
proc glacialtick::group_layout {parameters} {
    set parameters [matched_parameters group $parameters \
        {type w l units rows beside gates sources ring_width} {w l units rows}]
    if {![dict exists $parameters beside]} {
        dict set parameters beside {}
    }
    set pattern [group_pattern [dict get $parameters units] [dict get $parameters rows] [dict get $parameters beside]]
    set count [expr {[llength [dict get $parameters units]] + [llength [dict get $parameters beside]]}]
    lassign [matched_terminals group $parameters $count] terminals ports
    return [array_layout $parameters $pattern $terminals $ports]
}

proc glacialtick::group {name parameters directory} {
    set layout [group_layout $parameters]
    write_primitive $name $layout $directory
    return $layout
}
