package require tcltest
namespace import tcltest::*
package require glacialtick

set root [file dirname [file dirname [file normalize [info script]]]]

# PATTERN
foreach {bits base rows columns} {3 2 3 3  5 4 5 7  7 16 11 13  7 68 5 39} {
    test cap-pattern-$bits-$base "bits $bits and base $base fill a $rows by $columns grid" -body {
        set pattern [glacialtick::cap_pattern $bits $base]
        set counts [dict create]
        foreach row $pattern {
            foreach group $row {
                dict incr counts $group
            }
        }
        set wrong {}
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {[dict get $counts $bit] != (1 << $bit)} {
                lappend wrong $bit
            }
        }
        list [llength $pattern] [llength [lindex $pattern 0]] [dict get $counts base] $wrong
    } -result [list $rows $columns $base {}]

    test cap-pattern-symmetric-$bits-$base "every group of the $bits-bit array is point-symmetric" -body {
        set pattern [glacialtick::cap_pattern $bits $base]
        set rows [llength $pattern]
        set columns [llength [lindex $pattern 0]]
        set broken 0
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {[lindex $pattern $row $column] ne [lindex $pattern [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]} {
                    incr broken
                }
            }
        }
        set broken
    } -result 0

    # Neighbours share a side; bit 0 is one piece and every other group two at most
    test cap-pattern-pieces-$bits-$base "each half of a group of the $bits-bit array is one chain of neighbours" -body {
        set pattern [glacialtick::cap_pattern $bits $base]
        set pieces [dict create]
        set seen [dict create]
        set rows [llength $pattern]
        set columns [llength [lindex $pattern 0]]
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {[dict exists $seen [list $row $column]]} {
                    continue
                }
                set group [lindex $pattern $row $column]
                dict incr pieces $group
                set stack [list [list $row $column]]
                dict set seen [list $row $column] 1
                while {[llength $stack]} {
                    set stack [lassign $stack cell]
                    lassign $cell r c
                    foreach {dr dc} {1 0 -1 0 0 1 0 -1} {
                        set next [list [expr {$r + $dr}] [expr {$c + $dc}]]
                        lassign $next nr nc
                        if {$nr < 0 || $nc < 0 || $nr >= $rows || $nc >= $columns} {
                            continue
                        }
                        if {[lindex $pattern $nr $nc] eq $group && ![dict exists $seen $next]} {
                            dict set seen $next 1
                            lappend stack $next
                        }
                    }
                }
            }
        }
        set wrong {}
        dict for {group count} $pieces {
            if {$count > ($group eq "0" ? 1 : 2)} {
                lappend wrong $group
            }
        }
        set wrong
    } -result {}
}

# Counts in units, each odd
foreach {count grid} {195 {5 39} 143 {11 13} 9 {3 3} 3 {1 3} 1 {1 1} 25 {5 5} 15 {3 5} 131 {} 210 {}} {
    test cap-grid-$count "$count units take the grid '$grid'" -body {
        glacialtick::cap_grid_of $count
    } -result $grid
}

test cap-pattern-no-grid "a count that fills no grid is refused with the nearest bases that do" -body {
    glacialtick::cap_pattern 7 83
} -returnCodes error -result {caparray: 210 units fill no grid of odd rows and columns, try a base of 82 or 86}

# A prime count has no grid of three rows or more
test cap-pattern-prime "a prime count is refused" -body {
    glacialtick::cap_pattern 7 4
} -returnCodes error -result {caparray: 131 units fill no grid of odd rows and columns, try a base of 2 or 6}

# An odd base makes an even count, which no odd grid holds
test cap-pattern-odd-base "an odd base is refused" -body {
    glacialtick::cap_pattern 1 9
} -returnCodes error -result {caparray: 10 units fill no grid of odd rows and columns, try a base of 8 or 14}

test cap-pattern-bits "zero bits are refused" -body {
    glacialtick::cap_pattern 0 8
} -returnCodes error -result {caparray: bits must be an integer from 1 to 10, got '0'}

# Bits of 30 and 70 once ran for minutes or named no base
foreach bits {11 30 70} {
    test cap-pattern-bits-$bits "$bits bits are refused at once" -body {
        glacialtick::cap_pattern $bits 2
    } -returnCodes error -result "caparray: bits must be an integer from 1 to 10, got '$bits'"
}

test cap-pattern-bits-10 "ten bits are drawn" -body {
    llength [glacialtick::cap_pattern 10 2]
} -result 5

test cap-pattern-base-large "a base over 1024 is refused" -body {
    glacialtick::cap_pattern 2 1026
} -returnCodes error -result {caparray: base must be an integer from 0 to 1024, got '1026'}

# ROUTING
# Two runs in gap 3 meet at node 2
test cap-tracks-shared-node "runs that meet at a node take different tracks" -body {
    set routes {a {{v 3 0} {v 3 1}} b {{v 3 2} {v 3 3}}}
    set tracks [glacialtick::cap_tracks $routes v 3]
    list [dict get $tracks {a 3 0 2}] [dict get $tracks {b 3 2 4}]
} -result {0 1}

# The third run overlaps both others
test cap-tracks-full "a run past the gap's tracks is refused" -body {
    set routes {a {{v 3 0} {v 3 1}} b {{v 3 1} {v 3 2}} c {{v 3 0}}}
    glacialtick::cap_tracks $routes v 2
} -returnCodes error -result {caparray: gap 3 needs more than 2 tracks across rows 1 to 3}

test cap-tracks-channel "the channel below the array has its own limit" -body {
    set routes {a {{h 0 -1} {h 1 -1}} b {{h 1 -1}} c {{h 0 -1}}}
    dict values [glacialtick::cap_tracks $routes h 1 3]
} -result {0 1 2}

test cap-route-blocked "a group with no room left stops the generator" -body {
    set neighbours [dict create {0 0} {e1 {0 1}} {0 1} {e1 {0 0}}]
    glacialtick::cap_nearest {{0 0}} [dict create {0 1} pin] $neighbours {e1 1} {e1 1} {e1 10}
} -result {}

foreach {bits base unit} {3 2 4  7 68 3.15} {
    test cap-route-exits-$bits-$base "every group of the $bits-bit array reaches the channel once at least" -body {
        set routes [dict get [glacialtick::caparray_layout [list bits $bits base $base unit $unit]] routes]
        set missing {}
        dict for {group edges} $routes {
            if {![llength [lsearch -all -regexp $edges {^v \d+ -1$}]]} {
                lappend missing $group
            }
        }
        set missing
    } -result {}
}

# A floating group's step error is about the ground coupling of the lower
# groups' wiring less the group's own, beyond one pitch a unit. Eight pitches
# of minimum second metal are about 3 fF, 0.15 LSB of the 22 fF unit.
test cap-route-excess "the 7-bit base 68 array's first-order step error stays within eight pitches" -body {
    set layout [glacialtick::caparray_layout {bits 7 base 68 unit 3.15}]
    set sum 0
    set worst 0
    for {set bit 0} {$bit < 7} {incr bit} {
        set excess [expr {[llength [dict get $layout routes $bit]] - (1 << $bit)}]
        set worst [expr {max($worst, abs($sum - $excess))}]
        incr sum $excess
    }
    expr {$worst <= 8}
} -result 1

# LAYOUT
test cap-ports "ports run top, base, bits, VSS" -body {
    dict get [glacialtick::caparray_layout {bits 3 base 2 unit 4}] ports
} -result {TOP BASE B0 B1 B2 VSS}

test cap-instances "top plate first, dummies shorted to VSS" -body {
    set instances [dict get [glacialtick::caparray_layout {bits 3 base 2 unit 4}] instances]
    list [llength $instances] [lsort -unique [lmap instance $instances {lindex $instance 1 0}]] \
        [llength [lsearch -all -index 1 $instances {VSS VSS}]]
} -result {25 {TOP VSS} 16}

test cap-unit-small "a unit under 2 um is refused" -body {
    glacialtick::caparray_layout {bits 3 base 2 unit 1.995}
} -returnCodes error -match glob -result {caparray: a unit of 1.995 um is under the 2 um*}

test cap-missing "an array without its base is refused" -body {
    glacialtick::caparray_layout {bits 3 unit 4}
} -returnCodes error -result {caparray: parameter 'base' is missing}

# DECK
test bench-caparray-current "the committed array deck is what its generator writes" -setup {
    set output [makeFile {} caparray_generated.sp]
} -body {
    exec tclsh [file join $root benches caparray.tcl] [file join $root cells sweep.tcl] $output
    set channel [open $output]
    set generated [read $channel]
    close $channel
    set channel [open [file join $root benches caparray.sp]]
    set committed [read $channel]
    close $channel
    expr {$generated eq $committed}
} -cleanup {
    removeFile caparray_generated.sp
} -result 1

# Codes 0, 1, 2, 3, 4 and 7 of a 3-bit array, with bit 1 floating at code 1
test bench-caparray-codes "a 3-bit point takes one copy a code, off groups floating" -setup {
    set sweep_file [makeFile {set sweep {cell_c caparray {bits 3 base 2 unit 4}}} cap_sweep.tcl]
    set output [makeFile {} cap_small.sp]
} -body {
    exec tclsh [file join $root benches caparray.tcl] $sweep_file $output
    set channel [open $output]
    set text [read $channel]
    close $channel
    list [llength [regexp -all -inline {\nx\d+ } $text]] [regexp {x2 top2 0 0 float2_B1 float2_B2 0 cell_c} $text]
} -cleanup {
    removeFile cap_sweep.tcl
    removeFile cap_small.sp
} -result {6 1}

cleanupTests
