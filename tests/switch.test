package require tcltest
namespace import tcltest::*
package require glacialtick

set bypass {type nfet_01v8 w 10 l 0.15}

# FINGERS
# Hand calculation: the fewest fingers of at most 2 um that divide w on the
# 5 nm grid. 53.76 um needs 27 by width, which leaves 1.99111 um, so 28.
foreach {name w expected} {
    reset 0.42 {1 0.42}
    group-1 0.84 {1 0.84}
    at-limit 2 {1 2.0}
    past-limit 2.01 {2 1.005}
    bypass 10 {5 2.0}
    group-5 13.44 {7 1.92}
    group-7 53.76 {28 1.92}
} {
    test switch-fingers-$name "a switch of w $w um gets fingers $expected" -body {
        set layout [glacialtick::mos_switch_layout [list w $w l 0.15]]
        list [dict get $layout fingers] [dict get $layout finger_w]
    } -result $expected
}

test switch-fingers-given "a given count may draw fingers wider than 2 um" -body {
    set layout [glacialtick::mos_switch_layout [dict merge $bypass {fingers 4}]]
    list [dict get $layout fingers] [dict get $layout finger_w]
} -result {4 2.5}

# Hand calculation: a 0.15 um gate with a 0.17 um contact and 0.055 um to it
# on each side repeats every 0.43 um, and the first gate starts 0.285 um in
test switch-gates "the bypass draws five gates of 2 um on one pitch" -body {
    set gates [dict get [glacialtick::mos_switch_layout $bypass] gates]
    lmap gate $gates {
        lassign $gate x1 y1 x2 y2
        list $x1 [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }
} -result {{285 150 2000} {715 150 2000} {1145 150 2000} {1575 150 2000} {2005 150 2000}}

# REFUSED SIZES
foreach {name parameters message} {
    no-division {w 2.005 l 0.15} {switch: w of 2.005 um divides into no equal fingers of 0.42 to 2 um on the 5 nm grid, so fingers must be given}
    given-division {w 1 l 0.15 fingers 3} {switch: w of 1 um does not divide into 3 equal fingers on the 5 nm grid}
    given-narrow {w 1.2 l 0.15 fingers 3} {switch: 3 fingers of 0.4 um are below the 0.42 um minimum}
    narrow {w 0.415 l 0.15} {switch: w of 0.415 um is below the 0.42 um minimum}
    off-grid {w 0.423 l 0.15} {switch w of 0.423 um is not on the 5 nm grid}
    short {w 1 l 0.145} {switch: l of 0.145 um is below the 0.15 um minimum of nfet_01v8}
    fingers-zero {w 1 l 0.15 fingers 0} {switch: fingers must be a positive whole number, got '0'}
    fingers-real {w 1 l 0.15 fingers 2.0} {switch: fingers must be a positive whole number, got '2.0'}
    fingers-word {w 1 l 0.15 fingers two} {switch: fingers must be a positive whole number, got 'two'}
    width-word {w wide l 0.15} {switch w must be a number in um, got 'wide'}
    missing-w {l 0.15} {switch: parameter 'w' is missing}
    missing-l {w 1} {switch: parameter 'l' is missing}
    unknown-m {w 1 l 0.15 m 2} {switch: unknown parameter 'm'}
    lvt {type pfet_01v8_lvt w 1 l 0.35} {switch: type must be nfet_01v8 or pfet_01v8, got 'pfet_01v8_lvt'}
} {
    test switch-refuse-$name "a switch of $parameters is refused" -body {
        glacialtick::mos_switch_layout $parameters
    } -returnCodes error -result $message
}

test switch-ring-narrow "a ring 5 nm under its minimum width is refused" -body {
    glacialtick::mos_switch_layout [dict merge $bypass {ring_width 0.405}]
} -returnCodes error -match glob -result {*ptap ring needs a width of 0.41 um or more, got 0.405 um}

# PORTS AND SUBCIRCUITS
foreach {name parameters ports} {
    switch-ports-n {w 10 l 0.15} {D G S B}
    switch-ports-p {type pfet_01v8 w 4 l 0.15} {D G S B VSS}
} {
    test $name "a switch of $parameters has ports $ports, each labelled once" -body {
        set layout [glacialtick::mos_switch_layout $parameters]
        list [dict get $layout ports] [lmap label [dict get $layout labels] {lindex $label 0}]
    } -result [list $ports $ports]
}

foreach {name parameters ports} {
    moscap-ports-n {type nfet_01v8 w 1 l 1} {G B}
    moscap-ports-p {type pfet_01v8 w 1 l 1} {G B VSS}
} {
    test $name "a moscap of $parameters has ports $ports, each labelled once" -body {
        set layout [glacialtick::moscap_layout $parameters]
        list [dict get $layout ports] [lmap label [dict get $layout labels] {lindex $label 0}]
    } -result [list $ports $ports]
}

test switch-subckt "the largest group switch writes 28 instances of 1.92 um and no m=" -body {
    set layout [glacialtick::mos_switch_layout {w 53.76 l 0.15}]
    set text [glacialtick::spice_subckt gt_switch [dict get $layout ports] [dict get $layout instances]]
    set lines [regexp -all -inline -line {^X.*$} $text]
    list [llength $lines] [lindex $lines 0] [lindex $lines end] [regexp -nocase {\mm=} $text]
} -result {28 {XM_1 D G S B sky130_fd_pr__nfet_01v8 w=1.92 l=0.15} {XM_28 D G S B sky130_fd_pr__nfet_01v8 w=1.92 l=0.15} 0}

test switch-subckt-one "a one-finger switch writes its device under the plain name" -body {
    dict get [glacialtick::mos_switch_layout {w 0.42 l 0.15}] instances
} -result {{XM {D G S B} sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15}}}

# MOS CAPACITOR
test moscap-terminals "every terminal of the capacitor lies on B but its gate" -body {
    lmap instance [dict get [glacialtick::moscap_layout {type pfet_01v8 w 2 l 1 fingers 2}] instances] {
        lrange $instance 0 1
    }
} -result {{XM_1 {B G B B}} {XM_2 {B G B B}}}

test moscap-default "a capacitor draws one finger unless told" -body {
    set layout [glacialtick::moscap_layout {type nfet_01v8 w 1 l 1}]
    list [dict get $layout fingers] [llength [dict get $layout gates]]
} -result {1 1}

foreach {name parameters message} {
    narrow {w 0.8 l 1 fingers 2} {moscap: 2 fingers of 0.4 um are below the 0.42 um minimum}
    missing {w 1} {moscap: parameter 'l' is missing}
    unknown {w 1 l 1 units 2} {moscap: unknown parameter 'units'}
} {
    test moscap-refuse-$name "a moscap of $parameters is refused" -body {
        glacialtick::moscap_layout $parameters
    } -returnCodes error -result $message
}

cleanupTests
