# PLACEMENT PATTERNS
# Plain Tcl, no Magic. A pattern is a list of rows, bottom row first, each a
# list of unit symbols: A, B, or D for a dummy inside the array.

# Common-centroid pair arrangement
proc glacialtick::pair_pattern {units rows} {
    if {![string is integer -strict $units] || $units < 1} {
        error "pair: units per device must be a positive integer, got '$units'"
    }
    if {![string is integer -strict $rows] || $rows < 1} {
        error "pair: rows must be a positive integer, got '$rows'"
    }
    switch -- $rows {
        1 {
            if {$units % 2} {
                error "pair: $units units per device in one row have no exact common centroid, use an even count"
            }
            return [list [abba_sequence [expr {2 * $units}]]]
        }
        2 {
            if {$units % 2} {
                error "pair: $units units per device in two rows leave an odd count per device in each row, which has no exact common centroid"
            }
            set bottom [abba_sequence $units]
            return [list $bottom [swap_devices $bottom]]
        }
        3 {
            if {$units != 4} {
                error "pair: three rows are built only as a 3 by 3 grid of 4 units per device with a centre dummy, got $units units"
            }
            return {{A B A} {B D B} {A B A}}
        }
        default {
            error "pair: $rows rows are not supported, use 1, 2, or 3 for the 3 by 3 grid"
        }
    }
}

# First count symbols of ABBAABBA...
proc glacialtick::abba_sequence {count} {
    set sequence {}
    for {set index 0} {$index < $count} {incr index} {
        lappend sequence [lindex {A B B A} [expr {$index % 4}]]
    }
    return $sequence
}

proc glacialtick::swap_devices {row} {
    return [string map {A B B A} $row]
}

# Interdigitated mirror row, I for input units and O for output units. A row
# that reads the same both ways puts each device's centroid at the centre,
# which needs at most one of m and n odd. With both odd the centre holds an
# I O pair, the nearest symmetric row, and exact is 0.
proc glacialtick::mirror_pattern {m n} {
    foreach {name value} [list m $m n $n] {
        if {![string is integer -strict $value] || $value < 1} {
            error "mirror: $name must be a positive integer, got '$value'"
        }
    }
    set half_input [expr {$m / 2}]
    set half_output [expr {$n / 2}]
    set half [expr {$half_input + $half_output}]
    set left {}
    for {set slot 0} {$slot < $half} {incr slot} {
        set before [expr {$slot * $half_input / $half}]
        set after [expr {($slot + 1) * $half_input / $half}]
        lappend left [expr {$after > $before ? "I" : "O"}]
    }
    set exact 1
    switch -- [expr {$m % 2}][expr {$n % 2}] {
        00 {set centre {}}
        10 {set centre I}
        01 {set centre O}
        11 {
            set centre {I O}
            set exact 0
        }
    }
    return [dict create row [concat $left $centre [lreverse $left]] exact $exact]
}

# Centroid of one symbol, in slot units
proc glacialtick::pattern_centroid {pattern symbol} {
    set count 0
    set sum_x 0
    set sum_y 0
    set y 0
    foreach row $pattern {
        set x 0
        foreach unit $row {
            if {$unit eq $symbol} {
                incr count
                incr sum_x $x
                incr sum_y $y
            }
            incr x
        }
        incr y
    }
    if {$count == 0} {
        error "pattern has no unit '$symbol'"
    }
    return [list [expr {double($sum_x) / $count}] [expr {double($sum_y) / $count}]]
}

# DIFFUSION ISLANDS
# An island is a dict of gates (gate nets, left to right) and nodes (diffusion
# nets, one more than gates). terminals maps each unit symbol to its gate and
# drain nets, and every unit has its source on S. Shared style puts a whole row
# on one island and needs every change of device to fall on the source.
# Separate style gives each unit its own island, source on the left. Dummy
# islands with every terminal on the bulk net close each row at both ends.

proc glacialtick::row_islands {row style terminals} {
    set dummy [dict create gates B nodes {B B}]
    foreach unit $row {
        if {$unit ne "D" && ![dict exists $terminals $unit]} {
            error "row '$row' holds a unit '$unit' with no terminals"
        }
    }
    set islands [list $dummy]
    switch -- $style {
        separate {
            foreach unit $row {
                if {$unit eq "D"} {
                    lappend islands $dummy
                } else {
                    lappend islands [dict create gates [dict get $terminals $unit gate] \
                        nodes [list S [dict get $terminals $unit drain]]]
                }
            }
        }
        shared {
            if {"D" in $row} {
                error "a row with a centre dummy cannot share diffusion, use style separate"
            }
            set previous [lindex $row 0]
            set nodes [list [dict get $terminals $previous drain]]
            set gates {}
            foreach unit $row {
                set node [lindex $nodes end]
                if {$unit ne $previous && $node ne "S"} {
                    error "row '$row' changes device on a drain and cannot share diffusion, use style separate"
                }
                lappend gates [dict get $terminals $unit gate]
                if {$node eq "S"} {
                    lappend nodes [dict get $terminals $unit drain]
                } else {
                    lappend nodes S
                }
                set previous $unit
            }
            lappend islands [dict create gates $gates nodes $nodes]
        }
        default {
            error "style must be shared or separate, got '$style'"
        }
    }
    lappend islands $dummy
    return $islands
}

# BINARY CAPACITOR ARRAY
# Active grid of odd rows and columns inside the dummy ring. Bit 0 takes the
# centre, every other group takes point-symmetric pairs of positions, so each
# group's centroid is the centre. Pairs go out from the centre, each to the
# group with the largest share still to place, which interleaves the groups.
proc glacialtick::cap_grid {bits base} {
    foreach {name value minimum} [list bits $bits 1 base $base 0] {
        if {![string is integer -strict $value] || $value < $minimum} {
            error "caparray: $name must be an integer of $minimum or more, got '$value'"
        }
    }
    set count [expr {$base + (1 << $bits) - 1}]
    for {set rows 1} {$rows * $rows <= $count} {incr rows 2} {
        foreach columns [list $rows [expr {$rows + 2}]] {
            if {$rows * $columns == $count} {
                return [list $rows $columns]
            }
        }
    }
    set nearest {}
    for {set rows 1} {[llength $nearest] < 3 && $rows < 99} {incr rows 2} {
        foreach columns [list $rows [expr {$rows + 2}]] {
            set other [expr {$rows * $columns - (1 << $bits) + 1}]
            if {$other >= 0 && abs($other - $base) <= 40} {
                lappend nearest $other
            }
        }
    }
    error "caparray: $count units fill no odd grid of equal or two more columns, try a base of [join [lsort -integer -unique $nearest] {, }]"
}

proc glacialtick::cap_pattern {bits base} {
    lassign [cap_grid $bits $base] rows columns
    set centre_row [expr {$rows / 2}]
    set centre_column [expr {$columns / 2}]
    set grid [lrepeat $rows [lrepeat $columns {}]]
    lset grid $centre_row $centre_column 0

    # Point-symmetric pairs, nearest the centre first
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set dy [expr {$row - $centre_row}]
            set dx [expr {$column - $centre_column}]
            if {$dy > 0 || ($dy == 0 && $dx > 0)} {
                lappend pairs [list [expr {$dx * $dx + $dy * $dy}] [expr {atan2($dy, $dx)}] $row $column]
            }
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -integer -index 0 $pairs]

    set wanted [dict create]
    for {set bit 1} {$bit < $bits} {incr bit} {
        dict set wanted $bit [expr {1 << ($bit - 1)}]
    }
    if {$base} {
        dict set wanted base [expr {$base / 2}]
    }
    set left $wanted
    foreach pair $pairs {
        lassign $pair distance angle row column
        set best ""
        set best_share -1.0
        dict for {group total} $wanted {
            set share [expr {double([dict get $left $group]) / $total}]
            if {$share > $best_share} {
                set best $group
                set best_share $share
            }
        }
        dict incr left $best -1
        lset grid $row $column $best
        lset grid [expr {2 * $centre_row - $row}] [expr {2 * $centre_column - $column}] $best
    }
    return $grid
}
