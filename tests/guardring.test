package require tcltest
namespace import tcltest::*
package require glacialtick

proc layer_shapes {shapes layer} {
    lmap shape $shapes {expr {[lindex $shape 0] eq $layer ? $shape : [continue]}}
}

# Area of the union of boxes, on a 5 nm raster of their edges
proc union_area {boxes} {
    set xs [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 1] [lindex $box 3]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 2] [lindex $box 4]}]]]
    set area 0
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            foreach box $boxes {
                lassign $box layer bx1 by1 bx2 by2
                if {$x1 >= $bx1 && $x2 <= $bx2 && $y1 >= $by1 && $y2 <= $by2} {
                    incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
                    break
                }
            }
        }
    }
    return $area
}

# WIDTH LIMITS
foreach {kind minimum} {ptap 410 nwell 480} {
    test ring-width-min-$kind "a $kind ring at its minimum width is drawn" -body {
        llength [glacialtick::ring_shapes $kind {0 0 3000 3000} $minimum fill]
    } -match glob -result {[1-9]*}

    test ring-width-below-$kind "a $kind ring 5 nm under its minimum width is refused" -body {
        glacialtick::ring_shapes $kind {0 0 3000 3000} [expr {$minimum - 5}] fill
    } -returnCodes error -match glob -result "*needs a width of [expr {$minimum / 1000.0}] um or more*"
}

test ring-nwell-hole "an n-well ring whose well would face itself too closely is refused" -body {
    glacialtick::ring_shapes nwell {0 0 1625 3000} 500 ring
} -returnCodes error -match glob -result {*closer to itself than the n-well spacing*}

test ring-nwell-hole-ok "an n-well ring just wide enough for its well hole is drawn" -body {
    llength [glacialtick::ring_shapes nwell {0 0 1630 3000} 500 ring]
} -match glob -result {[1-9]*}

test ring-kind "an unknown ring kind is refused" -body {
    glacialtick::ring_shapes nokit {0 0 3000 3000} 500
} -returnCodes error -match glob -result {*kind must be ptap or nwell*}

# CLOSED FRAMES
foreach layer {psd li m1} {
    test ring-frame-$layer "the $layer frame covers the whole ring and nothing inside" -body {
        set shapes [layer_shapes [glacialtick::ring_shapes ptap {0 0 4000 3000} 500] $layer]
        union_area $shapes
    } -result [expr {5000 * 4000 - 4000 * 3000}]
}

# Pitch 380 nm with 120 nm margins: 13 cuts on each 5 um side, 7 on each 3 um side
test ring-contacts-inside "every contact and mcon lies on the tap frame" -body {
    set shapes [glacialtick::ring_shapes ptap {0 0 4000 3000} 500]
    set outside 0
    foreach cut [concat [layer_shapes $shapes psc] [layer_shapes $shapes mcon]] {
        lassign $cut layer x1 y1 x2 y2
        set inner [expr {$x1 >= 0 && $x2 <= 4000 && $y1 >= 0 && $y2 <= 3000}]
        set beyond [expr {$x1 < -500 || $y1 < -500 || $x2 > 4500 || $y2 > 3500}]
        incr outside [expr {$inner || $beyond}]
    }
    list $outside [llength [layer_shapes $shapes psc]] [llength [layer_shapes $shapes mcon]]
} -result {0 40 40}

# STANDALONE RING
test ring-standalone "a standalone ring holds one unit and four ports" -body {
    set layout [glacialtick::guardring_layout {kind ptap box {8 6} unit {type nfet_01v8 w 1 l 1}}]
    list [dict get $layout ports] [lmap label [dict get $layout labels] {lindex $label 0}] \
        [dict get $layout instances]
} -result {{D G S B} {D G S B} {{X1 {D G S B} sky130_fd_pr__nfet_01v8 {w 1 l 1}}}}

test ring-standalone-fit "a box too small for its unit is refused" -body {
    glacialtick::guardring_layout {kind ptap box {1 1} unit {type nfet_01v8 w 1 l 1}}
} -returnCodes error -match glob -result {*unit needs a box of*}

test ring-standalone-body "a p-type unit in a p-tap ring is refused" -body {
    glacialtick::guardring_layout {kind ptap box {8 6} unit {type pfet_01v8 w 1 l 1}}
} -returnCodes error -match glob -result {*needs an nwell ring with well fill*}

test ring-standalone-missing "a missing unit is refused" -body {
    glacialtick::guardring_layout {kind ptap box {8 6}}
} -returnCodes error -match glob -result {*parameter 'unit' is missing*}

# The unit takes the same checks as a pair's or a mirror's
foreach {name w l message} {
    no-gate   1 0     {guardring unit: l of 0 um is below 0.44 um, which the gate strap needs}
    narrow    0.3 1   {guardring unit: w of 0.3 um is below the 0.42 um minimum}
    negative  -1 1    {guardring unit: w of -1 um is below the 0.42 um minimum}
    text      one 1   {guardring unit w must be a number in um, got 'one'}
} {
    test ring-standalone-unit-$name "a standalone ring's unit of w $w and l $l is refused" -body {
        glacialtick::guardring_layout [list kind ptap box {8 6} unit [list type nfet_01v8 w $w l $l]]
    } -returnCodes error -result $message
}

test ring-standalone-unit-least "a unit of the least w and l is drawn" -body {
    llength [dict get [glacialtick::guardring_layout {kind ptap box {8 6} unit {type nfet_01v8 w 0.42 l 0.44}}] instances]
} -result 1

test ring-standalone-grid "a box off the 5 nm grid is refused" -body {
    glacialtick::guardring_layout {kind ptap box {8.002 6} unit {type nfet_01v8 w 1 l 1}}
} -returnCodes error -match glob -result {*not on the 5 nm grid*}

cleanupTests
