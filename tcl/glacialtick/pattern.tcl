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
# drain nets, and to a source net where it is not S. Shared style puts a whole row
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
                    set terminal [dict get $terminals $unit]
                    lappend islands [dict create gates [dict get $terminal gate] \
                        nodes [list [unit_terminal $terminal source] [dict get $terminal drain]]]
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
# Active grid of odd rows and columns inside the dummy ring, five rows where
# the count allows. Units are numbered along a serpentine that runs up even
# columns and down odd ones, which maps index i to N - 1 - i under point
# reflection. Bit 0 takes the centre index, and every other group takes the
# two runs just outside the groups below it, so each group's centroid is the
# centre and each half is a chain of neighbouring units.
# Ten bits and a base of 1024 bound an array at 2,047 units, which the router
# draws in under a minute
proc glacialtick::cap_grid {bits base} {
    foreach {name value minimum maximum} [list bits $bits 1 10 base $base 0 1024] {
        if {![string is integer -strict $value] || $value < $minimum || $value > $maximum} {
            error "caparray: $name must be an integer from $minimum to $maximum, got '$value'"
        }
    }
    set count [expr {$base + (1 << $bits) - 1}]
    set grid [cap_grid_of $count]
    if {$grid ne ""} {
        return $grid
    }
    # An odd multiple of three from nine up fills three rows, so one lies near
    set nearest {}
    foreach step {-1 1} {
        for {set other [expr {$base + $step}]} {$other >= 0 && abs($other - $base) <= 40} {incr other $step} {
            if {[cap_grid_of [expr {$other + (1 << $bits) - 1}]] ne ""} {
                lappend nearest $other
                break
            }
        }
    }
    error "caparray: $count units fill no grid of odd rows and columns, try a base of [join [lsort -integer $nearest] { or }]"
}

# Rows and columns for a count, empty when none fits. Five rows where they
# fit, since every unit is then within two rows of the edge and its group's
# wiring stays short, else the fewest odd rows of three or more, and one row
# for a count of three or less.
proc glacialtick::cap_grid_of {count} {
    if {$count % 2 == 0} {
        return {}
    }
    if {$count <= 3} {
        return [list 1 $count]
    }
    if {$count % 5 == 0 && $count >= 25} {
        return [list 5 [expr {$count / 5}]]
    }
    for {set rows 3} {$rows * $rows <= $count} {incr rows 2} {
        if {$count % $rows == 0} {
            return [list $rows [expr {$count / $rows}]]
        }
    }
    return {}
}

# Row and column of serpentine index i
proc glacialtick::cap_position {index rows} {
    set column [expr {$index / $rows}]
    set step [expr {$index % $rows}]
    set row [expr {$column % 2 ? $rows - 1 - $step : $step}]
    return [list $row $column]
}

proc glacialtick::cap_pattern {bits base} {
    lassign [cap_grid $bits $base] rows columns
    set centre [expr {($rows * $columns - 1) / 2}]
    set grid [lrepeat $rows [lrepeat $columns {}]]
    lset grid {*}[cap_position $centre $rows] 0

    # Runs out from the centre, half of each group on either side
    set halves {}
    for {set bit 1} {$bit < $bits} {incr bit} {
        lappend halves $bit [expr {1 << ($bit - 1)}]
    }
    if {$base} {
        lappend halves base [expr {$base / 2}]
    }
    set low $centre
    set high $centre
    foreach {group half} $halves {
        for {set step 1} {$step <= $half} {incr step} {
            lset grid {*}[cap_position [expr {$low - $step}] $rows] $group
            lset grid {*}[cap_position [expr {$high + $step}] $rows] $group
        }
        set low [expr {$low - $half}]
        set high [expr {$high + $half}]
    }
    return $grid
}

# MATCHED ROWS AND GROUPS
# Devices are numbered from 1. Grid slot i, counted by rows from the bottom
# left, pairs with slot N - 1 - i under point reflection about the grid's
# centre, so a device whose units come in such pairs has its centroid there
# in x and in y. One device of an odd count takes the centre slot.

# Checked unit counts of the matched devices
proc glacialtick::matched_counts {what units} {
    if {![string is list $units] || [llength $units] == 0} {
        error "$what: units must be a list of unit counts, one a device, got '$units'"
    }
    set odd {}
    set index 0
    foreach count $units {
        incr index
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "$what: device $index has '$count' units, not a positive whole number"
        }
        if {$count % 2} {
            lappend odd $index
        }
    }
    if {[llength $odd] > 1} {
        error "$what: devices [join $odd { and }] have odd unit counts, and only one can take the centre"
    }
    return $odd
}

# Devices along one half, each spread evenly over it
proc glacialtick::spread {halves} {
    set keyed {}
    foreach half $halves device [lsearch -all $halves *] {
        for {set unit 0} {$unit < $half} {incr unit} {
            lappend keyed [list [expr {($unit + 0.5) / $half}] [expr {$device + 1}]]
        }
    }
    return [lmap entry [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {lindex $entry 1}]
}

# Matched units on a grid of rows, bottom row first
proc glacialtick::matched_grid {what units rows} {
    set odd [matched_counts $what $units]
    set total [tcl::mathop::+ {*}$units]
    if {$total % $rows} {
        error "$what: $total units do not fill $rows rows of equal length"
    }
    set columns [expr {$total / $rows}]
    set half [spread [lmap count $units {expr {$count / 2}}]]
    set slots [lrepeat $total {}]
    foreach device $half index [lsearch -all $half *] {
        lset slots $index $device
        lset slots [expr {$total - 1 - $index}] $device
    }
    if {[llength $odd]} {
        lset slots [expr {($total - 1) / 2}] $odd
    }
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $slots [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $grid
}

proc glacialtick::row_pattern {units} {
    return [matched_grid row $units 1]
}

# Beside devices follow a dummy at the right of every row, each unit on the
# row that holds the fewest so far, and short rows end in dummies
proc glacialtick::group_pattern {units rows {beside {}}} {
    if {![regexp {^[1-9][0-9]*$} $rows] || $rows < 2} {
        error "group: rows must be a whole number of 2 or more, got '$rows', and one row is a row"
    }
    set grid [matched_grid group $units $rows]
    if {![string is list $beside]} {
        error "group: beside must be a list of unit counts, got '$beside'"
    }
    if {![llength $beside]} {
        return $grid
    }
    set extra [lrepeat $rows {}]
    set device [llength $units]
    foreach count $beside {
        incr device
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "group: beside device $device has '$count' units, not a positive whole number"
        }
        for {set unit 0} {$unit < $count} {incr unit} {
            set lengths [lmap row $extra {llength $row}]
            set row [lsearch $lengths [tcl::mathfunc::min {*}$lengths]]
            lset extra $row [concat [lindex $extra $row] $device]
        }
    }
    set longest [tcl::mathfunc::max {*}[lmap row $extra {llength $row}]]
    set result {}
    foreach row $grid more $extra {
        lappend result [concat $row D $more [lrepeat [expr {$longest - [llength $more]}] D]]
    }
    return $result
}
