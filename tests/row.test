package require tcltest
namespace import tcltest::*
package require glacialtick

set copies {type pfet_01v8_lvt w 20 l 16 units {2 2 2 2 2 2 2 2 2} gates {1 1 2 1 1 1 1 1 1}}
set converters {type nfet_01v8 w 0.5 l 4 units {4 4 4 4} rows 2 beside {4 16} gates {1 2 3 1 4 1} sources {1 1 1 1 2 1}}

# Centroid of every device in slot units, dummies left out
proc centroids {pattern count} {
    set result {}
    for {set device 1} {$device <= $count} {incr device} {
        lappend result [glacialtick::pattern_centroid $pattern $device]
    }
    return $result
}

# ROW PATTERNS
foreach {name units expected} {
    nine {2 2 2 2 2 2 2 2 2} {{1 2 3 4 5 6 7 8 9 9 8 7 6 5 4 3 2 1}}
    clamp {1 4} {{2 2 1 2 2}}
    odd-middle {2 3 4} {{3 1 2 3 2 3 2 1 3}}
    one {2} {{1 1}}
} {
    test row-pattern-$name "row of units $units" -body {
        glacialtick::row_pattern $units
    } -result $expected

    test row-centroid-$name "every device of units $units sits at the row's centre" -body {
        set pattern [glacialtick::row_pattern $units]
        set centre [expr {([llength [lindex $pattern 0]] - 1) / 2.0}]
        lsort -unique [lmap centroid [centroids $pattern [llength $units]] {lindex $centroid 0}]
    } -result [expr {([tcl::mathop::+ {*}$units] - 1) / 2.0}]
}

# Spreading gives the larger device the ends in either order
test row-pattern-larger-first "a device of four beside one of two" -body {
    glacialtick::row_pattern {4 2}
} -result {{1 2 1 1 2 1}}

test row-pattern-larger-second "a device of two beside one of four" -body {
    glacialtick::row_pattern {2 4}
} -result {{2 1 2 2 1 2}}

# GROUP PATTERNS
test group-pattern-converters "four devices of four units on two rows, two beside" -body {
    glacialtick::group_pattern {4 4 4 4} 2 {4 16}
} -result {{1 2 3 4 1 2 3 4 D 5 5 6 6 6 6 6 6 6 6} {4 3 2 1 4 3 2 1 D 5 5 6 6 6 6 6 6 6 6}}

test group-pattern-centre "one unit at the centre of a 3 by 3 grid" -body {
    glacialtick::group_pattern {1 4 4} 3
} -result {{2 3 2} {3 1 3} {2 3 2}}

foreach {name units rows} {
    converters {4 4 4 4} 2
    centre {1 4 4} 3
    three-columns {2 2 2} 2
    four-rows {4 4} 4
} {
    test group-centroid-$name "units $units on $rows rows share one centroid" -body {
        set pattern [glacialtick::group_pattern $units $rows]
        llength [lsort -unique [centroids $pattern [llength $units]]]
    } -result 1
}

# The least filled row takes each beside unit, in either order of counts
test group-beside-small-first "beside counts 1 and 3" -body {
    glacialtick::group_pattern {2 2} 2 {1 3}
} -result {{1 2 D 3 4} {2 1 D 4 4}}

test group-beside-large-first "beside counts 3 and 1" -body {
    glacialtick::group_pattern {2 2} 2 {3 1}
} -result {{1 2 D 3 3} {2 1 D 3 4}}

test group-beside-padded "a beside count that does not divide the rows ends a row in a dummy" -body {
    glacialtick::group_pattern {2 2 2 2} 2 {1}
} -result {{1 2 3 4 D 5} {4 3 2 1 D D}}

# REFUSED PATTERNS
foreach {name units message} {
    two-odd {1 3} {row: devices 1 and 2 have odd unit counts, and only one can take the centre}
    zero {2 0} {row: device 2 has '0' units, not a positive whole number}
    negative {2 -2} {row: device 2 has '-2' units, not a positive whole number}
    fraction {2 1.5} {row: device 2 has '1.5' units, not a positive whole number}
    octal {2 08} {row: device 2 has '08' units, not a positive whole number}
    empty {} {row: units must be a list of unit counts, one a device, got ''}
    garbled "2 \{" "row: units must be a list of unit counts, one a device, got '2 \{'"
} {
    test row-refuse-$name "row units '$units' are refused" -body {
        glacialtick::row_pattern $units
    } -returnCodes error -result $message
}

foreach {name units rows beside message} {
    one-row {2 2} 1 {} {group: rows must be a whole number of 2 or more, got '1', and one row is a row}
    rows-word {2 2} two {} {group: rows must be a whole number of 2 or more, got 'two', and one row is a row}
    uneven {2 2 2} 4 {} {group: 6 units do not fill 4 rows of equal length}
    odd-even-grid {1 2 2 2 2 2} 3 {} {group: 11 units do not fill 3 rows of equal length}
    beside-zero {2 2} 2 {0} {group: beside device 3 has '0' units, not a positive whole number}
    beside-garbled {2 2} 2 "1 \{" "group: beside must be a list of unit counts, got '1 \{'"
} {
    test group-refuse-$name "group of $units on $rows rows beside '$beside' is refused" -body {
        glacialtick::group_pattern $units $rows $beside
    } -returnCodes error -result $message
}

# LAYOUTS
test row-ports "the copies row has a drain a device, two gates, one source and the substrate tie" -body {
    dict get [glacialtick::row_layout $copies] ports
} -result {D1 D2 D3 D4 D5 D6 D7 D8 D9 G1 G2 S1 B VSS}

test row-instances "units are numbered by device and dummies sit on the bulk" -body {
    lmap instance [lrange [dict get [glacialtick::row_layout $copies] instances] 0 3] {
        list [lindex $instance 0] [lindex $instance 1] [lindex $instance 3]
    }
} -result {{XD1 {B B B B} {w 20 l 16}} {XM1_1 {D1 G1 S1 B} {w 20 l 16}} {XM2_1 {D2 G1 S1 B} {w 20 l 16}} {XM3_1 {D3 G2 S1 B} {w 20 l 16}}}

test row-sources "the cascode row gives each device its own source" -body {
    set layout [glacialtick::row_layout {type pfet_01v8_lvt w 20 l 16 units {2 2 2 2} sources {1 2 3 4}}]
    list [dict get $layout ports] [lsort -unique [lmap instance [dict get $layout instances] {
        lassign [lindex $instance 1] drain gate source
        expr {$drain eq "B" ? [continue] : "$drain$source"}
    }]]
} -result {{D1 D2 D3 D4 G1 S1 S2 S3 S4 B VSS} {D1S1 D2S2 D3S3 D4S4}}

test group-ports "the converter group lists the beside devices' nets too" -body {
    dict get [glacialtick::group_layout $converters] ports
} -result {D1 D2 D3 D4 D5 D6 G1 G2 G3 G4 S1 S2 B}

test group-unit-counts "the converter group draws 4 units of each matched device, 4 of the follower and 16 of the sense" -body {
    set counts [dict create]
    foreach instance [dict get [glacialtick::group_layout $converters] instances] {
        dict incr counts [lindex $instance 1 0]
    }
    lsort -stride 2 [dict get $counts]
} -result {B 6 D1 4 D2 4 D3 4 D4 4 D5 4 D6 16}

# Hand calculation: the clamp row's five units and two dummies stand on one
# pitch, so the clamp's gate is the fourth of seven and the latch input's
# four gates at slots 2, 3, 5 and 6 average 4 too
test row-gate-centroids "the clamp and its latch input share a centroid in the drawn gates" -body {
    set layout [glacialtick::row_layout {type nfet_01v8 w 0.42 l 4 units {1 4}}]
    set sums [dict create G1 {}]
    set gates [dict get $layout gates]
    set drains [concat B [lindex [dict get $layout pattern] 0] B]
    set centres [dict create]
    foreach gate $gates device $drains {
        lassign $gate net x1 y1 x2 y2
        if {$device ne "B"} {
            dict lappend centres $device [expr {($x1 + $x2) / 2.0}]
        }
    }
    set clamp [dict get $centres 1]
    set input [expr {[tcl::mathop::+ {*}[dict get $centres 2]] / 4.0}]
    set pitch [expr {[lindex [dict get $centres 2] 2] - [lindex [dict get $centres 1] 0]}]
    list [expr {$clamp == $input}] [expr {$clamp - [lindex [dict get $centres 2] 0] == 2 * $pitch}]
} -result {1 1}

# Hand calculation: a 0.5/4 unit's island is 4,570 nm wide (two ends of
# 285 nm and the gate) on a pitch of 4,840 nm with the 270 nm spacing. The
# matched units fill slots 1 to 8 after the end dummy, so their centre lies
# 4.5 pitches plus 2,285 nm from the row's left, at 24,065 nm, and half way
# between the two rows in y.
test group-gate-centroids "every matched device of the converter group has its gates' centroid at the centre" -body {
    set layout [glacialtick::group_layout $converters]
    set by_row [dict create]
    foreach gate [dict get $layout gates] {
        lassign $gate net x1 y1 x2 y2
        dict lappend by_row $y1 [expr {($x1 + $x2) / 2.0}]
    }
    set rows [lsort -integer [dict keys $by_row]]
    set points [dict create]
    foreach y $rows row [dict get $layout pattern] {
        foreach x [dict get $by_row $y] device [concat D $row D] {
            if {$device in {1 2 3 4}} {
                dict lappend points $device [list $x $y]
            }
        }
    }
    set centroids [lsort -unique [lmap device {1 2 3 4} {
        set sum_x 0.0
        set sum_y 0.0
        foreach point [dict get $points $device] {
            set sum_x [expr {$sum_x + [lindex $point 0]}]
            set sum_y [expr {$sum_y + [lindex $point 1]}]
        }
        list [expr {$sum_x / 4}] [expr {$sum_y / 4}]
    }]]
    list $centroids [expr {[lindex $rows 1] / 2.0}]
} -result {{{24065.0 3660.0}} 3660.0}

# REFUSED PARAMETERS
foreach {name parameters message} {
    missing-units {type nfet_01v8 w 1 l 1} {row: parameter 'units' is missing}
    unknown {type nfet_01v8 w 1 l 1 units {2 2} rows 2} {row: unknown parameter 'rows'}
    gates-short {type nfet_01v8 w 1 l 1 units {2 2 2} gates {1 2}} {row: gates must list one number for each of the 3 devices, got '1 2'}
    gates-gap {type nfet_01v8 w 1 l 1 units {2 2 2} gates {1 3 1}} {row: gates uses 1, 3, which leaves a number out below 3}
    gates-zero {type nfet_01v8 w 1 l 1 units {2 2} gates {0 1}} {row: gates holds '0', not a positive whole number}
    sources-word {type nfet_01v8 w 1 l 1 units {2 2} sources {1 two}} {row: sources holds 'two', not a positive whole number}
    narrow {type nfet_01v8 w 0.4 l 1 units {2 2}} {row: w of 0.4 um is below the 0.42 um minimum}
} {
    test row-refuse-parameters-$name "a row with $name is refused" -body {
        glacialtick::row_layout $parameters
    } -returnCodes error -result $message
}

foreach {name parameters message} {
    missing-rows {type nfet_01v8 w 1 l 1 units {2 2}} {group: parameter 'rows' is missing}
    beside-gates {type nfet_01v8 w 1 l 1 units {2 2} rows 2 beside {2} gates {1 1}} {group: gates must list one number for each of the 3 devices, got '1 1'}
    unknown {type nfet_01v8 w 1 l 1 units {2 2} rows 2 style shared} {group: unknown parameter 'style'}
} {
    test group-refuse-parameters-$name "a group with $name is refused" -body {
        glacialtick::group_layout $parameters
    } -returnCodes error -result $message
}

cleanupTests
