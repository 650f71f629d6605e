package require tcltest
namespace import tcltest::*
package require glacialtick

set root [file dirname [file dirname [file normalize [info script]]]]

# PATTERN
foreach {bits base rows columns} {3 2 3 3  5 4 5 7  7 16 11 13} {
    test cap-pattern-$bits "bits $bits and base $base fill a $rows by $columns grid" -body {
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

    test cap-pattern-symmetric-$bits "every group of the $bits-bit array is point-symmetric" -body {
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
}

test cap-pattern-no-grid "a count that fills no odd grid is refused with bases that do" -body {
    glacialtick::cap_pattern 7 83
} -returnCodes error -result {caparray: 210 units fill no odd grid of equal or two more columns, try a base of 68, 98}

# An odd base makes an even count, which no odd grid holds
test cap-pattern-odd-base "an odd base is refused" -body {
    glacialtick::cap_pattern 1 9
} -returnCodes error -result {caparray: 10 units fill no odd grid of equal or two more columns, try a base of 0, 2, 8, 14}

test cap-pattern-bits "zero bits are refused" -body {
    glacialtick::cap_pattern 0 8
} -returnCodes error -match glob -result {caparray: bits must be an integer of 1 or more*}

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
