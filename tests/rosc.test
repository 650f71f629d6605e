package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root analysis rosc.tcl]

# A copy of the kit's continuous model folder, one file edited by a sed script
proc rosc_pdk {name file script} {
    set pdk [makeDirectory $name]
    set target [file join $pdk sky130A libs.tech combined continuous]
    file mkdir $target
    set source [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    foreach path [glob -directory $source parameters_cap_*.spice] {
        file copy $path $target
    }
    if {$script ne ""} {
        exec sed -i -e $script [file join $target $file]
    }
    return $pdk
}

proc write_log {name text} {
    return [makeFile $text $name]
}

# SYNTHETIC DESIGN
# Weak-inversion converters whose V_GS falls by n kT/q ln k, a V_GS1 fixed
# at 0.5 V, a comparator that trips at V_GS1, and resistors that are linear
# in temperature in the ngspice view, so that the converter factor has a
# closed form
set slope_factor 1.5
set kelvin_volts [expr {1.380649e-23 / 1.602176634e-19}]

proc synthetic_runs {} {
    set runs [dict create]
    foreach temp {-40 0 26 27 28 55 85} {
        set values [dict create vgs1 0.5 vgs1c 0.5 vtrip 0.5 gm1 1e3]
        set units [rosc::units [dict get $rosc::settings converter]]
        foreach count [dict get $rosc::settings widening_units] {
            dict set values vgsu$count [expr {0.5 - $::slope_factor * $::kelvin_volts * ($temp + 273.15) * log($count / double($units))}]
        }
        dict set runs tt $temp $values
    }
    return $runs
}

proc synthetic_design {} {
    set model [resmodel::load $::env(PDK_ROOT)]
    dict set model hpo body_tc2 0.0
    dict set model xpo head_tc1 0.0
    dict set model xpo head_tc2 0.0
    set segments [rosc::resistor_design $model 5.4e6]
    set total [rosc::resistance $model $segments 0 tt nom 27 card]
    return [dict create model $model segments $segments runs [synthetic_runs] total $total \
        corners [dict create tt {name tt process tt res nom cap nom}] \
        nominal_capacitance [expr {1.0 / (2.0 * 32768 * $total)}]]
}

# FREQUENCY
test rosc-frequency-hand "f is 1 / (2 R C) when the trip is at V_GS1" -body {
    # 1 / (2 x 5.435 Mohm x 2.807 pF) = 32,774 Hz
    expr {abs([rosc::frequency 5.435e6 2.807e-12 1.0] / 32774.0 - 1) < 1e-4}
} -result 1

test rosc-frequency-ratio "a trip above V_GS1 lengthens the period" -body {
    expr {abs([rosc::frequency 5.0e6 3.0e-12 1.1] / 30303.0 - 1) < 1e-4}
} -result 1

test rosc-trip-ratio-hand "a widened converter trips lower by its V_GS drop" -body {
    # (0.52 + 0.47 - 0.50) / 0.54 = 0.9074
    set runs {tt {27 {vtrip 0.52 vgs1c 0.54 vgsu4 0.50 vgsu8 0.47}}}
    list [format %.4f [rosc::trip_ratio $runs tt 27 1]] [format %.4f [rosc::trip_ratio $runs tt 27 2]]
} -result {0.9630 0.9074}

test rosc-trip-ratio-missing "a corner with no comparator run stops the ratio" -body {
    rosc::trip_ratio {tt {27 {vgs1c 0.54 vgsu4 0.50 vgsu8 0.47}}} tt 27 1
} -returnCodes error -result {rosc: the tt run has no vtrip at 27 C}

# ZERO-TC SHARE
test rosc-zero-share-hand "the zero-TC share from two TCs" -body {
    # 2,470 / (514 + 2,470) = 0.8277
    format %.4f [rosc::zero_tc_share 514 -2470]
} -result 0.8277

test rosc-zero-share-cards "the share against a hand calculation from the cards' tc1 values" -body {
    # tc1 of the high_po body and of the xhigh_po body at its sheet resistance,
    # each unit's heads left out, against the analysis's full expression
    set model [resmodel::load $env(PDK_ROOT)]
    set high [expr {[dict get $model hpo body_tc1] * 1e6}]
    set rs [dict get $model res nom rsh_xpo]
    set low [expr {([dict get $model xpo body_tc1] + [dict get $model xpo body_tc1_rs] * $rs) * 1e6}]
    set hand [expr {-$low / ($high - $low)}]
    set share [rosc::zero_tc_share [resmodel::tc_ppm $model hpo 0.35 51.055 tt nom] [resmodel::tc_ppm $model xpo 0.69 16.49 tt nom]]
    list [expr {abs($share - $hand) < 0.02}] [expr {$hand > 0.80 && $hand < 0.86}]
} -result {1 1}

test rosc-zero-share-equal "equal TCs have no share" -body {
    rosc::zero_tc_share 100 100
} -returnCodes error -result {rosc: equal TCs of 100 have no zero-TC share}

# CODE MARGIN
test rosc-code-11-low "a code 11 from the bottom fails" -body {
    rosc::code_inside 11.0 8 12
} -result 0

test rosc-code-12-low "a code 12 inside the bottom passes" -body {
    rosc::code_inside 12.0 8 12
} -result 1

test rosc-code-11-high "a code 11 from the top fails" -body {
    rosc::code_inside 244.0 8 12
} -result 0

test rosc-code-12-high "a code 12 inside the top passes" -body {
    rosc::code_inside 243.0 8 12
} -result 1

test rosc-trim-code-hand "the code of a capacitance against a hand calculation" -body {
    # a step of 14.05 + 1.6 - 1.0 fF, so 100 steps above code 0 are 1,465 fF more
    set trim {bits 8 base 10 unit 2.5 fixed 38.5e-15}
    set zero [rosc::ramp_capacitance $trim 14.05e-15 0]
    format %.3f [rosc::trim_code $trim 14.05e-15 [expr {$zero + 1465e-15}]]
} -result 100.000

test rosc-ramp-capacitance-hand "code 0 holds the base, the fixed part and every floating unit" -body {
    # 38.5 + 10 x 15.65 + 255 x 1.0 = 450.0 fF
    format %.1f [expr {[rosc::ramp_capacitance {bits 8 base 10 unit 2.5 fixed 38.5e-15} 14.05e-15 0] * 1e15}]
} -result 450.0

test rosc-ramp-capacitance-schematic "the schematic's code 0 holds the base and the converter's gate only" -body {
    # 38.5 - 15 fF of node wiring + 10 x 14.05 = 164.0 fF
    format %.1f [expr {[rosc::ramp_capacitance {bits 8 base 10 unit 2.5 fixed 38.5e-15} 14.05e-15 0 schematic] * 1e15}]
} -result 164.0

test rosc-trim-code-schematic "a code on the schematic steps by the unit alone" -body {
    set trim {bits 8 base 10 unit 2.5 fixed 38.5e-15}
    set zero [rosc::ramp_capacitance $trim 14.05e-15 0 schematic]
    format %.3f [rosc::trim_code $trim 14.05e-15 [expr {$zero + 1405e-15}] schematic]
} -result 100.000

# 3.6 pF with 2.5 um units of 14.045 fF: with no base the extracted code is
# (3600 - 40 - 255 x 1.0) / 14.645 = 225.7, inside the margin, but the
# schematic's is (3600 - 25) / 14.045 = 254.5. The first base whose count
# fills a grid and holds 243 less the 3.6 codes of the fixed part's error is
# 20, at (3600 - 25 - 20 x 14.045) / 14.045 = 234.5.
test rosc-trim-schematic "a code that fits the extracted netlist but not the schematic moves the base" -setup {
    set saved $rosc::settings
} -body {
    dict set rosc::settings cap_units {2.5}
    dict set rosc::settings cap_bits {8}
    set cards {nom {ca 2e-15 dw 0.15} low {ca 1.77e-15 dw 0.055} high {ca 2.23e-15 dw 0.245}}
    set trim [rosc::size_trim [synthetic_design] $cards [dict create {tt card} [dict create capacitance 3.6e-12]] 40e-15 0.009]
    list [dict get $trim base] [format %.1f [dict get $trim codes {tt card} schematic]] \
        [format %.1f [dict get $trim codes {tt card} extracted]]
} -cleanup {
    set rosc::settings $saved
} -result {20 234.5 204.3}

# DRIFT SLOPE
# With V_GS flat in temperature f goes as 1 / R, so one code moves the drift
# at 85 C by about minus the TC step times 58 K. The step itself comes from
# the resistors' TC at codes 0 and 63.
test rosc-drift-slope-hand "the drift slope at 85 C against the TC step, card view" -body {
    set design [synthetic_design]
    set calibration [rosc::calibrate $design [dict get $design corners tt] card]
    set slope [lindex [rosc::drift_slope $design [dict get $design corners tt] card $calibration] end]
    set model [dict get $design model]
    set segments [dict get $design segments]
    set step [expr {([rosc::resistance_tc $model $segments 63 tt nom card] - [rosc::resistance_tc $model $segments 0 tt nom card]) / 63.0}]
    set hand [expr {-$step * 1e-6 * 58 * 100}]
    list [expr {$slope < 0}] [expr {abs($slope / $hand - 1) < 0.1}]
} -result {1 1}

# TC CODE
test rosc-tc-code-inside "an exact code of 63.4 rounds to 63 with no note" -body {
    rosc::tc_code {apply {{temp code} {expr {exp(($temp - 27) * (63.4 - $code) * 1e-5)}}}} {16 48} 63
} -match glob -result {63 63.4* {}}

test rosc-tc-code-past-top "an exact code of 63.6 is clamped to 63 with a note" -body {
    rosc::tc_code {apply {{temp code} {expr {exp(($temp - 27) * (63.6 - $code) * 1e-5)}}}} {16 48} 63
} -match glob -result {63 63.6* {clamped from 63.6}}

test rosc-tc-code-past-bottom "an exact code of -0.6 is clamped to 0 with a note" -body {
    rosc::tc_code {apply {{temp code} {expr {exp(($temp - 27) * (-0.6 - $code) * 1e-5)}}}} {16 48} 63
} -match glob -result {0 -0.6* {clamped from -0.6}}

test rosc-tc-code-flat "a TC code that moves nothing stops the calibration" -body {
    rosc::tc_code {apply {{temp code} {expr {1.0}}}} {16 48} 63
} -returnCodes error -result {rosc: the TC code does not move the frequency's TC}

# CONVERTER FACTOR
# At the factor the code is clamped at 63 and R(T) r(T) moves by the row
# at one end, with r = 1 - c T ln k and c = n k / q / V_GS1, so that
# ln k = (1 - p) / (c (T - p T27)) with p = r(T) / r(T27)
test rosc-converter-factor-hand "the widening that drifts 1.95 % after a clamped calibration" -body {
    set design [synthetic_design]
    set factor [rosc::converter_factor $design [dict get $design corners tt] ngspice 1.95]
    set model [dict get $design model]
    set segments [dict get $design segments]
    set c [expr {$slope_factor * $kelvin_volts / 0.5}]
    set r27 [rosc::resistance $model $segments 63 tt nom 27 ngspice]
    set hands {}
    foreach temp {-40 85} sign {-1 1} {
        set ratio [expr {$r27 / [rosc::resistance $model $segments 63 tt nom $temp ngspice] / (1 + $sign * 0.0195)}]
        set kelvin [expr {$temp + 273.15}]
        lappend hands [expr {exp((1 - $ratio) / ($c * ($kelvin - $ratio * 300.15)))}]
    }
    set hand [tcl::mathfunc::min {*}[lmap value $hands {expr {$value > 1 ? $value : 1e9}}]]
    list [expr {abs($factor / $hand - 1) < 0.01}] [dict get [rosc::calibrate $design [dict get $design corners tt] ngspice $factor] code]
} -result {1 63}

test rosc-converter-outside "a widening outside the runs stops the interpolation" -body {
    rosc::converter_vgs [synthetic_runs] tt 27 13
} -returnCodes error -result {rosc: a widening of 13 lies outside the runs' 1 to 12}

# UNITS
# The converter's four units, the widened replicas of whole unit counts
test rosc-converter-run "a widening that a replica ran is that replica's V_GS, and one between runs is interpolated" -body {
    # 5 units lie between the runs of 4 and 6: t = ln(5/4) / ln(6/4) = 0.55034,
    # so 0.50 - 0.03 x 0.55034 = 0.48349
    set runs {tt {27 {vgsu4 0.50 vgsu6 0.47 vgsu8 0.45}}}
    list [rosc::converter_vgs $runs tt 27 1.5] [format %.5f [rosc::converter_vgs $runs tt 27 1.25]]
} -result {0.47 0.48349}

test rosc-units-missing "a part without units is one unit" -body {
    list [rosc::units {model nfet_01v8 w 0.42 l 4}] [rosc::units {model nfet_01v8 w 0.5 l 4 units 4}]
} -result {1 4}

test rosc-instance-units "a device of four units is four instances on the same nodes, one without units a single one" -body {
    list [rosc::instance mn1 "d1 x 0 0" {model nfet_01v8 w 0.5 l 4 units 4}] \
        [rosc::instance mn7 "cl cl 0 0" {model nfet_01v8 w 0.42 l 4}] \
        [rosc::instance mk6 "g6 g6 0 0" {model nfet_01v8 w 0.5 l 4 units 4} 6]
} -result [list [join {
    {xmn1_1 d1 x 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4}
    {xmn1_2 d1 x 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4}
    {xmn1_3 d1 x 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4}
    {xmn1_4 d1 x 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4}} \n] {xmn7 cl cl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4} [join [lmap unit {1 2 3 4 5 6} {
    string cat "xmk6_$unit g6 g6 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4"
}] \n]]

test rosc-device-figures "gm sums over the units and V_DSAT is the first unit's" -body {
    set part {model pfet_01v8_lvt w 20 l 16 units 2}
    list [rosc::whole_device mp0 $part gm] [rosc::unit_device mp0 $part vdsat] [rosc::whole_device mn7 {model nfet_01v8 w 0.42 l 4} cgg]
} -result [list {@m.xmp0_1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xmp0_2.msky130_fd_pr__pfet_01v8_lvt[gm]} \
    {@m.xmp0_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]} {@m.xmn7.msky130_fd_pr__nfet_01v8[cgg]}]

test rosc-decks-units "the analysis decks write every matched device as its units and carry no m=" -body {
    set decks [list [rosc::mos_deck /kit tt] [rosc::mismatch_deck /kit] [rosc::comparator_deck /kit tt {27 1e-7} 2.8e-12]]
    set counts [lmap {deck pattern} [list [lindex $decks 0] {^xmn1_\d } [lindex $decks 0] {^xmk24_\d+ } \
        [lindex $decks 1] {^xa0_\d } [lindex $decks 2] {^xmni_\d } [lindex $decks 2] {^xmpl_\d }] {
        llength [lsearch -all -regexp [split $deck \n] $pattern]
    }]
    list $counts [lsearch -all -regexp [split [join $decks \n] \n] {(?i)\sm\s*=}]
} -result {{4 24 4 4 2} {}}

test rosc-stricter-orders "the view of the larger widening in both orders of views and of values" -body {
    list [rosc::stricter {ngspice 6.38 card 5.18}] [rosc::stricter {card 5.18 ngspice 6.38}] \
        [rosc::stricter {ngspice 5.18 card 6.38}] [rosc::stricter {card 6.38 ngspice 5.18}]
} -result {ngspice ngspice card card}

test rosc-stricter-empty "no widening stops the pick" -body {
    rosc::stricter {}
} -returnCodes error -result {rosc: no view gives a converter widening}

# The least even count at or above 4 times the factor
test rosc-drawn-units "a widening just past an even count takes the next one" -body {
    lmap factor {5.5 5.501 6.0 6.001} {rosc::drawn_units $factor}
} -result {22 24 24 26}

test rosc-drawn-units-outside "a widening past the last replica stops the sizing" -body {
    rosc::drawn_units 12.01
} -returnCodes error -result {rosc: a converter of 50 units, the least that draws a widening of 12.010, has no replica run}

test rosc-fault-drift-short "a drawn fault whose drift falls just short of the target stops the analysis" -body {
    rosc::check_fault_drift 24 ngspice {-1.70 0.00 1.949} 1.95
} -returnCodes error -result {rosc: a converter of 24 units drifts 1.949 % at worst in the ngspice view, less than the 1.95 % that the fault needs}

test rosc-fault-drift-short-negative "a drawn fault whose drift falls short on the cold side stops the analysis" -body {
    rosc::check_fault_drift 24 card {-1.949 0.00 1.2} 1.95
} -returnCodes error -result {rosc: a converter of 24 units drifts -1.949 % at worst in the card view, less than the 1.95 % that the fault needs}

test rosc-fault-drift-caught "a drawn fault just past the target in either direction passes" -body {
    list [rosc::check_fault_drift 24 ngspice {-1.70 0.00 1.951} 1.95] [rosc::check_fault_drift 24 card {-1.951 0.00 1.70} 1.95]
} -result {{} {}}

test rosc-fault-code-low "a fault code just below the range stops the analysis" -body {
    rosc::check_fault_code 26 ngspice schematic -0.1 8
} -returnCodes error -result {rosc: a converter of 26 units needs CTRIM -0.1 on the schematic netlist in the ngspice view, outside 0 to 255}

test rosc-fault-code-high "a fault code just above the range stops the analysis" -body {
    rosc::check_fault_code 26 card extracted 255.1 8
} -returnCodes error -result {rosc: a converter of 26 units needs CTRIM 255.1 on the extracted netlist in the card view, outside 0 to 255}

test rosc-fault-code-ends "fault codes at both ends of the range pass" -body {
    list [rosc::check_fault_code 26 ngspice extracted 0 8] [rosc::check_fault_code 26 ngspice extracted 255 8]
} -result {{} {}}

# HEADROOM AND CURRENT
test rosc-headroom-hand "margins of the cascode leg at 85 C against a hand calculation" -body {
    set values {vgs1 0.5 vdsat1 0.06 d1 1.1 vdsat2 0.07 vsg0 0.2 vdsat0 0.07 vsgc 0.19 vdsatc 0.07
        vsdo 0.2 vdsato 0.07 vclamp 0.52 vdsat7 0.06 vgsu4 0.5 vgsu8 0.47 vcmp 0.5}
    set rows [rosc::headroom [dict create fs [dict create 85 $values]] fs 85 1.62]
    # 4 kT/q at 85 C is 0.1234 V, above every V_DSAT given
    set table [dict create]
    foreach row $rows {
        dict set table [lindex $row 0] [format %.3f [lindex $row 2]] [format %.3f [lindex $row 4]]
    }
    list [dict get $table MP0] [dict get $table MPCB] [dict get $table MNC] [dict get $table MN2] [dict get $table MPRC]
} -result {{0.200 0.077} {0.190 0.067} {1.230 1.107} {0.920 0.797} {0.920 0.797}}

test rosc-current-hand "seven branches of V_GS1 / R, two latch loads and the leak" -body {
    # 7 x 0.5 V / 5 Mohm + 2 x 90 nA + 20 nA = 0.9 uA
    format %.3f [expr {[rosc::supply_current {runs {tt {27 {vgs1 0.5 load 9e-8 startup 2e-8}}} total 5e6}] * 1e6}]
} -result 0.900

# WORST, LEAST AND SMALLEST
test rosc-worst-first "the worst of unequal values, largest first" -body {
    rosc::worst {-1.34 1.21 0.5}
} -result -1.34

test rosc-worst-last "the worst of unequal values, largest last" -body {
    rosc::worst {1.21 0.5 -1.34}
} -result -1.34

test rosc-worst-positive "a positive value beats a smaller negative one in both orders" -body {
    list [rosc::worst {1.4 -1.3}] [rosc::worst {-1.3 1.4}]
} -result {1.4 1.4}

test rosc-worst-empty "no values stop the pick" -body {
    rosc::worst {}
} -returnCodes error -result {rosc: no values to pick the worst of}

test rosc-least-margin-orders "the least headroom margin in both orders" -body {
    set a {{tt 27 1.8} {{MN1 core 1.1 0.05 1.05} {MP0 reference 0.4 0.05 0.35}}}
    set b {{fs 85 1.62} {{MN1 core 1.0 0.07 0.93} {MP0 reference 0.19 0.07 0.061}}}
    list [rosc::least_margin [dict create {*}$a {*}$b]] [rosc::least_margin [dict create {*}$b {*}$a]]
} -result {{MP0 {fs 85 1.62} 0.061} {MP0 {fs 85 1.62} 0.061}}

test rosc-least-margin-empty "an empty headroom table stops the pick" -body {
    rosc::least_margin {}
} -returnCodes error -result {rosc: the headroom table is empty}

test rosc-span-orders "the largest departure from 27 C in both orders" -body {
    list [rosc::span {-40 27 85} {1.02 1.0 0.99}] [rosc::span {-40 27 85} {0.99 1.0 1.02}]
} -result {2.0000000000000018 2.0000000000000018}

test rosc-trim-smallest "the smallest array is picked in either order of units" -setup {
    set saved $rosc::settings
} -body {
    set design [synthetic_design]
    set cards {nom {ca 2e-15 dw 0.15} low {ca 1.77e-15 dw 0.055} high {ca 2.23e-15 dw 0.245}}
    set calibrations [dict create {tt card} [dict create capacitance 2.8e-12]]
    set picks {}
    foreach units {{2.5 3.0 3.5} {3.5 3.0 2.5}} {
        dict set rosc::settings cap_units $units
        dict set rosc::settings cap_bits {8}
        set trim [rosc::size_trim $design $cards $calibrations 40e-15 0.009]
        lappend picks [dict get $trim unit] [dict get $trim base]
    }
    list [lindex $picks 0] [expr {[lindex $picks 0] == [lindex $picks 2] && [lindex $picks 1] == [lindex $picks 3]}]
} -cleanup {
    set rosc::settings $saved
} -result {2.5 1}

# BAD INPUT
test rosc-missing-card "a missing capacitor card stops the analysis" -setup {
    set pdk [rosc_pdk rosc_pdk parameters_cap_high.spice ""]
    file delete [file join $pdk sky130A libs.tech combined continuous parameters_cap_high.spice]
} -body {
    rosc::cap_cards $pdk
} -cleanup {
    removeDirectory rosc_pdk
} -returnCodes error -match glob -result {resmodel: model file */parameters_cap_high.spice is missing}

test rosc-garbled-card "a garbled MIM coefficient stops the analysis" -setup {
    set pdk [rosc_pdk rosc_pdk parameters_cap_low.spice {/sw_cap_mim_ca/s/2e-15+/two+/}]
} -body {
    rosc::cap_cards $pdk
} -cleanup {
    removeDirectory rosc_pdk
} -returnCodes error -match glob -result {resmodel: cannot read sw_cap_mim_ca in */parameters_cap_low.spice}

test rosc-missing-run "a corner with no MOS run stops the frequency" -body {
    set design [synthetic_design]
    rosc::corner_frequency $design {name ss_hh process ss res high cap high} 27 0 2.8e-12 card
} -returnCodes error -result {rosc: the ss run has no vgsu4 at 27 C}

test rosc-missing-log "a missing run log stops the reader" -body {
    rosc::read_values [file join [temporaryDirectory] nothing.log]
} -returnCodes error -match glob -result {rosc: the run log */nothing.log is missing}

test rosc-garbled-value "a value that is not a number stops the reader" -body {
    rosc::read_values [write_log garbled.log "R 27 vgs1 0.5435\nR 27 gm1 nan\n"]
} -returnCodes error -match glob -result {rosc: */garbled.log line 2 cannot be read: 'R 27 gm1 nan'}

test rosc-garbled-line "a cut line stops the reader" -body {
    rosc::read_values [write_log cut.log "R 27 vgs1 0.5435\nR 85 vgs1\n"]
} -returnCodes error -match glob -result {rosc: */cut.log line 2 cannot be read: 'R 85 vgs1'}

test rosc-empty-log "a log with no values stops the reader" -body {
    rosc::read_values [write_log empty.log "Error: no such model\n"]
} -returnCodes error -match glob -result {rosc: */empty.log holds no values}

test rosc-read-values "a clean log reads by temperature" -body {
    rosc::read_values [write_log clean.log "Circuit: replicas\nR -40 vgs1 5.96e-01\nR 27 vgs1 0.5435\n"]
} -result {-40 {vgs1 5.96e-01} 27 {vgs1 0.5435}}

# LIMITS
set rosc_cases [file join $root tests cases rosc]

test rosc-limits-committed "the committed limits give every locked corner" -body {
    set corners [rosc::locked_corners [file join $root signoff rosc.limits.toml]]
    list [dict keys $corners] [dict get $corners tt] [dict get $corners sf_hl]
} -result {{tt ss_hh ff_ll ff_hh ss_ll sf_hl fs_lh} {name tt process tt res nom cap nom} {name sf_hl process sf res high cap low}}

test rosc-limits-small "typical, typ and a corner at -40 C and 1.62 V are read" -body {
    rosc::locked_corners [file join $rosc_cases small.toml]
} -result {tt {name tt process tt res nom cap nom} ss_hh {name ss_hh process ss res nom cap high} ff_ll {name ff_ll process ff res low cap nom}}

foreach {name message} {
    no_corners      {has no corners}
    no_process      {corner ss_hh has no process}
    process_unknown {corner ss_hh process 'mm' is none of tt, ss, ff, sf and fs}
    res_medium      {corner ss_hh res 'medium' is none of typ, typical, high and low}
    cap_nom         {corner ss_hh cap 'nom' is none of typ, typical, high and low}
    vdd_word        {corner tt vdd 'high' is no number}
    no_temp         {corner tt has no temp}
    no_name         {corner 2 has no name}
    name_spaced     {corner 2 name 'ss hh' is no word}
    twice           {names corner tt twice}
    no_tt           {has no corner tt, at which the analysis sizes the converter fault and the budget}
} {
    test rosc-limits-[string map {_ -} $name] "limits with the fault $name stop the analysis and name the file" -body {
        rosc::locked_corners [file join $rosc_cases $name.toml]
    } -returnCodes error -match glob -result "rosc: */tests/cases/rosc/$name.toml $message"
}

test rosc-limits-garbled "a limits line that is no TOML stops the reader with the file and line" -body {
    rosc::locked_corners [file join $rosc_cases garbled.toml]
} -returnCodes error -match glob -result {toml: */tests/cases/rosc/garbled.toml line 6: *}

test rosc-limits-missing "a missing limits file stops the reader" -body {
    rosc::locked_corners [file join $rosc_cases absent.toml]
} -returnCodes error -match glob -result {toml: cannot read */tests/cases/rosc/absent.toml}

# OUTPUT
# Folders named outright under build, because tcltest's default temporary
# directory is the working directory when the file runs alone
set rosc_scratch [file join $root build tests rosc]
file delete -force $rosc_scratch
file mkdir $rosc_scratch

test rosc-output-fresh "a fresh output folder gets both folders and gives both paths" -body {
    set folder [file join $rosc_scratch fresh]
    set paths [rosc::output_paths $folder]
    list [expr {$paths eq [list [file join $folder blocks gt_rosc parameters.tcl] [file join $folder doc rosc_analysis.md]]}] \
        [file isdirectory [file join $folder blocks gt_rosc]] [file isdirectory [file join $folder doc]]
} -result {1 1 1}

test rosc-output-file "an output that is a file stops the analysis" -setup {
    set folder [file join $rosc_scratch plain]
    close [open $folder w]
} -body {
    rosc::output_paths $folder
} -returnCodes error -match glob -result {rosc: the output */plain is no folder}

test rosc-output-blocked "an output whose blocks is a file stops the analysis" -setup {
    set folder [file join $rosc_scratch blocked]
    file mkdir $folder
    close [open [file join $folder blocks] w]
} -body {
    rosc::output_paths $folder
} -returnCodes error -match glob -result {rosc: cannot write */blocked/blocks/gt_rosc/parameters.tcl}

test rosc-output-report-folder "a folder where the report goes stops the analysis" -setup {
    set folder [file join $rosc_scratch report_folder]
    file mkdir [file join $folder doc rosc_analysis.md]
} -body {
    rosc::output_paths $folder
} -returnCodes error -match glob -result {rosc: cannot write */report_folder/doc/rosc_analysis.md}

test rosc-output-written "the closing line names the files written, not the committed ones" -body {
    set folder [file join $rosc_scratch written]
    lassign [rosc::output_paths $folder] parameters report
    set line [rosc::write_files [list $parameters "set gt_rosc {}\n" $report "# report\n"]]
    list [expr {$line eq "rosc: wrote $parameters and $report"}] [string match "$folder/*" $parameters] \
        [string match "$folder/*" $report] [file size $parameters] [file size $report]
} -result {1 1 1 15 9}

# COMMAND
# A root that holds copies of the analysis, links to the tools and the
# package, and the given limits. Its PDK_ROOT is an empty folder, so that a
# check that let the analysis through would stop at the model cards.
proc rosc_root {name limits} {
    set folder [file join $::rosc_scratch $name]
    file mkdir [file join $folder analysis] [file join $folder signoff] [file join $folder pdk]
    foreach file {rosc.tcl resmodel.tcl} {
        file copy [file join $::root analysis $file] [file join $folder analysis]
    }
    foreach link {tools tcl} {
        file link -symbolic [file join $folder $link] [file join $::root $link]
    }
    file copy $limits [file join $folder signoff rosc.limits.toml]
    return $folder
}

# Exit status, stderr and whether a run folder was made
proc rosc_command {folder args} {
    set command [list env PDK_ROOT=[file join $folder pdk] tclsh [file join $folder analysis rosc.tcl] {*}$args]
    if {[catch {exec {*}$command} message options]} {
        set result [list [lindex [dict get $options -errorcode] end] $message]
    } else {
        set result [list 0 $message]
    }
    return [list {*}$result [file exists [file join $folder build analysis rosc]]]
}

test rosc-command-limits "a corner with res medium stops the command before any run" -body {
    rosc_command [rosc_root command_limits [file join $rosc_cases res_medium.toml]]
} -match glob -result {1 {rosc: */command_limits/signoff/rosc.limits.toml corner ss_hh res 'medium' is none of typ, typical, high and low} 0}

test rosc-command-process "a corner without a process stops the command before any run" -body {
    rosc_command [rosc_root command_process [file join $rosc_cases no_process.toml]]
} -match glob -result {1 {rosc: */command_process/signoff/rosc.limits.toml corner ss_hh has no process} 0}

test rosc-command-output "an output that is a file stops the command before any run" -setup {
    set folder [rosc_root command_output [file join $root signoff rosc.limits.toml]]
    close [open [file join $folder taken] w]
} -body {
    rosc_command $folder --output [file join $folder taken]
} -match glob -result {1 {rosc: the output */command_output/taken is no folder} 0}

file delete -force $rosc_scratch
cleanupTests
