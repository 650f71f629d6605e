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
# nets, one more than gates). Shared style puts a whole row on one island and
# needs every change of device to fall on the common source. Separate style
# gives each unit its own island, source on the left. Dummy islands with every
# terminal on the bulk net close each row at both ends.

proc glacialtick::row_islands {row style} {
    set gate_net {A GA B GB D B}
    set drain_net {A DA B DB}
    set islands {}
    lappend islands [dict create gates B nodes {B B}]
    switch -- $style {
        separate {
            foreach unit $row {
                if {$unit eq "D"} {
                    lappend islands [dict create gates B nodes {B B}]
                } else {
                    lappend islands [dict create gates [dict get $gate_net $unit] \
                        nodes [list S [dict get $drain_net $unit]]]
                }
            }
        }
        shared {
            if {"D" in $row} {
                error "pair: a row with a centre dummy cannot share diffusion, use style separate"
            }
            set first [lindex $row 0]
            set nodes [list [dict get $drain_net $first]]
            set gates {}
            set previous $first
            foreach unit $row {
                set node [lindex $nodes end]
                if {$unit ne $previous && $node ne "S"} {
                    error "pair: row '$row' changes device on a drain and cannot share diffusion"
                }
                lappend gates [dict get $gate_net $unit]
                if {$node eq "S"} {
                    lappend nodes [dict get $drain_net $unit]
                } else {
                    lappend nodes S
                }
                set previous $unit
            }
            lappend islands [dict create gates $gates nodes $nodes]
        }
        default {
            error "pair: style must be shared or separate, got '$style'"
        }
    }
    lappend islands [dict create gates B nodes {B B}]
    return $islands
}
