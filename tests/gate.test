package require tcltest
namespace import tcltest::*
package require glacialtick

set minimum {0.42 0.15}
set inverter {kind inverter n {{0.42 0.15}} p {{0.42 0.15}}}
set nor2 {kind nor2 n {{0.42 0.15} {0.42 0.15}} p {{1.68 0.15} {1.68 0.15}}}
set nor3 {kind nor3 n {{1.68 0.15} {0.42 0.15} {0.42 0.15}} p {{0.42 0.15} {0.42 0.15} {0.42 0.15}}}
set andnot {kind andnot n {{0.42 0.15} {0.42 0.15} {0.42 0.15}} p {{0.42 0.15} {0.42 0.15} {0.42 0.15}}}
set leak {kind stack type pfet_01v8 w 0.55 l 20 count 4}

# Name, nodes and sizes of every instance
proc gate_instances {parameters} {
    lmap instance [dict get [glacialtick::gate_layout $parameters] instances] {
        list [lindex $instance 0] [lindex $instance 1] [lindex $instance 3]
    }
}

# SCHEMATIC
test gate-inverter "an inverter is one nfet and one pfet on A and Y" -body {
    gate_instances {kind inverter n {{0.42 1}} p {{1.68 0.15}}}
} -result {{XN1 {Y A VSS VSS} {w 0.42 l 1}} {XP1 {Y A VDD VDD} {w 1.68 l 0.15}}}

test gate-nor2 "a NOR2 has its nfets in parallel and A's pfet at VDD" -body {
    gate_instances $nor2
} -result {{XN1 {Y A VSS VSS} {w 0.42 l 0.15}} {XN2 {Y B VSS VSS} {w 0.42 l 0.15}} {XP1 {N1 A VDD VDD} {w 1.68 l 0.15}} {XP2 {Y B N1 VDD} {w 1.68 l 0.15}}}

test gate-nor3 "a NOR3 takes each input's sizes in order and stacks A, B, C from VDD" -body {
    gate_instances $nor3
} -result {{XN1 {Y A VSS VSS} {w 1.68 l 0.15}} {XN2 {Y B VSS VSS} {w 0.42 l 0.15}} {XN3 {Y C VSS VSS} {w 0.42 l 0.15}} {XP1 {N1 A VDD VDD} {w 0.42 l 0.15}} {XP2 {N2 B N1 VDD} {w 0.42 l 0.15}} {XP3 {Y C N2 VDD} {w 0.42 l 0.15}}}

test gate-andnot "an AND-NOT inverts A onto AN and takes NOR(AN, B)" -body {
    gate_instances {kind andnot n {{0.42 0.15} {0.84 0.15} {0.42 0.3}} p {{0.42 0.15} {1.68 0.15} {1.68 0.5}}}
} -result {{XN1 {AN A VSS VSS} {w 0.42 l 0.15}} {XN2 {Y AN VSS VSS} {w 0.84 l 0.15}} {XN3 {Y B VSS VSS} {w 0.42 l 0.3}} {XP1 {AN A VDD VDD} {w 0.42 l 0.15}} {XP2 {N1 AN VDD VDD} {w 1.68 l 0.15}} {XP3 {Y B N1 VDD} {w 1.68 l 0.5}}}

test gate-stack "the leak is four pfets in series from S to D on one gate" -body {
    gate_instances $leak
} -result {{XM1 {N1 G S B} {w 0.55 l 20}} {XM2 {N2 G N1 B} {w 0.55 l 20}} {XM3 {N3 G N2 B} {w 0.55 l 20}} {XM4 {D G N3 B} {w 0.55 l 20}}}

test gate-stack-one "a stack of one device runs from S to D" -body {
    gate_instances {kind stack type nfet_01v8 w 1 l 1 count 1}
} -result {{XM1 {D G S B} {w 1 l 1}}}

test gate-subckt "the subcircuit repeats each transistor and carries no m=" -body {
    set layout [glacialtick::gate_layout $nor3]
    set text [glacialtick::spice_subckt gt_gate_nor3 [dict get $layout ports] [dict get $layout instances]]
    list [regexp -all -line {^X} $text] [regexp -nocase {\mm=} $text] [lindex [split $text \n] 0]
} -result {6 0 {.subckt gt_gate_nor3 A B C Y VDD VSS}}

# PORTS
foreach {name parameters ports} [list \
    inverter $inverter {A Y VDD VSS} \
    nor2 $nor2 {A B Y VDD VSS} \
    nor3 $nor3 {A B C Y VDD VSS} \
    andnot $andnot {A B Y VDD VSS} \
    stack-p $leak {D G S B VSS} \
    stack-n {kind stack type nfet_01v8 w 1 l 1 count 2} {D G S B} \
] {
    test gate-ports-$name "a $name is labelled on first metal in port order" -body {
        set layout [glacialtick::gate_layout $parameters]
        list [dict get $layout ports] [lsort -unique [lmap label [dict get $layout labels] {lindex $label 1}]] \
            [lmap label [dict get $layout labels] {lindex $label 0}]
    } -result [list $ports m1 $ports]
}

# LAYOUT
# The series pfets share one island from VDD to Y, with no contact on their inner nodes
test gate-nor3-island "the NOR3's pfets read VDD, A, B, C, Y along their island" -body {
    dict get [glacialtick::gate_layout $nor3] islands p
} -result {{w 420 nodes {VDD N1 N2 Y} gates {{A 150} {B 150} {C 150}}}}

test gate-nor3-widths "the NOR3's wide QB nfet takes an island of its own" -body {
    dict get [glacialtick::gate_layout $nor3] islands n
} -result {{w 1680 nodes {VSS Y} gates {{A 150}}} {w 420 nodes {VSS Y VSS} gates {{B 150} {C 150}}}}

test gate-andnot-island "the AND-NOT's inverter shares VSS with the NOR" -body {
    dict get [glacialtick::gate_layout $andnot] islands n
} -result {{w 420 nodes {AN VSS Y VSS} gates {{A 150} {AN 150} {B 150}}}}

# Hand calculation: neighbouring 0.15 um gates stand 430 nm apart and their
# 270 nm pads would leave 160 nm, so the pads alternate in height
test gate-pad-heights "the NOR3's three pfet pads sit low, high, low" -body {
    set contacts {}
    foreach shape [dict get [glacialtick::gate_layout $nor3] shapes] {
        lassign $shape layer x1 y1
        if {$layer eq "pc"} {
            lappend contacts [list $x1 $y1]
        }
    }
    set top [lsort -integer -index 1 $contacts]
    set p_row [lsort -integer -index 0 [lrange $top end-2 end]]
    set low [lindex $p_row 0 1]
    lmap contact $p_row {expr {[lindex $contact 1] - $low}}
} -result {0 540 0}

# Two poly shapes that neither overlap nor touch belong to different gates
proc poly_gaps {shapes} {
    set polys [lmap shape $shapes {expr {[lindex $shape 0] eq "poly" ? [lrange $shape 1 4] : [continue]}}]
    set smallest {}
    foreach a $polys {
        foreach b $polys {
            lassign $a ax1 ay1 ax2 ay2
            lassign $b bx1 by1 bx2 by2
            set gap [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}]
            if {$gap > 0 && ($smallest eq {} || $gap < $smallest)} {
                set smallest $gap
            }
        }
    }
    return $smallest
}

set mixed {kind andnot n {{0.42 0.15} {0.84 0.15} {0.42 0.3}} p {{0.42 0.15} {1.68 0.44} {1.68 0.15}}}
foreach {name parameters} [list inverter $inverter nor2 $nor2 nor3 $nor3 andnot $andnot mixed $mixed stack $leak] {
    test gate-poly-spacing-$name "the ${name}'s gates keep the 210 nm poly spacing" -body {
        expr {[poly_gaps [dict get [glacialtick::gate_layout $parameters] shapes]] >= [glacialtick::rule poly_spacing]}
    } -result 1

    test gate-grid-$name "every shape of the $name lies on the 5 nm grid" -body {
        set off 0
        foreach shape [dict get [glacialtick::gate_layout $parameters] shapes] {
            foreach value [lrange $shape 1 4] {
                incr off [expr {$value % 5 != 0}]
            }
        }
        set off
    } -result 0
}

# LIMITS
test gate-minimum "a gate of the kit's minimum size is drawn" -body {
    llength [dict get [glacialtick::gate_layout [list kind inverter n [list $minimum] p [list $minimum]]] instances]
} -result 2

test gate-stack-strap "a stack at the 0.44 um strap length is drawn" -body {
    llength [dict get [glacialtick::gate_layout {kind stack type pfet_01v8 w 0.42 l 0.44 count 2}] instances]
} -result 2

test gate-ring-width "a gate takes a ring width of its own" -body {
    llength [dict get [glacialtick::gate_layout [dict merge $nor2 {ring_width 1}]] instances]
} -result 4

test gate-ring-narrow "a ring under the p-tap minimum is refused" -body {
    glacialtick::gate_layout [dict merge $nor2 {ring_width 0.4}]
} -returnCodes error -result {guardring: a ptap ring needs a width of 0.41 um or more, got 0.4 um}

# REFUSED PARAMETERS
foreach {name parameters message} {
    kind {kind nand2 n {{0.42 0.15}} p {{0.42 0.15}}}
        {gate: kind must be one of inverter, nor2, nor3, andnot, stack, got 'nand2'}
    no-kind {n {{0.42 0.15}} p {{0.42 0.15}}}
        {gate: parameter 'kind' is missing}
    no-p {kind inverter n {{0.42 0.15}}}
        {gate: parameter 'p' is missing}
    unknown {kind inverter n {{0.42 0.15}} p {{0.42 0.15}} count 2}
        {gate: unknown parameter 'count'}
    n-short {kind nor3 n {{0.42 0.15} {0.42 0.15}} p {{0.42 0.15} {0.42 0.15} {0.42 0.15}}}
        {gate: kind nor3 needs 3 n sizes, one a device, got '{0.42 0.15} {0.42 0.15}'}
    p-long {kind nor2 n {{0.42 0.15} {0.42 0.15}} p {{0.42 0.15} {0.42 0.15} {0.42 0.15}}}
        {gate: kind nor2 needs 2 p sizes, one a device, got '{0.42 0.15} {0.42 0.15} {0.42 0.15}'}
    andnot-two {kind andnot n {{0.42 0.15} {0.42 0.15}} p {{0.42 0.15} {0.42 0.15} {0.42 0.15}}}
        {gate: kind andnot needs 3 n sizes, one a device, got '{0.42 0.15} {0.42 0.15}'}
    flat-size {kind nor2 n {0.42 0.15} p {{0.42 0.15} {0.42 0.15}}}
        {gate: nor2 n size 1 must be {w l} in um, got '0.42'}
    three-numbers {kind inverter n {{0.42 0.15 1}} p {{0.42 0.15}}}
        {gate: inverter n size 1 must be {w l} in um, got '0.42 0.15 1'}
    word {kind inverter n {{0.42 0.15}} p {{wide 0.15}}}
        {gate: inverter p size 1 w must be a number in um, got 'wide'}
    off-grid {kind inverter n {{0.42 0.152}} p {{0.42 0.15}}}
        {gate: inverter n size 1 l of 0.152 um is not on the 5 nm grid}
    narrow {kind nor3 n {{1.68 0.15} {0.42 0.15} {0.415 0.15}} p {{0.42 0.15} {0.42 0.15} {0.42 0.15}}}
        {gate: nor3 n size 3: w of 0.415 um is below the kit's 0.42 um minimum}
    short {kind nor2 n {{0.42 0.15} {0.42 0.15}} p {{1.68 0.15} {1.68 0.145}}}
        {gate: nor2 p size 2: l of 0.145 um is below the kit's 0.15 um minimum}
    stack-no-count {kind stack type pfet_01v8 w 0.55 l 20}
        {stack: parameter 'count' is missing}
    stack-unknown {kind stack type pfet_01v8 w 0.55 l 20 count 4 n {{0.42 0.15}}}
        {stack: unknown parameter 'n'}
    stack-lvt {kind stack type pfet_01v8_lvt w 0.55 l 20 count 4}
        {stack: type must be nfet_01v8 or pfet_01v8, got 'pfet_01v8_lvt'}
    stack-zero {kind stack type pfet_01v8 w 0.55 l 20 count 0}
        {stack: count must be a positive whole number, got '0'}
    stack-word {kind stack type pfet_01v8 w 0.55 l 20 count four}
        {stack: count must be a positive whole number, got 'four'}
    stack-narrow {kind stack type nfet_01v8 w 0.415 l 20 count 4}
        {stack: w of 0.415 um is below the 0.42 um minimum}
    stack-strap {kind stack type pfet_01v8 w 0.55 l 0.435 count 4}
        {stack: l of 0.435 um is below 0.44 um, which the gate strap needs}
    stack-garbled {kind stack type pfet_01v8 w 0.55 l 2O count 4}
        {stack l must be a number in um, got '2O'}
} {
    test gate-refuse-$name "gate parameters '$parameters' are refused" -body {
        glacialtick::gate_layout $parameters
    } -returnCodes error -result $message
}

test gate-refuse-unbalanced "a size with an open brace is refused" -body {
    glacialtick::gate_layout [list kind inverter n [list "0.42 \{"] p [list $minimum]]
} -returnCodes error -result "gate: inverter n size 1 must be {w l} in um, got '0.42 \{'"

test gate-refuse-size-list "an n list that is no list is refused" -body {
    glacialtick::gate_layout [list kind inverter n "\{0.42" p [list $minimum]]
} -returnCodes error -result "gate: kind inverter needs 1 n size, got '\{0.42'"

cleanupTests
