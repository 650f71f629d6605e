package require tcltest
namespace import tcltest::*
package require glacialtick

set base {type nfet_01v8 w 2 l 2 m 2 n 3}

test mirror-instances "inputs are diode-connected and outputs share the gate line" -body {
    lmap instance [dict get [glacialtick::mirror_layout $base] instances] {
        list [lindex $instance 0] [lindex $instance 1]
    }
} -result {{XD1 {B B B B}} {XO1 {OUT IN S B}} {XI1 {IN IN S B}} {XO2 {OUT IN S B}} {XI2 {IN IN S B}} {XO3 {OUT IN S B}} {XD2 {B B B B}}}

test mirror-ports "a pfet mirror adds the substrate tie" -body {
    dict get [glacialtick::mirror_layout [dict merge $base {type pfet_01v8_lvt w 10}]] ports
} -result {IN OUT S B VSS}

test mirror-note-odd "a 1:1 mirror says that it has no common centroid" -body {
    dict get [glacialtick::mirror_layout [dict merge $base {m 1 n 1}]] note
} -result {mirror: 1:1 has no row with both centroids at the centre, using IO}

test mirror-note-exact "an exact mirror says nothing" -body {
    dict get [glacialtick::mirror_layout $base] note
} -result {}

# Gates run left to right as the row, a dummy at each end
test mirror-gate-centroids "input and output gates share a centroid" -body {
    set layout [glacialtick::mirror_layout $base]
    set row [concat D [lindex [dict get $layout pattern] 0] D]
    set sums {I 0 O 0}
    foreach gate [dict get $layout gates] unit $row {
        lassign $gate net x1 y1 x2 y2
        if {$unit ne "D"} {
            dict incr sums $unit [expr {$x1 + $x2}]
        }
    }
    expr {[dict get $sums I] / 2.0 == [dict get $sums O] / 3.0}
} -result 1

test mirror-missing "a mirror without n is refused" -body {
    glacialtick::mirror_layout {type nfet_01v8 w 2 l 2 m 1}
} -returnCodes error -result {mirror: parameter 'n' is missing}

test mirror-unknown "a mirror refuses a style of its own" -body {
    glacialtick::mirror_layout [dict merge $base {style shared}]
} -returnCodes error -result {mirror: unknown parameter 'style'}

test mirror-lvt-short "an lvt unit under its 0.44 um strap floor is refused" -body {
    glacialtick::mirror_layout [dict merge $base {type pfet_01v8_lvt l 0.435}]
} -returnCodes error -match glob -result {mirror: l of 0.435 um is below 0.44 um*}

cleanupTests
