set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root analysis resmodel.tcl]
source [file join $root tools toml.tcl]
lappend auto_path [file join $root tcl]
package require glacialtick

namespace eval rosc {
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}

    # Targets and the first choices that the runs below check. Sizes in um,
    # w of one unit, and units as the layout draws them.
    variable settings {
        frequency 32768 bias_current 100e-9 supplies {1.62 1.8 1.98}
        temperatures {-40 0 27 55 85} drift_temperatures {-40 0 27 55 85} mos_corners {tt ss ff sf fs}
        converter {model nfet_01v8 w 0.5 l 4 units 4}
        follower {model nfet_01v8 w 0.5 l 4 units 4}
        mirror {model pfet_01v8_lvt w 20 l 16 units 2}
        clamp {model nfet_01v8 w 0.42 l 4}
        reset {model nfet_01v8 w 0.42 l 0.15}
        latch_input {model nfet_01v8 w 0.42 l 4 units 4}
        latch_load {model pfet_01v8_lvt w 20 l 16 units 2}
        startup_leak {model pfet_01v8 w 0.55 l 20}
        widening_units {4 6 8 10 12 14 16 18 20 22 24 26 28 30 32 34 36 38 40 42 44 46 48}
        hpo_width 0.35 xpo_width 0.69 pairs 6 share_low 0.15 share_high 0.95
        hpo_base_length 60 xpo_base_length 90 xpo_group 8
        calibration_codes {16 48}
        cap_bits {6 7 8} cap_units {2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3 3.4 3.5 3.6 3.7 3.8 3.9 4.0}
        code_margin 12 lsb_limit 0.01 fixed_uncertainty 50e-15 drift_error 0.3
        wiring_to_top 1.6e-15 floating_unit 1.0e-15 ramp_fixed 15e-15
        mismatch_samples 40 mismatch_seed 11
    }

    # Devices that the schematic needs and the analysis does not size
    variable fixed_devices {
        startup_sense {model nfet_01v8 w 0.5 l 4 units 16}
        startup_inject {model nfet_01v8 w 0.42 l 4}
        logic_n {model nfet_01v8 w 0.42 l 0.15}
        logic_p {model pfet_01v8 w 0.42 l 0.15}
        buffer_n {model nfet_01v8 w 0.84 l 0.15}
        buffer_p {model pfet_01v8 w 1.68 l 0.15}
        latch_strong_n {model nfet_01v8 w 1.68 l 0.15}
        latch_strong_p {model pfet_01v8 w 1.68 l 0.15}
        latch_tip_n {model nfet_01v8 w 1 l 1}
        latch_tip_p {model pfet_01v8 w 1 l 1}
        reset_sense_n {model nfet_01v8 w 0.42 l 1}
        reset_sense_p {model pfet_01v8 w 1.68 l 0.15}
        tc_switch {model nfet_01v8 w 10 l 0.15}
        cap_switch {model nfet_01v8 w 0.42 l 0.15}
    }
}

# UNITS
# Units of a part, one where the part gives none
proc rosc::units {part} {
    if {![dict exists $part units]} {
        return 1
    }
    return [dict get $part units]
}

# NGSPICE RUNS
# A device of a part as its units, one line each on the same nodes. A count
# given overrides the part's, for the widened converters.
proc rosc::instance {name nodes part {count ""}} {
    if {$count eq ""} {
        set count [units $part]
    }
    set model sky130_fd_pr__[dict get $part model]
    set size "w=[dict get $part w] l=[dict get $part l]"
    return [join [lmap unit [glacialtick::unit_names $name $count] {string cat "x$unit $nodes $model $size"}] \n]
}

# A device figure read over its units. A current, conductance or
# capacitance is the sum over the units, and a voltage such as V_DSAT is
# the first unit's, since every unit sits at the same bias.
proc rosc::whole_device {name part key} {
    set vectors [lmap unit [glacialtick::unit_names $name [units $part]] {
        string cat "@m.x$unit.msky130_fd_pr__[dict get $part model]\[$key\]"
    }]
    return [join $vectors " + "]
}

proc rosc::unit_device {name part key} {
    return "@m.x[lindex [glacialtick::unit_names $name [units $part]] 0].msky130_fd_pr__[dict get $part model]\[$key\]"
}

# A deck of small replicas at one MOS corner, swept over temperature, each
# value echoed as "R TEMP KEY VALUE"
proc rosc::mos_deck {pdk_root corner} {
    variable settings
    dict with settings {}
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* gt_rosc analysis replicas at $corner" ".lib \"$library\" $corner" \
        ".param ib=$bias_current" "vdd vdd 0 1.8" "vmn2 vmn2 0 1.2"]

    # Core with ideal currents: the feed into MN1's drain and R's current out of X
    lappend lines "ifeed vdd d1 {ib}" [instance mn1 "d1 x 0 0" $converter] \
        [instance mn2 "vmn2 d1 x 0" $follower] "ir x 0 {ib}"
    # Reference diode over the cascode replica, which sets the cascode gates.
    # The cascodes sit in an n-well at VG, where their sources are, free of body effect.
    lappend lines [instance mp0 "vg vg vdd vdd" $mirror] [instance mpcb "vc vc vg vg" $mirror] "ic vc 0 {ib}"
    # An output copy into 0.5 V, and the uncascoded feed into a copy of D1
    lappend lines [instance mpo "n vg vdd vdd" $mirror] [instance mpoc "out vc n vg" $mirror] "vout out 0 0.5"
    lappend lines "e1 d1b 0 d1 0 1" [instance mp1 "d1b vg vdd vdd" $mirror]
    lappend lines "icl vdd cl {ib}" [instance mn7 "cl cl 0 0" $clamp]
    foreach count $widening_units {
        lappend lines "ik$count vdd g$count {ib}" [instance mk$count "g$count g$count 0 0" $converter $count]
    }
    lappend lines [instance mrst "dr 0 0 0" $reset] "vdr dr 0 0.6"

    # The latch load on a low output, and the start-up leak with its gates on X
    lappend lines [instance mpl "al vg vdd vdd" $latch_load] "val al 0 0.05"
    lappend lines [instance msl1 "s1 x vdd vdd" $startup_leak] [instance msl2 "s2 x s1 vdd" $startup_leak] \
        [instance msl3 "s3 x s2 vdd" $startup_leak] [instance msl4 "su x s3 vdd" $startup_leak] "vsu su 0 0"
    set gate_points {0 0.1 0.2 0.3 0.4 0.5 0.6}
    lappend lines "vdg dg 0 0.4"
    foreach index [lsearch -all $gate_points *] {
        lappend lines "vgc$index gc$index 0 [lindex $gate_points $index]" [instance mg$index "dg gc$index 0 0" $converter]
    }

    # READOUT
    # gm1 and cgg stand for the whole device, as sums over its units
    lappend lines ".control" "foreach t [join $temperatures]" "option temp=\$t" "op"
    set reads [list \
        vgs1 "v(x)" vdsat1 [unit_device mn1 $converter vdsat] gm1 [whole_device mn1 $converter gm] \
        d1 "v(d1)" vdsat2 [unit_device mn2 $follower vdsat] \
        vsg0 "1.8-v(vg)" vdsat0 "abs([unit_device mp0 $mirror vdsat])" \
        vsgc "v(vg)-v(vc)" vdsatc "abs([unit_device mpcb $mirror vdsat])" \
        vsdo "1.8-v(n)" copy "i(vout)/$bias_current" vdsato "abs([unit_device mpoc $mirror vdsat])" \
        feed "i(e1)/$bias_current" vclamp "v(cl)" vdsat7 [unit_device mn7 $clamp vdsat] \
        leak "-i(vdr)" load "i(val)" startup "i(vsu)"]
    foreach count $widening_units {
        lappend reads vgsu$count "v(g$count)"
    }
    foreach index [lsearch -all $gate_points *] {
        lappend reads cgg$index [whole_device mg$index $converter cgg]
    }
    foreach {key expression} $reads {
        lappend lines "let value = $expression" "echo \"R \$t $key \$&value\""
    }
    lappend lines "end" ".endc" ".end"
    return [join $lines \n]
}

# Mismatch of the converter pair and of a mirror copy, one run at tt_mm with a fixed seed
proc rosc::mismatch_deck {pdk_root} {
    variable settings
    dict with settings {}
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* gt_rosc analysis mismatch" ".lib \"$library\" tt_mm" ".option seed=$mismatch_seed" \
        ".param ib=$bias_current" "vdd vdd 0 1.8"]

    # Each device as its units, each unit with a draw of its own
    for {set i 0} {$i < $mismatch_samples} {incr i} {
        lappend lines "ia$i vdd a$i {ib}" [instance a$i "a$i a$i 0 0" $converter] \
            "ib$i vdd b$i {ib}" [instance b$i "b$i b$i 0 0" $converter]
        lappend lines "ip$i p$i 0 {ib}" [instance p$i "p$i p$i vdd vdd" $mirror] \
            [instance q$i "q$i p$i vdd vdd" $mirror] "vq$i q$i 0 0.6"
    }
    lappend lines ".control" "op"
    for {set i 0} {$i < $mismatch_samples} {incr i} {
        lappend lines "let value = (v(a$i) - v(b$i)) / v(a$i)" "echo \"R 27 vgs_pair$i \$&value\"" \
            "let value = i(vq$i) / $bias_current" "echo \"R 27 copy_pair$i \$&value\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The ramp, converter, comparator and latch input of one half at one MOS
# corner, each temperature at its own I_B, and the ramp's voltage when the
# latch input's output crosses VDD/2, echoed as "R TEMP vtrip VALUE"
proc rosc::comparator_deck {pdk_root corner currents capacitance} {
    variable settings
    variable fixed_devices
    dict with settings {}
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* gt_rosc analysis comparator at $corner" ".lib \"$library\" $corner" "vdd vdd 0 1.8"]

    # V_GS1 of the core at the same I_B, and the reference diode and the
    # cascode line fed by it
    lappend lines "ifeed vdd d1 {ib}" [instance mn1 "d1 x 0 0" $converter] \
        [instance mn2 "vdd d1 x 0" $follower] "ir x 0 {ib}"
    lappend lines [instance mp0 "vg vg vdd vdd" $mirror] "iref vg 0 {ib}" \
        [instance mpb "vb vb vdd vdd" $mirror] [instance mpcb "vc vc vb vb" $mirror] "ic vc 0 {ib}"

    # Ramp from 0 V, converter, comparator source, clamp and latch input with its load
    lappend lines [instance mpr "r vg vdd vdd" $mirror] [instance mprc "int vc r vg" $mirror] \
        "cramp int 0 $capacitance" [instance mpc "p vg vdd vdd" $mirror] [instance mpcc "cmp vc p vg" $mirror] \
        [instance mn3 "cmp int 0 0" $converter] [instance mn7 "cmp cmp 0 0" $clamp] \
        [instance mni "a cmp 0 0" $latch_input] [instance mpl "a vg vdd vdd" $latch_load]

    # The two gate inputs that A drives
    foreach index {1 2} {
        lappend lines [instance mla$index "0 a 0 0" [dict get $fixed_devices logic_n]] \
            [instance mlb$index "vdd a vdd vdd" [dict get $fixed_devices logic_p]]
    }
    lappend lines ".ic v(int)=0" ".param ib=$bias_current" ".control" "set num_threads=1"
    dict for {temp current} $currents {
        lappend lines "alterparam ib=$current" "reset" "option temp=$temp" "tran 10n 30u 0 10n" \
            "meas tran trip when v(a)=0.9 rise=1" "meas tran vtrip find v(int) at=trip" \
            "meas tran vcmp find v(cmp) at=trip" "meas tran vgs find v(x) at=trip" \
            "echo \"R $temp vtrip \$&vtrip\"" "echo \"R $temp vcmp \$&vcmp\"" "echo \"R $temp vgs1c \$&vgs\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Run one deck in its own folder, one thread, and read its values by temperature
proc rosc::run_deck {deck folder} {
    file mkdir $folder
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [file join $folder run.log]

    # Warnings go to a file of their own. In one file they can land inside a
    # value line where ngspice's buffered output breaks it.
    if {[catch {exec env OMP_NUM_THREADS=1 sh -c "cd '$folder' && ngspice -b run.sp > run.log 2> run.err"}]} {
        error "rosc: ngspice failed, see $log and [file join $folder run.err]"
    }
    return [read_values $log]
}

# Values of a run log, every "R" line a number or a stop that names it
proc rosc::read_values {log} {
    variable number
    if {![file readable $log]} {
        error "rosc: the run log $log is missing"
    }
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    set values [dict create]
    set index 0
    foreach line $lines {
        incr index
        if {![string match "R *" $line]} {
            continue
        }
        if {![regexp {^R (\S+) (\S+) (\S+)$} $line -> temp key value] || ![regexp $number $value] ||
                ![regexp $number $temp]} {
            error "rosc: $log line $index cannot be read: '$line'"
        }
        dict set values [expr {int(round($temp))}] $key $value
    }
    if {![dict size $values]} {
        error "rosc: $log holds no values"
    }
    return $values
}

# A value of a corner's run, or a stop that names what is missing
proc rosc::mos {runs corner temp key} {
    if {![dict exists $runs $corner $temp $key]} {
        error "rosc: the $corner run has no $key at $temp C"
    }
    return [dict get $runs $corner $temp $key]
}

# RESISTOR
# Length of a poly unit of one kind whose card value at 27 C and tt is a target,
# on the 5 nm grid
proc rosc::unit_length {model kind w target} {
    set low 0.5
    set high 2000.0
    if {[resmodel::resistance $model $kind $w $high tt nom 27] < $target} {
        error "rosc: a $kind unit of $w um cannot reach [format %.0f $target] ohm"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[resmodel::resistance $model $kind $w $middle tt nom 27] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {round($high * 200) / 200.0}]
}

# Segments of R from X to VSS: the high_po base, six pair halves of high_po,
# the same six of xhigh_po, the xhigh_po base. Pair i holds 2^i units of
# resistance a half. An xhigh_po half takes long units of xpo_group units
# each, or one unit of its whole resistance where it holds fewer, because
# every xhigh_po instance is a behavioural resistor in ngspice. 66 of them
# took two thirds of a run, and 21 still took half of the solver's
# instructions in a transient of the block.
proc rosc::resistor_design {model total} {
    variable settings
    dict with settings {}
    set unit [expr {($share_high - $share_low) / ((1 << $pairs) - 1) * $total}]
    set xpo_length [unit_length $model xpo $xpo_width $unit]
    set pair_unit [resmodel::resistance $model xpo $xpo_width $xpo_length tt nom 27]
    set hpo_length [unit_length $model hpo $hpo_width $pair_unit]

    # Bases of long units, their count rounded and their length set to the rest
    set bases {}
    foreach {kind share w longest} [list hpo $share_low $hpo_width $hpo_base_length xpo [expr {1 - $share_high}] $xpo_width $xpo_base_length] {
        set target [expr {$share * $total}]
        set count [expr {max(1, int(ceil($target / [resmodel::resistance $model $kind $w $longest tt nom 27])))}]
        lappend bases $kind [list $count $w [unit_length $model $kind $w [expr {$target / $count}]]]
    }
    set segments [list [list hpo {*}[dict get $bases hpo]]]
    for {set bit [expr {$pairs - 1}]} {$bit >= 0} {incr bit -1} {
        lappend segments [list hpo [expr {1 << $bit}] $hpo_width $hpo_length]
    }
    for {set bit 0} {$bit < $pairs} {incr bit} {
        set units [expr {min(1 << $bit, $xpo_group)}]
        set length [unit_length $model xpo $xpo_width [expr {$units * $pair_unit}]]
        lappend segments [list xpo [expr {(1 << $bit) / $units}] $xpo_width $length]
    }
    lappend segments [list xpo {*}[dict get $bases xpo]]
    return $segments
}

# R at a code, temperature, corner and view. Bit i of the code puts the
# high_po half of pair i in the path and bypasses its xhigh_po half.
proc rosc::resistance {model segments code mos res temp view} {
    variable settings
    set pairs [dict get $settings pairs]
    set total 0.0
    foreach segment $segments index [lsearch -all $segments *] {
        lassign $segment kind count w l
        if {$index >= 1 && $index <= 2 * $pairs} {
            set bit [expr {$index <= $pairs ? $pairs - $index : $index - $pairs - 1}]
            set high [expr {($code >> $bit) & 1}]
            if {($kind eq "hpo") != $high} {
                continue
            }
        }
        set total [expr {$total + $count * [resmodel::resistance $model $kind $w $l $mos $res $temp $view]}]
    }
    return $total
}

# First-order TC of R at 27 C in ppm/K
proc rosc::resistance_tc {model segments code mos res view} {
    set low [resistance $model $segments $code $mos $res 26 $view]
    set high [resistance $model $segments $code $mos $res 28 $view]
    set centre [resistance $model $segments $code $mos $res 27 $view]
    return [expr {($high - $low) / 2.0 / $centre * 1e6}]
}

# Share of high_po at which two TCs cancel, tc_high s + tc_low (1 - s) = 0
proc rosc::zero_tc_share {tc_high tc_low} {
    if {$tc_high == $tc_low} {
        error "rosc: equal TCs of $tc_high have no zero-TC share"
    }
    return [expr {-double($tc_low) / ($tc_high - $tc_low)}]
}

# CAPACITOR CARDS
# ca and dw of the MIM card at each capacitor corner
proc rosc::cap_cards {pdk_root} {
    set base [file join [resmodel::kit_folder $pdk_root] continuous]
    set cards [dict create]
    foreach corner {nom low high} {
        set path [file join $base parameters_cap_$corner.spice]
        set text [resmodel::read_text $path]
        dict set cards $corner [dict create ca [resmodel::corner_param $text sw_cap_mim_ca $path] \
            dw [expr {[resmodel::corner_param $text sw_cap_mim_dw $path] * 1e6}]]
    }
    return $cards
}

proc rosc::unit_capacitance {cards corner side} {
    set card [dict get $cards $corner]
    return [expr {[dict get $card ca] * ($side + [dict get $card dw]) ** 2}]
}

# FREQUENCY
# One half period is r R C, where the latch turns when the ramp is at
# r V_GS1. The comparator run gives r with the comparator's own delay in it.
proc rosc::frequency {resistance capacitance ratio} {
    return [expr {1.0 / (2.0 * $ratio * $resistance * $capacitance)}]
}

# Frequency of the design at a corner, temperature, TC code and capacitance
proc rosc::corner_frequency {design corner temp code capacitance view {widening 1}} {
    set runs [dict get $design runs]
    set mos [dict get $corner process]
    set res [dict get $corner res]
    set resistance [resistance [dict get $design model] [dict get $design segments] $code $mos $res $temp $view]
    return [frequency $resistance $capacitance [trip_ratio $runs $mos $temp $widening]]
}

# Ramp voltage at the trip against V_GS1 at the same current. A widened
# converter trips lower by the drop of its V_GS at I_B.
proc rosc::trip_ratio {runs mos temp widening} {
    set shift [expr {[converter_vgs $runs $mos $temp $widening] - [converter_vgs $runs $mos $temp 1]}]
    return [expr {([mos $runs $mos $temp vtrip] + $shift) / [mos $runs $mos $temp vgs1c]}]
}

# V_GS of the converter at I_B, widened by a factor, from the replica of
# that many units where one was run, else by log interpolation between the
# unit counts either side
proc rosc::converter_vgs {runs mos temp widening} {
    variable settings
    set counts [dict get $settings widening_units]
    set units [units [dict get $settings converter]]
    set count [expr {$widening * $units}]
    if {$count < [lindex $counts 0] - 1e-9 || $count > [lindex $counts end] + 1e-9} {
        error "rosc: a widening of $widening lies outside the runs' [number [expr {double([lindex $counts 0]) / $units}]] to [number [expr {double([lindex $counts end]) / $units}]]"
    }
    foreach run $counts {
        if {abs($count - $run) < 1e-9} {
            return [mos $runs $mos $temp vgsu$run]
        }
    }
    foreach low [lrange $counts 0 end-1] high [lrange $counts 1 end] {
        if {$count <= $high} {
            set a [mos $runs $mos $temp vgsu$low]
            set b [mos $runs $mos $temp vgsu$high]
            set t [expr {log($count / double($low)) / log(double($high) / $low)}]
            return [expr {$a + $t * ($b - $a)}]
        }
    }
}

# Least even unit count of a widened converter at or above a factor, which
# the group can draw about its centre
proc rosc::drawn_units {factor} {
    variable settings
    set units [units [dict get $settings converter]]
    set count [expr {2 * int(ceil($factor * $units / 2.0 - 1e-9))}]
    if {$count ni [dict get $settings widening_units]} {
        error "rosc: a converter of $count units, the least that draws a widening of [format %.3f $factor], has no replica run"
    }
    return $count
}

# CALIBRATION
# What the tester does: the frequency at -40 and 85 C at two codes, the code
# that makes them equal from the TC per code that they give, rounded and
# clamped to the range with a note
proc rosc::tc_code {measure codes top} {
    lassign $codes first second
    set tilt_first [expr {log([{*}$measure 85 $first] / [{*}$measure -40 $first])}]
    set tilt_second [expr {log([{*}$measure 85 $second] / [{*}$measure -40 $second])}]
    if {$tilt_second == $tilt_first} {
        error "rosc: the TC code does not move the frequency's TC"
    }
    set exact [expr {$first - $tilt_first * ($second - $first) / ($tilt_second - $tilt_first)}]
    set code [expr {int(round($exact))}]
    set note ""
    if {$code < 0 || $code > $top} {
        set note "clamped from [format %.1f $exact]"
        set code [expr {max(0, min($top, $code))}]
    }
    return [list $code $exact $note]
}

# Drift at each temperature against 27 C, in %
proc rosc::drift {measure code temperatures} {
    set centre [{*}$measure 27 $code]
    return [lmap temp $temperatures {expr {100.0 * ([{*}$measure $temp $code] / $centre - 1)}}]
}

# The value of largest magnitude, sign kept
proc rosc::worst {values} {
    if {![llength $values]} {
        error "rosc: no values to pick the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# CAPACITOR TRIM
# Ramp capacitance at a code. On the extracted netlist the units that are on
# count at their value plus their wiring to TOP, the units that are off by
# what a floating unit still adds, and the node by its other wiring. The
# schematic holds none of that wiring, only the converter's gate.
proc rosc::ramp_capacitance {trim unit_value code {netlist extracted}} {
    variable settings
    dict with settings {}
    set total [expr {(1 << [dict get $trim bits]) - 1}]
    set on [expr {[dict get $trim base] + $code}]
    if {$netlist eq "schematic"} {
        return [expr {[dict get $trim fixed] - $ramp_fixed + $on * $unit_value}]
    }
    return [expr {[dict get $trim fixed] + $on * ($unit_value + $wiring_to_top) + ($total - $code) * $floating_unit}]
}

# Capacitance that one code adds on a netlist
proc rosc::code_step {unit_value netlist} {
    variable settings
    if {$netlist eq "schematic"} {
        return $unit_value
    }
    return [expr {$unit_value + [dict get $settings wiring_to_top] - [dict get $settings floating_unit]}]
}

# Continuous code at which the ramp capacitance is a target
proc rosc::trim_code {trim unit_value capacitance {netlist extracted}} {
    set step [code_step $unit_value $netlist]
    return [expr {($capacitance - [ramp_capacitance $trim $unit_value 0 $netlist]) / $step}]
}

# Check that a code lies at least the margin inside both ends of the range
proc rosc::code_inside {code bits margin} {
    set top [expr {(1 << $bits) - 1}]
    return [expr {$code >= $margin && $code <= $top - $margin}]
}

# DESIGN
# Corners of the oscillator's locked limits by name, checked before any run.
# A missing res or cap reads as nominal, as the tt corner gives neither.
proc rosc::locked_corners {path} {
    variable settings
    variable number
    set limits [toml::read_file $path]
    if {![dict exists $limits corner]} {
        error "rosc: $path has no corners"
    }
    set names {typ nom typical nom high high low low}
    set processes [dict get $settings mos_corners]
    set corners [dict create]
    set index 0
    foreach corner [dict get $limits corner] {
        incr index
        if {![dict exists $corner name]} {
            error "rosc: $path corner $index has no name"
        }
        set name [dict get $corner name]
        if {![regexp {^\w+$} $name]} {
            error "rosc: $path corner $index name '$name' is no word"
        }
        if {[dict exists $corners $name]} {
            error "rosc: $path names corner $name twice"
        }
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "rosc: $path corner $name has no $key"
            }
        }
        set process [dict get $corner process]
        if {$process ni $processes} {
            error "rosc: $path corner $name process '$process' is none of [join [lrange $processes 0 end-1] {, }] and [lindex $processes end]"
        }
        foreach key {vdd temp} {
            if {![regexp $number [dict get $corner $key]]} {
                error "rosc: $path corner $name $key '[dict get $corner $key]' is no number"
            }
        }
        set entry [dict create name $name process $process]
        foreach key {res cap} {
            set value [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
            if {![dict exists $names $value]} {
                set known [dict keys $names]
                error "rosc: $path corner $name $key '$value' is none of [join [lrange $known 0 end-1] {, }] and [lindex $known end]"
            }
            dict set entry $key [dict get $names $value]
        }
        dict set corners $name $entry
    }
    if {![dict exists $corners tt]} {
        error "rosc: $path has no corner tt, at which the analysis sizes the converter fault and the budget"
    }
    return $corners
}

# Ramp capacitance that puts a corner on the target at 27 C, the delay's own
# dependence on it settled by iteration
proc rosc::needed_capacitance {design corner code view {widening 1}} {
    variable settings
    set target [dict get $settings frequency]
    set capacitance [dict get $design nominal_capacitance]
    for {set step 0} {$step < 30} {incr step} {
        set f [corner_frequency $design $corner 27 $code $capacitance $view $widening]
        set capacitance [expr {$capacitance * $f / $target}]
    }
    return $capacitance
}

# Change of each temperature's drift for one TC code, from the codes either
# side of a calibration's code, one side at an end of the range
proc rosc::drift_slope {design corner view calibration} {
    variable settings
    set top [expr {(1 << [dict get $settings pairs]) - 1}]
    set code [dict get $calibration code]
    set below [expr {max(0, $code - 1)}]
    set above [expr {min($top, $code + 1)}]
    set measure [list rosc::measured $design $corner [dict get $calibration capacitance] $view 1]
    set temperatures [dict get $settings drift_temperatures]
    return [lmap low [drift $measure $below $temperatures] high [drift $measure $above $temperatures] {
        expr {($high - $low) / ($above - $below)}
    }]
}

# TC code, trim capacitance and drift of a corner in a view
proc rosc::calibrate {design corner view {widening 1}} {
    variable settings
    set top [expr {(1 << [dict get $settings pairs]) - 1}]
    set capacitance [dict get $design nominal_capacitance]
    set measure [list rosc::measured $design $corner $capacitance $view $widening]
    lassign [tc_code $measure [dict get $settings calibration_codes] $top] code exact note
    set capacitance [needed_capacitance $design $corner $code $view $widening]
    set measure [list rosc::measured $design $corner $capacitance $view $widening]
    set drift [drift $measure $code [dict get $settings drift_temperatures]]
    return [dict create code $code exact $exact note $note capacitance $capacitance drift $drift]
}

proc rosc::measured {design corner capacitance view widening temp code} {
    return [corner_frequency $design $corner $temp $code $capacitance $view $widening]
}

# Average gate capacitance of the converter over the ramp, 0 to V_GS1, at tt
proc rosc::converter_gate {runs} {
    set points {0 0.1 0.2 0.3 0.4 0.5 0.6}
    set top [mos $runs tt 27 vgs1]
    set charge 0.0
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] index [lsearch -all [lrange $points 1 end] *] {
        if {$low >= $top} {
            break
        }
        set a [mos $runs tt 27 cgg$index]
        set b [mos $runs tt 27 cgg[expr {$index + 1}]]
        set end [expr {min($high, $top)}]
        set charge [expr {$charge + ($end - $low) * ($a + $b) / 2.0}]
    }
    return [expr {$charge / $top}]
}

# Capacitor trim: the smallest array, over bit counts, unit sizes and the
# bases that the generator accepts, that holds every corner's code in both
# views at least the margin inside the range, with room for 3 sigma of
# mismatch, and an LSB within the limit where the capacitance is least. The
# codes must hold on the schematic and on the extracted netlist, so that the
# calibration trims both.
proc rosc::size_trim {design cards calibrations fixed sigma} {
    variable settings
    dict with settings {}
    set best {}
    foreach bits $cap_bits {
        set top [expr {(1 << $bits) - 1}]
        foreach side $cap_units {
            for {set base 0} {$base <= 1024} {incr base 2} {
                if {[glacialtick::cap_grid_of [expr {$base + $top}]] eq ""} {
                    continue
                }
                set trim [dict create bits $bits base $base unit $side fixed $fixed]
                set codes [dict create]
                set fits 1
                set lsb 0.0
                dict for {key calibration} $calibrations {
                    lassign $key name view
                    set corner [dict get $design corners $name]
                    set value [unit_capacitance $cards [dict get $corner cap] $side]
                    set needed [dict get $calibration capacitance]
                    foreach netlist {extracted schematic} {
                        set code [trim_code $trim $value $needed $netlist]
                        set step [code_step $value $netlist]
                        set spread [expr {3.0 * $sigma * $needed / $step}]
                        set lsb [expr {max($lsb, $step / $needed)}]
                        dict set codes $key $netlist $code

                        # The fixed part is an estimate until extraction, so the code must hold either way
                        set shift [expr {$fixed_uncertainty / $step}]
                        foreach moved [list [expr {$code - $shift}] [expr {$code + $shift}]] {
                            if {![code_inside $moved $bits $code_margin] || $moved - $spread < 0 || $moved + $spread > $top} {
                                set fits 0
                            }
                        }
                    }
                    if {!$fits} {
                        break
                    }
                }
                if {!$fits || $lsb > $lsb_limit} {
                    continue
                }
                # Five rows keep the steps within the DNL row (doc/caparray.md), so they come first
                lassign [glacialtick::cap_grid_of [expr {$base + $top}]] rows columns
                set area [expr {($rows + 2) * ($side + 1.48) * ($columns + 2) * ($side + 1.94)}]
                set rank [list [expr {$rows != 5}] $area]
                if {$best eq "" || [lindex $rank 0] < [lindex [dict get $best rank] 0] ||
                        ([lindex $rank 0] == [lindex [dict get $best rank] 0] && $area < [dict get $best area])} {
                    set best [dict create bits $bits base $base unit $side fixed $fixed codes $codes lsb $lsb area $area \
                        rows $rows columns $columns rank $rank]
                }
            }
        }
    }
    if {$best eq ""} {
        error "rosc: no capacitor trim among the bits, units and bases tried holds every corner's code"
    }
    return $best
}

# Converter widening at which the drift after a clamped calibration at tt
# exceeds the row by the factor asked for, in one view
proc rosc::converter_factor {design corner view target} {
    variable settings
    set counts [dict get $settings widening_units]
    set units [units [dict get $settings converter]]
    set worst_at {{widening} {
        upvar design design corner corner view view
        expr {abs([rosc::worst [dict get [rosc::calibrate $design $corner $view $widening] drift]])}
    }}
    set low [expr {double([lindex $counts 0]) / $units}]
    set high [expr {double([lindex $counts end]) / $units}]
    if {[apply $worst_at $high] < $target} {
        error "rosc: a converter of [lindex $counts end] units drifts less than $target %"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[apply $worst_at $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# The view that needs the larger widening, the first of equal ones
proc rosc::stricter {factors} {
    set strict ""
    dict for {view factor} $factors {
        if {$strict eq "" || $factor > [dict get $factors $strict]} {
            set strict $view
        }
    }
    if {$strict eq ""} {
        error "rosc: no view gives a converter widening"
    }
    return $strict
}

# The drawn fault must still trip the row after its clamped calibration
proc rosc::check_fault_drift {count view drift target} {
    set worst [worst $drift]
    if {abs($worst) < $target} {
        error "rosc: a converter of $count units drifts [format %.3f $worst] % at worst in the $view view, less than the $target % that the fault needs"
    }
}

# The faulty part must still trim, so its CTRIM code lies inside the range
proc rosc::check_fault_code {count view netlist code bits} {
    set top [expr {(1 << $bits) - 1}]
    if {$code < 0 || $code > $top} {
        error "rosc: a converter of $count units needs CTRIM [format %.1f $code] on the $netlist netlist in the $view view, outside 0 to $top"
    }
}

# HEADROOM
# V_DS - V_DSAT of every device from the runs' node voltages. In weak
# inversion a device saturates at about 4 kT/q, which the model's V_DSAT
# there falls short of, so the larger of the two is taken.
proc rosc::headroom {runs mos temp vdd} {
    set floor [expr {4 * 1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    foreach key {vgs1 vdsat1 d1 vdsat2 vsg0 vdsat0 vsgc vdsatc vsdo vdsato vclamp vdsat7} {
        set $key [mos $runs $mos $temp $key]
    }
    set vg [expr {$vdd - $vsg0}]
    set vc [expr {$vg - $vsgc}]
    set converter [converter_vgs $runs $mos $temp 1]
    set rows [list \
        MN1 "bias core, gate X" $d1 $vdsat1 \
        MN2 "bias core follower, source X" [expr {$vg - $vgs1}] $vdsat2 \
        MP0 "PMOS reference diode, gate VG" $vsg0 $vdsat0 \
        MP1 "feed into MN1's drain" [expr {$vdd - $d1}] $vdsat0 \
        MPCB "cascode replica diode, gate VC" $vsgc $vdsatc \
        MNC "cascode leg sink, copy of MN1" $vc $vdsat1 \
        MPR "ramp and comparator sources" $vsdo $vdsat0 \
        MPRC "ramp cascode at the trip point" [expr {$vg - $converter}] $vdsato \
        MPCC "comparator cascode at the clamp" [expr {$vg - $vclamp}] $vdsato \
        MN3 "converter at the trip point" [mos $runs $mos $temp vcmp] $vdsat1 \
        MN7 "clamp diode" $vclamp $vdsat7]
    set table {}
    foreach {device role vds vdsat} $rows {
        lappend table [list $device $role $vds $vdsat [expr {$vds - max($vdsat, $floor)}]]
    }
    return $table
}

# Device, point and margin of the least margin over the table's points
proc rosc::least_margin {headroom} {
    set least {}
    dict for {point rows} $headroom {
        foreach row $rows {
            set margin [lindex $row 4]
            if {$least eq "" || $margin < [lindex $least 2]} {
                set least [list [lindex $row 0] $point $margin]
            }
        }
    }
    if {$least eq ""} {
        error "rosc: the headroom table is empty"
    }
    return $least
}

# DRIFT BUDGET
# Each term's share of the drift left after the calibration at -40 and 85 C,
# at tt, in %
proc rosc::budget {design view} {
    variable settings
    set corner [dict get $design corners tt]
    set runs [dict get $design runs]
    set temps [dict get $settings drift_temperatures]
    set calibration [calibrate $design $corner $view]
    set code [dict get $calibration code]
    set capacitance [dict get $calibration capacitance]
    set model [dict get $design model]
    set segments [dict get $design segments]

    # Where the calibration clamps, nothing removes a term's slope, so each
    # counts whole; elsewhere only its departure from the chord counts
    set clamped [expr {[dict get $calibration note] ne ""}]
    set share [expr {$clamped ? "rosc::span" : "rosc::chord_residual"}]

    # Resistors alone at the calibration's exact code, kept in the range
    set exact [expr {max(0.0, min(63.0, [dict get $calibration exact]))}]
    set low [expr {int(floor($exact))}]
    set fraction [expr {$exact - $low}]
    set alone {}
    foreach temp $temps {
        set a [resistance $model $segments $low tt nom $temp $view]
        set b [resistance $model $segments [expr {min(63, $low + 1)}] tt nom $temp $view]
        lappend alone [expr {1.0 / ($a + $fraction * ($b - $a))}]
    }
    set resistors [span $temps $alone]

    # One TC step across the calibration's span, where the code is not clamped
    set step [expr {abs([resistance_tc $model $segments 1 tt nom $view] - [resistance_tc $model $segments 0 tt nom $view])}]
    set quantization [expr {$clamped ? 0.0 : $step / 2.0 * 62.5e-4}]

    # The comparator's trip against V_GS1, its delay included
    set trip_term [$share $temps [lmap temp $temps {expr {1.0 / [trip_ratio $runs tt $temp 1]}}]]

    # Mirror copies and the feed, whose error enters through V_GS1's slope alone
    set mirror [$share $temps [lmap temp $temps {mos $runs tt $temp copy}]]
    set slope [expr {[mos $runs tt 27 vgs1] * [mos $runs tt 27 gm1] / [dict get $settings bias_current]}]
    set feed [expr {[$share $temps [lmap temp $temps {mos $runs tt $temp feed}]] / $slope}]

    # Reset switch leakage at 85 C and ff against the ramp current
    set leakage [expr {100.0 * [mos $runs ff 85 leak] / [dict get $settings bias_current]}]
    set terms [list "resistors at the calibrated code" $resistors "one TC step" $quantization "comparator trip" $trip_term \
        "mirror copies" $mirror "feed into MN1" $feed "leakage at 85 C" $leakage]
    set total 0.0
    foreach {name value} $terms {
        set total [expr {$total + abs($value)}]
    }
    return [dict create terms $terms total $total clamped $clamped drift [dict get $calibration drift]]
}

# Largest departure in % of values over temperature from their value at 27 C
proc rosc::span {temps values} {
    set centre [lindex $values [lsearch -exact $temps 27]]
    return [worst [lmap value $values {expr {100.0 * ($value / $centre - 1)}}]]
}

# Largest departure in % of values over temperature from the chord through
# their ends, each against its value at 27 C
proc rosc::chord_residual {temps values} {
    set first [lindex $values 0]
    set last [lindex $values end]
    set t0 [lindex $temps 0]
    set t1 [lindex $temps end]
    set centre [lindex $values [lsearch -exact $temps 27]]
    set worst 0.0
    foreach temp $temps value $values {
        set chord [expr {$first + ($last - $first) * ($temp - $t0) / double($t1 - $t0)}]
        set residual [expr {100.0 * ($value - $chord) / $centre}]
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    return $worst
}

# SUPPLY CURRENT
# At tt and 27 C: seven branches of I_B (the core's two, the cascode leg, two
# ramps and two comparator sources), the two latch loads, which conduct while
# their outputs are low, and the start-up leak
proc rosc::supply_current {design} {
    set runs [dict get $design runs]
    set current [expr {[mos $runs tt 27 vgs1] / [dict get $design total]}]
    return [expr {7 * $current + 2 * [mos $runs tt 27 load] + [mos $runs tt 27 startup]}]
}

# ANALYSIS
proc rosc::analyse {corners pdk_root folder} {
    variable settings
    set model [resmodel::load $pdk_root]
    set cards [cap_cards $pdk_root]
    set runs [dict create]
    foreach corner [dict get $settings mos_corners] {
        dict set runs $corner [run_deck [mos_deck $pdk_root $corner] [file join $folder $corner]]
    }
    set mismatch [dict get [run_deck [mismatch_deck $pdk_root] [file join $folder mismatch]] 27]
    set pairs [lmap {key value} $mismatch {expr {[string match vgs_pair* $key] ? $value : [continue]}}]
    set copies [lmap {key value} $mismatch {expr {[string match copy_pair* $key] ? $value : [continue]}}]
    set sigma_vgs [deviation $pairs]
    set sigma_copy [expr {[deviation $copies] / [mean $copies]}]
    set sigma [expr {sqrt($sigma_vgs ** 2 + $sigma_copy ** 2)}]

    # R from V_GS1 at tt and 27 C, and the ramp capacitance for the target
    set total [expr {[mos $runs tt 27 vgs1] / [dict get $settings bias_current]}]
    set segments [resistor_design $model $total]
    set total [resistance $model $segments 0 tt nom 27 card]
    set nominal_capacitance [expr {1.0 / (2.0 * [dict get $settings frequency] * $total)}]

    # The comparator at each MOS corner, each temperature at its I_B at mid code
    foreach corner [dict get $settings mos_corners] {
        set currents [dict create]
        foreach temp [dict get $settings temperatures] {
            dict set currents $temp [expr {[mos $runs $corner $temp vgs1] / [resistance $model $segments 32 tt nom $temp card]}]
        }
        set deck [comparator_deck $pdk_root $corner $currents $nominal_capacitance]
        dict for {temp values} [run_deck $deck [file join $folder comparator_$corner]] {
            dict for {key value} $values {
                dict set runs $corner $temp $key $value
            }
        }
    }
    set design [dict create model $model segments $segments runs $runs corners $corners total $total \
        nominal_capacitance $nominal_capacitance]

    # Calibration of every corner in both views, then the trim that holds them
    set calibrations [dict create]
    dict for {name corner} $corners {
        foreach view {card ngspice} {
            set calibration [calibrate $design $corner $view]
            dict set calibration slope [drift_slope $design $corner $view $calibration]
            dict set calibrations [list $name $view] $calibration
        }
    }
    set gate [converter_gate $runs]
    set trim [size_trim $design $cards $calibrations [expr {$gate + [dict get $settings ramp_fixed]}] $sigma]

    # Converter fault at tt: the least widening that trips the row in each
    # view, drawn as the least even unit count above the stricter of the two
    set target [expr {1.5 * 1.3}]
    set tt [dict get $corners tt]
    set factors [dict create]
    foreach view {ngspice card} {
        dict set factors $view [converter_factor $design $tt $view $target]
    }
    set strict [stricter $factors]
    set fault_units [drawn_units [dict get $factors $strict]]
    set units [units [dict get $settings converter]]
    set factor [expr {double($fault_units) / $units}]

    # The even count below, which falls short of the target, for the report
    set below [expr {$fault_units - 2}]
    set short [expr {$below < $units ? "" : [worst [dict get [calibrate $design $tt $strict [expr {double($below) / $units}]] drift]]}]

    # The drawn fault again: its shift at 27 C, its drift in both views and its codes on both netlists
    set nominal [dict get $calibrations {tt ngspice}]
    set shifted [corner_frequency $design $tt 27 [dict get $nominal code] [dict get $nominal capacitance] ngspice $factor]
    set faults [dict create]
    set fault_codes [dict create]
    set unit_value [unit_capacitance $cards nom [dict get $trim unit]]
    foreach view {ngspice card} {
        set fault [calibrate $design $tt $view $factor]
        check_fault_drift $fault_units $view [dict get $fault drift] $target
        dict set faults $view $fault
        foreach netlist {extracted schematic} {
            set code [trim_code $trim $unit_value [dict get $fault capacitance] $netlist]
            check_fault_code $fault_units $view $netlist $code [dict get $trim bits]
            dict set fault_codes $view $netlist $code
        }
    }

    # Headroom, budget and current
    set headroom [dict create]
    foreach point {{tt 27 1.8} {ss -40 1.62} {sf -40 1.62} {fs 85 1.62} {ff 85 1.62}} {
        dict set headroom $point [headroom $runs {*}$point]
    }
    set budgets [dict create]
    foreach view {card ngspice} {
        dict set budgets $view [budget $design $view]
    }
    dict set design tc_steps [lmap view {card ngspice} {
        expr {([resistance_tc $model $segments 63 tt nom $view] - [resistance_tc $model $segments 0 tt nom $view]) / 63.0}
    }]
    set shares [lmap code {0 63} {share $model $segments $code}]
    dict set design zero_share [zero_tc_share [resmodel::tc_ppm $model hpo {*}[lrange [lindex $segments 1] 2 3] tt nom] \
        [resmodel::tc_ppm $model xpo {*}[lrange [lindex $segments end-1] 2 3] tt nom]]
    return [dict create design [dict remove $design model] cards $cards calibrations $calibrations trim $trim \
        gate $gate sigma [dict create vgs $sigma_vgs copy $sigma_copy total $sigma] factors $factors factor $factor \
        fault_units $fault_units fault_strict $strict fault_short $short fault_shift [expr {100.0 * ($shifted / [dict get $settings frequency] - 1)}] \
        fault_codes $fault_codes faults $faults headroom $headroom budgets $budgets shares $shares \
        current [supply_current $design]]
}

proc rosc::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc rosc::deviation {values} {
    set centre [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Share of high_po in R at a TC code, at 27 C and tt on the cards
proc rosc::share {model segments code} {
    set all [resistance $model $segments $code tt nom 27 card]
    set high 0.0
    foreach segment [lrange $segments 0 [dict get $rosc::settings pairs]] index [lsearch -all [lrange $segments 0 [dict get $rosc::settings pairs]] *] {
        lassign $segment kind count w l
        if {$index > 0 && !(($code >> ([dict get $rosc::settings pairs] - $index)) & 1)} {
            continue
        }
        set high [expr {$high + $count * [resmodel::resistance $model hpo $w $l tt nom 27 card]}]
    }
    return [expr {$high / $all}]
}

# OUTPUT
# The files that the analysis writes under a folder. Their folders are made
# before any run, so that a folder that cannot take them stops the analysis
# at once.
proc rosc::output_paths {folder} {
    if {[file exists $folder] && ![file isdirectory $folder]} {
        error "rosc: the output $folder is no folder"
    }
    set paths [list [file join $folder blocks gt_rosc parameters.tcl] [file join $folder doc rosc_analysis.md]]
    foreach path $paths {
        set parent [file dirname $path]
        if {[catch {file mkdir $parent}] || ![file writable $parent] || [file isdirectory $path]} {
            error "rosc: cannot write $path"
        }
    }
    return $paths
}

# Each path and its text, and the line that names what was written
proc rosc::write_files {files} {
    dict for {path text} $files {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return "rosc: wrote [join [dict keys $files] { and }]"
}

proc rosc::number {value {digits 4}} {
    return [format %.${digits}g $value]
}

# The parameters that the schematic and the layout read
proc rosc::parameters_text {result} {
    variable settings
    set design [dict get $result design]
    set trim [dict get $result trim]
    set converter [dict get $settings converter]
    set codes {}
    dict for {key calibration} [dict get $result calibrations] {
        lassign $key name view
        dict set codes $name $view [list tctrim [dict get $calibration code] \
            ctrim [expr {int(round([dict get $trim codes $key extracted]))}]]
    }
    set lines [list "# Generated by analysis/rosc.tcl from the kit's model cards and its own ngspice runs, not hand-written." \
        "# Lengths and widths in um, currents in A, resistance in ohm, capacitance in F." "set gt_rosc \{"]
    foreach {key value} [list \
        frequency [dict get $settings frequency] \
        bias_current [dict get $settings bias_current] \
        resistance [number [dict get $design total] 7] \
        ramp_capacitance [number [dict get $design nominal_capacitance] 5]] {
        lappend lines "    $key $value"
    }
    lappend lines "    devices \{"
    foreach part {converter follower mirror clamp reset latch_input latch_load startup_leak} {
        lappend lines "        $part \{[dict get $settings $part]\}"
    }
    dict for {part device} $rosc::fixed_devices {
        lappend lines "        $part \{$device\}"
    }
    lappend lines "        converter_widened \{[dict replace $converter units [dict get $result fault_units]]\}" "    \}"
    lappend lines "    resistor \{" "        pairs [dict get $settings pairs]" "        segments \{"
    foreach segment [dict get $design segments] {
        lappend lines "            \{$segment\}"
    }
    lappend lines "        \}" "    \}"
    lappend lines "    capacitor \{bits [dict get $trim bits] base [dict get $trim base] unit [dict get $trim unit]\}"
    lappend lines "    converter_factor [number [dict get $result factor] 4]" "    calibration_codes \{[dict get $settings calibration_codes]\}"
    lappend lines "    codes \{"
    dict for {name views} $codes {
        lappend lines "        $name \{$views\}"
    }
    lappend lines "    \}"

    # Drift at each temperature against 27 C, in %, at those codes, and its
    # change for one TC code, so that a bench can move the prediction to the
    # code that its calibration finds
    lappend lines "    drift_error [dict get $settings drift_error]"
    lappend lines {*}[temperature_block $result drift drift] {*}[temperature_block $result drift_slope slope]
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# A block of parameters.tcl with one value of each calibration's KEY at
# every drift temperature, by corner and view
proc rosc::temperature_block {result name key} {
    variable settings
    set table [dict create]
    dict for {pair calibration} [dict get $result calibrations] {
        lassign $pair corner view
        set values {}
        foreach temp [dict get $settings drift_temperatures] value [dict get $calibration $key] {
            lappend values $temp [format %.4f $value]
        }
        dict set table $corner $view $values
    }
    set lines [list "    $name \{"]
    dict for {corner views} $table {
        lappend lines "        $corner \{$views\}"
    }
    lappend lines "    \}"
    return $lines
}

# The report, a table for each part of the analysis
proc rosc::report_text {result command} {
    variable settings
    set design [dict get $result design]
    set runs [dict get $design runs]
    set trim [dict get $result trim]
    set cards [dict get $result cards]
    set lines {}
    lappend lines "# gt_rosc hand analysis" "" \
        "Generated by `$command`, from the kit's model cards and the ngspice runs that it makes in build/analysis/rosc. The design note on the circuit is doc/rosc_design.md." ""

    lappend lines "## Devices" "" "The matched devices as the layout draws them, each a row or group of equal units. The schematic repeats each unit as an instance of its own, and every run below simulates the units." "" \
        "| Part | Devices | Model | Unit W/L, um | Units | W of the device, um |" "|---|---|---|---|---|---|"
    set converter [dict get $settings converter]
    foreach {part devices device} [list \
        converter "MN1, MN3, MN4, MNC" $converter \
        follower MN2 [dict get $settings follower] \
        startup_sense MNSS [dict get $rosc::fixed_devices startup_sense] \
        mirror "MP0, MP1, MPB, MPCB, MPR1, MPRC1, MPC1, MPCC1 and half 2's" [dict get $settings mirror] \
        latch_load "MPL1, MPL2" [dict get $settings latch_load] \
        clamp "MN7, MN8" [dict get $settings clamp] \
        latch_input "MNI1, MNI2" [dict get $settings latch_input] \
        converter_widened "MN3 and MN4 in the converter fault" [dict replace $converter units [dict get $result fault_units]]] {
        set count [units $device]
        lappend lines "| $part | $devices | [dict get $device model] | [dict get $device w]/[dict get $device l] | $count | [number [expr {$count * [dict get $device w]}] 4] |"
    }

    lappend lines "" "## Bias and resistor" "" "| Quantity | Value |" "|---|---|"
    foreach {name value} [list \
        "I_B" "[number [expr {[dict get $settings bias_current] * 1e9}] 4] nA" \
        "V_GS1 at tt and 27 C" "[number [mos $runs tt 27 vgs1] 4] V" \
        "R = R_P + R_N at 27 C and tt, on the cards" "[number [expr {[dict get $design total] / 1e6}] 5] Mohm" \
        "high_po share at TC code 0 and 63" "[format %.3f [lindex [dict get $result shares] 0]] and [format %.3f [lindex [dict get $result shares] 1]]" \
        "high_po share at the cards' zero TC" [format %.3f [dict get $design zero_share]] \
        "TC step a code, card view" "[format %.2f [lindex [dict get $design tc_steps] 0]] ppm/K" \
        "TC step a code, ngspice view" "[format %.2f [lindex [dict get $design tc_steps] 1]] ppm/K" \
        "TC range over the 64 codes, card and ngspice" "[format %.0f [expr {63 * [lindex [dict get $design tc_steps] 0]}]] and [format %.0f [expr {63 * [lindex [dict get $design tc_steps] 1]}]] ppm/K" \
        "MP1's feed into MN1's drain against I_B at tt and 27 C" [format %.4f [mos $runs tt 27 feed]] \
        "I_B / (gm1 V_GS1) at tt and 27 C, the share of a feed error that reaches V_GS1" [format %.3f [expr {[dict get $settings bias_current] / ([mos $runs tt 27 gm1] * [mos $runs tt 27 vgs1])}]] \
        "1 / (2 R f), the ramp capacitance for a trip at V_GS1" "[number [expr {[dict get $design nominal_capacitance] * 1e12}] 4] pF" \
        "C_RAMP at tt in the card view, with the comparator's trip and the parasitics" "[number [expr {[dict get [dict get $result calibrations] {tt card} capacitance] * 1e12}] 4] pF"] {
        lappend lines "| $name | $value |"
    }
    lappend lines "" "The string runs from X to VSS in this order. Bit i of TCTRIM keeps the high_po half of pair i in the path and bypasses its xhigh_po half." ""
    lappend lines "| Segment | Kind | Units | w, um | l, um | R each at 27 C and tt, ohm |" "|---|---|---|---|---|---|"
    set pairs [dict get $settings pairs]
    foreach segment [dict get $design segments] index [lsearch -all [dict get $design segments] *] {
        lassign $segment kind count w l
        if {$index == 0} {
            set name "R_P base"
        } elseif {$index <= $pairs} {
            set name "pair [expr {$pairs - $index}], high_po half"
        } elseif {$index <= 2 * $pairs} {
            set name "pair [expr {$index - $pairs - 1}], xhigh_po half"
        } else {
            set name "R_N base"
        }
        lappend lines "| $name | $kind | $count | $w | $l | [format %.0f [resmodel::resistance [dict get $result model] $kind $w $l tt nom 27 card]] |"
    }

    lappend lines "" "## Capacitor trim" "" "| Quantity | Value |" "|---|---|"
    set nominal_unit [unit_capacitance $cards nom [dict get $trim unit]]
    foreach {name value} [list \
        "CTRIM bits" [dict get $trim bits] \
        "unit side" "[dict get $trim unit] um, [number [expr {$nominal_unit * 1e15}] 4] fF on the nominal card" \
        "base units" [dict get $trim base] \
        "grid" "[dict get $trim rows] by [dict get $trim columns]" \
        "converter gate, average over the ramp" "[number [expr {[dict get $result gate] * 1e15}] 3] fF" \
        "other fixed ramp capacitance" "[number [expr {[dict get $settings ramp_fixed] * 1e15}] 3] fF" \
        "error of the fixed part that every code must stand, either way" "[number [expr {[dict get $settings fixed_uncertainty] * 1e15}] 3] fF" \
        "largest LSB against the ramp capacitance" "[format %.3f [expr {100 * [dict get $trim lsb]}]] %" \
        "mismatch, sigma of V_GS3 / V_GS1" "[format %.3f [expr {100 * [dict get $result sigma vgs]}]] %" \
        "mismatch, sigma of a mirror copy" "[format %.3f [expr {100 * [dict get $result sigma copy]}]] %" \
        "mismatch, sigma of the period" "[format %.3f [expr {100 * [dict get $result sigma total]}]] %"] {
        lappend lines "| $name | $value |"
    }
    lappend lines "" "Predicted codes of every locked corner. Each CTRIM code must lie [dict get $settings code_margin] codes inside 0 to [expr {(1 << [dict get $trim bits]) - 1}] on the extracted netlist, whose wiring the analysis estimates, and on the schematic, which has none. On both it must hold with the fixed part off by its error either way, and stay inside the range with 3 sigma of mismatch added." ""
    lappend lines "| Corner | View | TCTRIM | Note | Ramp capacitance, pF | CTRIM, extracted | CTRIM, schematic |" "|---|---|---|---|---|---|---|"
    dict for {key calibration} [dict get $result calibrations] {
        lassign $key name view
        lappend lines "| $name | $view | [dict get $calibration code] | [expr {[dict get $calibration note] eq "" ? "" : [dict get $calibration note]}] | [format %.4f [expr {[dict get $calibration capacitance] * 1e12}]] | [format %.1f [dict get $trim codes $key extracted]] | [format %.1f [dict get $trim codes $key schematic]] |"
    }

    lappend lines "" "## Drift after the calibration at -40 and 85 C" "" \
        "Trimmed frequency against its value at 27 C, in %, at 1.8 V. The comparator's run gives the ramp voltage at which the latch turns, so its trip and delay are in these figures. The drift bench must land within [dict get $settings drift_error] % of each figure, the error that the analysis states for leaving out the rest of the circuit." "" \
        "| Corner | View | [join [lmap temp [dict get $settings drift_temperatures] {string cat "$temp C"}] { | }] |" \
        "|---|---|[string repeat ---| [llength [dict get $settings drift_temperatures]]]"
    dict for {key calibration} [dict get $result calibrations] {
        lappend lines "| [join $key { | }] | [join [lmap value [dict get $calibration drift] {format %.3f $value}] { | }] |"
    }

    lappend lines "" "## Drift budget at tt" "" "Each term's share of the drift in %. Where the calibration clamps its code, a term's whole span counts, else its departure from the chord through -40 and 85 C." ""
    lappend lines "| Term | Card view | ngspice view |" "|---|---|---|"
    set card [dict get $result budgets card]
    set ngspice [dict get $result budgets ngspice]
    foreach {name value} [dict get $card terms] {
        lappend lines "| $name | [format %.3f $value] | [format %.3f [dict get [dict get $ngspice terms] $name]] |"
    }
    lappend lines "| sum of magnitudes, against 1.5 | [format %.3f [dict get $card total]] | [format %.3f [dict get $ngspice total]] |"

    lappend lines "" "## Converter fault" "" "| Quantity | Value |" "|---|---|"
    set converter [dict get $settings converter]
    foreach {name value} [list \
        "least widening whose drift after a clamped calibration reaches 1.95 % at tt, ngspice view" [format %.3f [dict get $result factors ngspice]] \
        "the same in the card view" [format %.3f [dict get $result factors card]] \
        "MN3 and MN4 of the fault, the least even unit count above the larger" "[dict get $result fault_units] units of [dict get $converter w]/[dict get $converter l], [number [dict get $result factor] 4] times MN1" \
        "worst drift of [expr {[dict get $result fault_units] - 2}] units, the even count below, [dict get $result fault_strict] view" [expr {[dict get $result fault_short] eq "" ? "none drawn" : "[format %.3f [dict get $result fault_short]] %"}] \
        "frequency shift at 27 C before trimming, ngspice view" "[format %.2f [dict get $result fault_shift]] %"] {
        lappend lines "| $name | $value |"
    }
    lappend lines "" "The fault as drawn, trimmed at tt in each view. Each CTRIM code must lie inside 0 to [expr {(1 << [dict get $trim bits]) - 1}], and each view's drift must reach 1.95 %." "" \
        "| View | TCTRIM | CTRIM, extracted | CTRIM, schematic | [join [lmap temp [dict get $settings drift_temperatures] {string cat "$temp C"}] { | }] |" \
        "|---|---|---|---|[string repeat ---| [llength [dict get $settings drift_temperatures]]]"
    foreach view {ngspice card} {
        set fault [dict get $result faults $view]
        set code [dict get $fault code]
        if {[dict get $fault note] ne ""} {
            append code " [dict get $fault note]"
        }
        lappend lines "| $view | $code | [format %.1f [dict get $result fault_codes $view extracted]] | [format %.1f [dict get $result fault_codes $view schematic]] | [join [lmap value [dict get $fault drift] {format %.3f $value}] { | }] |"
    }

    lassign [least_margin [dict get $result headroom]] device point margin
    lappend lines "" "## Headroom" "" "V_DS - V_DSAT of every device, where V_DSAT is the larger of the model's and 4 kT/q, in V. MN4 and MN8 mirror MN3 and MN7 in the other half. The least margin is [format %.3f $margin] V, of $device at [lindex $point 0], [lindex $point 1] C and [lindex $point 2] V."
    dict for {point rows} [dict get $result headroom] {
        lassign $point mos temp vdd
        lappend lines "" "### $mos, $temp C, $vdd V" "" "| Device | Role | V_DS | V_DSAT | Margin |" "|---|---|---|---|---|"
        foreach row $rows {
            lassign $row device role vds vdsat margin
            lappend lines "| $device | $role | [format %.3f $vds] | [format %.3f $vdsat] | [format %.3f $margin] |"
        }
    }

    lappend lines "" "## Supply current" "" \
        "Seven branches of I_B, two latch loads and the start-up leak of [format %.1f [expr {[mos $runs tt 27 startup] * 1e9}]] nA at tt and 27 C: [format %.3f [expr {[dict get $result current] * 1e6}]] uA, against the row's 1.5 uA." ""
    lappend lines "## Operating points" "" "Replicas at I_B, in V, and the trip ratio r, the ramp voltage at which the latch turns against V_GS1 at the same current." "" \
        "| Corner | Temperature, C | V_GS1 | V_GS2 over V_X | V_SG of the reference | V_SG of the cascode | clamp | r |" "|---|---|---|---|---|---|---|---|"
    foreach mos [dict get $settings mos_corners] {
        foreach temp {-40 27 85} {
            lappend lines "| $mos | $temp | [format %.3f [mos $runs $mos $temp vgs1]] | [format %.3f [expr {[mos $runs $mos $temp d1] - [mos $runs $mos $temp vgs1]}]] | [format %.3f [mos $runs $mos $temp vsg0]] | [format %.3f [mos $runs $mos $temp vsgc]] | [format %.3f [mos $runs $mos $temp vclamp]] | [format %.4f [trip_ratio $runs $mos $temp 1]] |"
        }
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set output $root
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--output"} {
        set output [file normalize [lindex $argv 1]]
    } elseif {[llength $argv] != 0} {
        puts stderr "usage: tclsh analysis/rosc.tcl \[--output FOLDER\]"
        exit 2
    }
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "rosc: PDK_ROOT is not set"
        exit 1
    }
    if {[catch {
        set corners [rosc::locked_corners [file join $root signoff rosc.limits.toml]]
        lassign [rosc::output_paths $output] parameters report
        set result [rosc::analyse $corners $env(PDK_ROOT) [file join $root build analysis rosc]]
        dict set result model [resmodel::load $env(PDK_ROOT)]
        set written [rosc::write_files [list $parameters [rosc::parameters_text $result] \
            $report [rosc::report_text $result "tclsh analysis/rosc.tcl"]]]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $written
}
