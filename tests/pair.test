package require tcltest
namespace import tcltest::*
package require glacialtick

set base {type nfet_01v8 w 2 l 1 units 2 rows 1}

# SCHEMATIC
test pair-instances "two units a device and a dummy at each row end" -body {
    lmap instance [dict get [glacialtick::pair_layout $base] instances] {lindex $instance 1}
} -result {{B B B B} {DA GA S B} {DB GB S B} {DB GB S B} {DA GA S B} {B B B B}}

test pair-centre-dummy "the 3 by 3 grid adds its centre dummy" -body {
    set layout [glacialtick::pair_layout {type nfet_01v8 w 2 l 2 units 4 rows 3}]
    set names [lmap instance [dict get $layout instances] {lindex $instance 0}]
    list [llength [lsearch -all $names XA*]] [llength [lsearch -all $names XB*]] [llength [lsearch -all $names XD*]]
} -result {4 4 7}

test pair-ports-n "an nfet pair has its bulk on the ring" -body {
    dict get [glacialtick::pair_layout $base] ports
} -result {DA DB GA GB S B}

test pair-ports-p "a pfet pair ties the substrate outside its well" -body {
    set layout [glacialtick::pair_layout [dict merge $base {type pfet_01v8}]]
    list [dict get $layout ports] [lmap label [dict get $layout labels] {lindex $label 0}]
} -result {{DA DB GA GB S B VSS} {DA DB GA GB S B VSS}}

# GEOMETRY
test pair-grid "every shape lies on the 5 nm grid" -body {
    set off 0
    foreach shape [dict get [glacialtick::pair_layout {type pfet_01v8 w 4 l 2 units 2 rows 2}] shapes] {
        foreach value [lrange $shape 1 4] {
            incr off [expr {$value % 5 != 0}]
        }
    }
    set off
} -result 0

# Sum of gate centres of one net, in nm, and the count
proc gate_centroid {layout net} {
    set count 0
    set sum_x 0
    set sum_y 0
    foreach gate [dict get $layout gates] {
        lassign $gate gate_net x1 y1 x2 y2
        if {$gate_net eq $net} {
            incr count
            incr sum_x [expr {$x1 + $x2}]
            incr sum_y [expr {$y1 + $y2}]
        }
    }
    return [list [expr {$sum_x / (2.0 * $count)}] [expr {$sum_y / (2.0 * $count)}] $count]
}

foreach {name parameters} {
    shared-1 {type nfet_01v8 w 2 l 1 units 2 rows 1}
    shared-2 {type pfet_01v8 w 4 l 2 units 2 rows 2}
    shared-4 {type pfet_01v8 w 2 l 1 units 4 rows 1}
    separate-2 {type nfet_01v8 w 4 l 2 units 4 rows 2 style separate}
    grid-3 {type nfet_01v8 w 2 l 2 units 4 rows 3}
} {
    test pair-centroid-$name "gates of A and B share a centroid, $name" -body {
        set layout [glacialtick::pair_layout $parameters]
        set a [gate_centroid $layout GA]
        set b [gate_centroid $layout GB]
        list [expr {$a eq $b}] [lindex $a 2]
    } -result [list 1 [dict get $parameters units]]
}

# REFUSED PARAMETERS
test pair-missing-w "a pair without w is refused" -body {
    glacialtick::pair_layout {type nfet_01v8 l 1}
} -returnCodes error -result {pair: parameter 'w' is missing}

test pair-unknown "an unknown parameter is refused" -body {
    glacialtick::pair_layout [dict merge $base {fingers 2}]
} -returnCodes error -result {pair: unknown parameter 'fingers'}

test pair-type "an unknown device type is refused" -body {
    glacialtick::pair_layout [dict merge $base {type nokit_nfet}]
} -returnCodes error -match glob -result {unknown device type 'nokit_nfet'*}

test pair-odd "an odd count stops the pair" -body {
    glacialtick::pair_layout [dict merge $base {units 3}]
} -returnCodes error -match glob -result {*no exact common centroid*}

test pair-l-limit "l at the gate strap limit is drawn" -body {
    llength [dict get [glacialtick::pair_layout [dict merge $base {l 0.44}]] instances]
} -result 6

test pair-l-below "l 5 nm under the gate strap limit is refused" -body {
    glacialtick::pair_layout [dict merge $base {l 0.435}]
} -returnCodes error -match glob -result {*below 0.44 um, which the gate strap needs*}

test pair-w-below "w 5 nm under the minimum is refused" -body {
    glacialtick::pair_layout [dict merge $base {w 0.415}]
} -returnCodes error -match glob -result {*below the 0.42 um minimum*}

test pair-l-off-grid "l off the 5 nm grid is refused" -body {
    glacialtick::pair_layout [dict merge $base {l 1.002}]
} -returnCodes error -match glob -result {*not on the 5 nm grid*}

test pair-l-garbled "l that is no number is refused" -body {
    glacialtick::pair_layout [dict merge $base {l 1um}]
} -returnCodes error -match glob -result {*must be a number in um*}

test pair-lvt-l "an lvt pfet keeps its own 0.35 um floor under the strap limit" -body {
    llength [dict get [glacialtick::pair_layout {type pfet_01v8_lvt w 1 l 0.5 units 2 rows 1}] instances]
} -result 6

cleanupTests
