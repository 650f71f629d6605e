package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches rosc_formula.tcl]

# The helpers keep to a namespace, since every test file runs at global level
namespace eval formula_test {
    variable cases [file join $::root tests cases rosc_formula]
    variable script [file join $::root benches rosc_formula.tcl]
    variable folder [tcltest::makeDirectory formula_files]
}

proc formula_test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc formula_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# FIXTURES
# The tt header as signoff writes it, with this machine's kit
proc formula_test::header {} {
    variable cases
    variable folder
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    return [write_text [file join $folder header.spice] \
        [string map [list @COMBINED@ $combined] [read_text [file join $cases header_tt.spice]]]]
}

# A fixture with pieces replaced, each of which must stand in it once
proc formula_test::variant {name replacements {fixture cells.spice}} {
    variable cases
    variable folder
    set text [read_text [file join $cases $fixture]]
    foreach {old new} $replacements {
        set first [string first $old $text]
        if {$first < 0 || [string first $old $text [expr {$first + 1}]] >= 0} {
            error "$fixture does not hold '$old' once"
        }
        set text [string replace $text $first [expr {$first + [string length $old] - 1}] $new]
    }
    return [write_text [file join $folder $name] $text]
}

# The fixture netlist cut short after the line that starts with a text
proc formula_test::cut {name start} {
    variable cases
    variable folder
    set lines [split [read_text [file join $cases cells.spice]] \n]
    set last [lsearch -glob $lines "$start*"]
    return [write_text [file join $folder $name] [join [lrange $lines 0 $last] \n]]
}

# The script at tt in a run folder of its own, as the trim bench calls it.
# A setting given as {} is unset.
proc formula_test::run {netlist arguments {environment {}}} {
    variable script
    set folder [makeDirectory formula_run]
    set settings [dict merge [dict create SIGNOFF_DIR $folder SIGNOFF_HEADER [header] SIGNOFF_PROCESS tt \
        SIGNOFF_RES typ SIGNOFF_CAP typ SIGNOFF_VDD 1.8 PDK_ROOT $::env(PDK_ROOT)] $environment]
    set unset {}
    set set {}
    dict for {key value} $settings {
        if {$value eq ""} {
            lappend unset -u $key
        } else {
            lappend set $key=$value
        }
    }
    set status [catch {exec env {*}$unset {*}$set tclsh $script {*}$arguments $netlist 2>@1} output]
    removeDirectory formula_run
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc formula_test::figures {output} {
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc formula_test::near {value expected {tolerance 1e-3}} {
    return [expr {abs($value / $expected - 1.0) < $tolerance}]
}

# HAND CALCULATION
# The cards at tt, nom and 27 C in the ngspice view, lengths in um.
#
# high_po 0.35: weff = 0.35 - 0.001 - 0.0672 (0.69 - 0.35) = 0.326152
#   head = 345.8312 / (0.326152 + 0.1558) = 717.5636 ohm
#   body TC from 30 C: 1 - 3 x 0.514e-3 + 9 x 0.122e-5 = 0.998469
#   body = 325 x 0.998469 / 0.326152 = 994.9423 ohm per um of l + 0.247
# xhigh_po 0.69: weff = 0.69 - 0.056 = 0.634
#   head = 188.2 / (0.634 + 1.41) x (1 - 2 x 4.3e-4 - 4 x 1.3e-5) = 91.9904 ohm, two per unit
#   body = 2000 / 0.634 = 3154.5741 ohm per um of l - 0.0592, without TC in this view
#
# A path of n_h high_po units, L_h long in all, and n_x xhigh_po units, L_x long, is
#   R = 717.5636 n_h + 994.9423 (L_h + 0.247 n_h) + 183.9808 n_x + 3154.5741 (L_x - 0.0592 n_x)
#
# TCTRIM 0 leaves the base high_po of 100 and every xhigh_po, 8 units of 345:
#   R = 717.5636 + 994.9423 x 100.247 + 183.9808 x 8 + 3154.5741 x 344.5264 = 1.188763 Mohm
# TCTRIM 63 takes every high_po, 8 units of 1360, and the base xhigh_po of 30:
#   R = 717.5636 x 8 + 994.9423 x 1361.976 + 183.9808 + 3154.5741 x 29.9408 = 1.455462 Mohm
#
# The MIM card at nom has ca = 2e-15 F/um2 and dw = 0.15, so a 10 x 8 unit is
#   2e-15 x 10.15 x 8.15 = 165.445 fF
# CTRIM 5 = 101 ties the base of 2, group 0 of 1 and group 2 of 4: 7 units, 1.158115 pF.
# The wiring on INT1 is 25 fF. The devices come from ngspice and must lie
# between 20 and 50 fF, most of it MN3's 2 x 4 gate in weak inversion.
# Then f = 1 / (2 R C), with C = 1.158115 + 0.025 + the devices in pF.
foreach {tctrim resistance simulated} {0 1.188763 340000 63 1.455462 280000} {
    test formula-hand-$tctrim "R, C and f at TCTRIM $tctrim, CTRIM 5 agree with the hand calculation" -body {
        lassign [formula_test::run [file join $formula_test::cases cells.spice] \
            [list --view ngspice --tctrim $tctrim --ctrim 5 --frequency $simulated]] status output
        set figures [formula_test::figures $output]
        dict with figures {}
        set capacitance [expr {1.158115 + 0.025 + $formula_devices_pf}]
        set expected [expr {1.0 / (2.0 * $resistance * 1e6 * $capacitance * 1e-12)}]
        list $status [formula_test::near $formula_r_mohm $resistance] [formula_test::near $formula_mim_pf 1.158115] \
            $formula_wiring_pf [expr {$formula_devices_pf > 0.02 && $formula_devices_pf < 0.05}] \
            [formula_test::near $formula_c_pf $capacitance] [formula_test::near $formula_khz [expr {$expected / 1e3}]] \
            [expr {abs($formula_err_pct - 100.0 * ($simulated / $expected - 1.0)) < 0.01}]
    } -result {0 1 1 0.025000 1 1 1 1}
}

# Fixture and cards for the tests below
set formula_netlist [rosc_formula::read_netlist [file join $formula_test::cases cells.spice]]
set formula_model [resmodel::load $env(PDK_ROOT)]

# SECOND SIMULATION
# An operating point of the resistor at TCTRIM 1 and the charge that CTRIM 6
# draws into TOP, from ngspice on the fixture itself. TCTRIM 1 swapped in
# sense is 62 and reversed is 32, CTRIM 6 swapped is 1 and reversed is 3.
# The on switches add about 400 ohm and the floating group's junction about
# 0.3 fF, both well inside 0.1 %.
test formula-ngspice "R and the MIM capacitance are ngspice's" -body {
    set folder [makeDirectory formula_check]
    set netlist [file join $formula_test::cases cells.spice]
    set lines [list "* fixture check" ".include \"[formula_test::header]\"" ".include \"$netlist\"" \
        "vx x 0 0.1" "xr x 0 t5 t4 t3 t2 t1 t0 n5 n4 n3 n2 n1 n0 gt_rosc_resistor" \
        "vramp top 0 pwl(0 0 100n 1 200n 1)" "xc top 0 c2 c1 c0 gt_rosc_capacitor"]
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {$bit == 0 ? 1.8 : 0}]
        lappend lines "vt$bit t$bit 0 $level" "vn$bit n$bit 0 [expr {1.8 - $level}]"
    }
    foreach {bit level} {2 1.8 1 1.8 0 0} {
        lappend lines "vc$bit c$bit 0 $level"
    }
    lappend lines ".control" "set num_threads=1" "option temp=27" "op" "let resistance = -0.1 / i(vx)" \
        {echo "check resistance $&resistance"} "tran 1n 200n" "meas tran charge integ i(vramp) from=0 to=200n" \
        "let capacitance = -charge" {echo "check capacitance $&capacitance"} ".endc" ".end"
    formula_test::write_text [file join $folder check.sp] [join $lines \n]\n
    set here [pwd]
    cd $folder
    exec env OMP_NUM_THREADS=1 ngspice -b check.sp >& check.log
    cd $here
    set log [formula_test::read_text [file join $folder check.log]]
    regexp -line {^check resistance (\S+)$} $log -> simulated_r
    regexp -line {^check capacitance (\S+)$} $log -> simulated_c

    set resistance [rosc_formula::resistance $formula_model [rosc_formula::resistor_path $formula_netlist 1] \
        tt nom 27 ngspice]
    set mim [rosc_formula::mim_capacitance [rosc_formula::mim_card $env(PDK_ROOT) nom] \
        [lindex [rosc_formula::ramp_units $formula_netlist 6] 1]]
    list [formula_test::near $simulated_r $resistance] [formula_test::near $simulated_c $mim]
} -cleanup {
    removeDirectory formula_check
} -result {1 1}

# CODES
# By the formula above: TCTRIM 1 holds 2 high_po units of 120 and 7 xhigh_po
# of 340, 1.193856 Mohm. TCTRIM 32 holds 3 of 740 and 6 of 185, 1.322727 Mohm.
# TCTRIM 62 holds 7 of 1340 and 2 of 35, 1.450370 Mohm. TCTRIM 31 holds 6 of
# 720 and 3 of 190, 1.321499 Mohm.
proc formula_test::megohms {netlist model tctrim {view ngspice}} {
    format %.6f [expr {[rosc_formula::resistance $model [rosc_formula::resistor_path $netlist $tctrim] \
        tt nom 27 $view] / 1e6}]
}

test formula-tctrim-order "TCTRIM 1 is below 32 and 62 above 31, each as the hand calculation" -body {
    set values [lmap code {1 32 62 31} {formula_test::megohms $formula_netlist $formula_model $code}]
    lassign $values one thirty_two sixty_two thirty_one
    list $values [expr {$one < $thirty_two}] [expr {$sixty_two > $thirty_one}]
} -result {{1.193856 1.322727 1.450370 1.321499} 1 1}

test formula-tctrim-ends "TCTRIM 0 and 63 give the hand calculation's R" -body {
    lmap code {0 63} {formula_test::megohms $formula_netlist $formula_model $code}
} -result {1.188763 1.455462}

# In the card view the xhigh_po body has its TC from 25 C,
# 1 + 2 (-1.47e-3 - 5e-7 x 2000) + 4 x 2.7e-6 = 0.995071, so TCTRIM 0 is
# 100457.54 + 1471.85 + 1086834.07 x 0.995071 = 1.183406 Mohm
test formula-card-view "the card view gives the xhigh_po body its TC" -body {
    formula_test::megohms $formula_netlist $formula_model 0 card
} -result 1.183406

# CTRIM 1 ties 3 units, 4 ties 6, 6 ties 8 and 3 ties 5, 165.445 fF each
test formula-ctrim-order "CTRIM 1 is below 4 and 6 above 3, each by its units" -body {
    set card [rosc_formula::mim_card $env(PDK_ROOT) nom]
    set values [lmap code {1 4 6 3} {
        format %.6f [expr {[rosc_formula::mim_capacitance $card [lindex [rosc_formula::ramp_units $formula_netlist $code] 1]] * 1e12}]
    }]
    lassign $values one four six three
    list $values [expr {$one < $four}] [expr {$six > $three}]
} -result {{0.496335 0.992670 1.323560 0.827225} 1 1}

# RAMP NODE
# Ramp 1 is XC1's TOP wherever its lines stand, and its wiring is CW1's
test formula-ramp-one "the wiring is ramp 1's, first or last in the file and whichever is larger" -body {
    set ramp_two "XMPR2 R2 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=16\nXMPRC2 INT2 VC R2 VG sky130_fd_pr__pfet_01v8_lvt w=40 l=16\nXC2 INT2 VSS CTRIM\[2\] CTRIM\[1\] CTRIM\[0\] gt_rosc_capacitor\nXMRST2 INT2 RST2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nCW2 INT2 VSS 40f\n"
    set first [formula_test::variant formula_first.spice [list $ramp_two "" "* RAMPS\n" "* RAMPS\n$ramp_two"]]
    set swapped [formula_test::variant formula_swapped.spice {"CW1 INT1 VSS 25f" "CW1 INT1 VSS 40f" "CW2 INT2 VSS 40f" "CW2 INT2 VSS 25f"}]
    lmap path [list [file join $formula_test::cases cells.spice] $first $swapped] {
        set netlist [rosc_formula::read_netlist $path]
        set ramp [lindex [rosc_formula::ramp_units $netlist 5] 0]
        list $ramp [format %.1f [expr {[lindex [rosc_formula::ramp_devices $netlist $ramp] 0] * 1e15}]]
    }
} -result {{INT1 25.0} {INT1 25.0} {INT1 40.0}}

# Every terminal off the ramp at its level, and the netlist's nf on the mirror
test formula-deck "the device deck holds the netlist's sizes at their levels" -body {
    set devices [lindex [rosc_formula::ramp_devices $formula_netlist INT1] 1]
    set text [rosc_formula::device_deck /run/header.spice INT1 $devices 100e-9 1.8 85]
    lsearch -all -inline -regexp [split $text \n] {^(x|option |\.include )}
} -result {{.include "/run/header.spice"} {xreplica_n replica_n replica_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4} {xreplica_p replica_p replica_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=16 nf=2} {xconverter level_vgs ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4} {xreset ramp 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {xmirror ramp level_vc level_vg level_vg sky130_fd_pr__pfet_01v8_lvt w=40 l=16 nf=2} {option temp=85}}

# UNITS
# The fixture with MN3 as four 0.5/4 units and MPRC1 as two 20/16 units, as
# blocks/gt_rosc/netlist.tcl writes a device of several units
set formula_units_replacements [list \
    "XMN3 CMP1 INT1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4\n" \
    [join [lmap unit {1 2 3 4} {string cat "XMN3_$unit CMP1 INT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4\n"}] ""] \
    "XMPRC1 INT1 VC R1 VG sky130_fd_pr__pfet_01v8_lvt w=40 l=16 nf=2\n" \
    [join [lmap unit {1 2} {string cat "XMPRC1_$unit INT1 VC R1 VG sky130_fd_pr__pfet_01v8_lvt w=20 l=16\n"}] ""]]

test formula-units-deck "a device of several units is every one of them in the device deck and in its replica" -body {
    set netlist [rosc_formula::read_netlist [formula_test::variant units.spice $formula_units_replacements]]
    set devices [lindex [rosc_formula::ramp_devices $netlist INT1] 1]
    set text [rosc_formula::device_deck /run/header.spice INT1 $devices 100e-9 1.8 27]
    list [lmap role {converter reset mirror} {llength [dict get $devices $role]}] \
        [lsearch -all -inline -regexp [split $text \n] {^x(converter|replica_n|mirror|replica_p)_}]
} -result {{4 1 2} {{xreplica_n_1 replica_n replica_n 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4} {xreplica_n_2 replica_n replica_n 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4} {xreplica_n_3 replica_n replica_n 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4} {xreplica_n_4 replica_n replica_n 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4} {xreplica_p_1 replica_p replica_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=16} {xreplica_p_2 replica_p replica_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=16} {xconverter_1 level_vgs ramp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4} {xconverter_2 level_vgs ramp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4} {xconverter_3 level_vgs ramp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4} {xconverter_4 level_vgs ramp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4} {xmirror_1 ramp level_vc level_vg level_vg sky130_fd_pr__pfet_01v8_lvt w=20 l=16} {xmirror_2 ramp level_vc level_vg level_vg sky130_fd_pr__pfet_01v8_lvt w=20 l=16}}}

# Four 0.5/4 units hold about the gate of one 2/4 device, and two 20/16
# units the drain of one 40/16 device, so the devices' capacitance moves by
# a few percent at most
test formula-units-run "the ramp devices as units give about the capacitance of the whole devices" -body {
    set figures {}
    foreach path [list [file join $formula_test::cases cells.spice] [formula_test::variant units_run.spice $formula_units_replacements]] {
        lassign [formula_test::run $path {--view ngspice --tctrim 0 --ctrim 5 --frequency 340000}] status output
        lappend figures $status [dict get [formula_test::figures $output] formula_devices_pf]
    }
    lassign $figures whole_status whole units_status units
    list $whole_status $units_status [expr {abs($units / $whole - 1) < 0.05}]
} -result {0 0 1}

# DEVICE LOG
# Up 15.9389 fC, down -17.9954 fC: (15.9389 + 17.9954) / 2 / 0.546305 V = 31.058 fF
test formula-log "the log of a device run gives its charge over V_GS" -body {
    format %.3f [expr {[rosc_formula::read_devices_log [file join $formula_test::cases devices_run.txt] 27] * 1e15}]
} -result 31.058

foreach {name replacements message} {
    no-charge  {"formula charge_down -1.79954E-14\n" ""}
        {rosc_formula: */no-charge.log gives no charge_down}
    hot        {"TEMP = 27.000000" "TEMP = 85.000000"}
        {rosc_formula: */hot.log runs at 85.000000 C, not 27 C}
    measure    {"formula charge_up 1.59389E-14" "Error: measure  charge_up  : out of interval"}
        {rosc_formula: ngspice stopped short in */measure.log line 39: 'Error: measure  charge_up  : out of interval'}
    garbled    {"formula vgs 0.546305" "formula vgs 0.54.6305"}
        {rosc_formula: */garbled.log line 38 gives vgs no finite number: 'formula vgs 0.54.6305'}
    overflow   {"formula charge_up 1.59389E-14" "formula charge_up 1e400"}
        {rosc_formula: */overflow.log line 39 gives charge_up no finite number: 'formula charge_up 1e400'}
    not-number {"formula charge_down -1.79954E-14" "formula charge_down nan"}
        {rosc_formula: */not-number.log line 40 gives charge_down no finite number: 'formula charge_down nan'}
    overflow-c {"formula vgs 0.546305" "formula vgs 1e-300" "formula charge_up 1.59389E-14" "formula charge_up 1e300"}
        {rosc_formula: */overflow-c.log gives the ramp devices Inf F}
} {
    test formula-log-$name "a device log with $name stops the script" -body {
        rosc_formula::read_devices_log [formula_test::variant $name.log $replacements devices_run.txt] 27
    } -returnCodes error -match glob -result $message
}

# MISSING AND GARBLED INPUT
# Each stops with its message and prints no figure
set formula_arguments {--view ngspice --tctrim 0 --ctrim 5 --frequency 340000}
foreach {name netlist environment message} [list \
    missing [file join [temporaryDirectory] absent.spice] {} \
        {rosc_formula: netlist */absent.spice is missing} \
    no-length [formula_test::variant no_length.spice {"XR3 N2 N3 VSS sky130_fd_pr__res_high_po_0p35 l=320" "XR3 N2 N3 VSS sky130_fd_pr__res_high_po_0p35"}] {} \
        {rosc_formula: */no_length.spice line 11: XR3 of gt_rosc_resistor has no l} \
    empty-length [formula_test::variant empty_length.spice {"XR4 N3 N4 VSS sky130_fd_pr__res_high_po_0p35 l=320" "XR4 N3 N4 VSS sky130_fd_pr__res_high_po_0p35 l="}] {} \
        {rosc_formula: */empty_length.spice line 13: XR4 of gt_rosc_resistor has a parameter 'l=' that cannot be read} \
    truncated [formula_test::cut truncated.spice "XR5 "] {} \
        {rosc_formula: */truncated.spice ends inside subcircuit gt_rosc_resistor} \
    unclosed [formula_test::variant unclosed.spice {".ends gt_rosc_resistor" ""}] {} \
        {rosc_formula: */unclosed.spice line 40 opens a subcircuit inside gt_rosc_resistor, which has no .ends} \
    parallel [formula_test::variant parallel.spice {"XR16 " "XRP N11 N12 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40\nXR16 "}] {} \
        {rosc_formula: the resistors of gt_rosc_resistor in */parallel.spice do not form one path from X to VSS at TCTRIM 0} \
    open [formula_test::variant open.spice {"XR16 N15 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=30\n" ""}] {} \
        {rosc_formula: the resistors of gt_rosc_resistor in */open.spice do not form one path from X to VSS at TCTRIM 0} \
    pd-unit [formula_test::variant pd_unit.spice {"XR1 X N1 VSS sky130_fd_pr__res_high_po_0p35 l=100" "XR1 X N1 VSS sky130_fd_pr__res_generic_pd w=0.35 l=100"}] {} \
        {rosc_formula: */pd_unit.spice line 9: XR1 of gt_rosc_resistor is 'sky130_fd_pr__res_generic_pd', neither a high_po or xhigh_po unit nor a switch} \
    no-capacitor [formula_test::variant no_capacitor.spice {".subckt gt_rosc_capacitor " ".subckt gt_rosc_array "}] {} \
        {rosc_formula: */no_capacitor.spice has no subcircuit gt_rosc_capacitor, which XC1 of gt_rosc instantiates} \
    no-ramp [formula_test::variant no_ramp.spice {"XC1 INT1 " "XC9 INT1 "}] {} \
        {rosc_formula: gt_rosc in */no_ramp.spice holds no XC1, an instance of gt_rosc_capacitor} \
    second-reset [formula_test::variant second_reset.spice {"CW1 " "XMRST3 INT1 RST1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nCW1 "}] {} \
        {rosc_formula: */second_reset.spice line 77: XMRST3 is a second reset on the ramp node INT1} \
    unit-size [formula_test::variant unit_size.spice [lreplace $formula_units_replacements 1 1 [string map {"XMN3_4 CMP1 INT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5" "XMN3_4 CMP1 INT1 VSS VSS sky130_fd_pr__nfet_01v8 w=1"} [lindex $formula_units_replacements 1]]]] {} \
        {rosc_formula: */unit_size.spice line 89: XMN3_4 is a second converter on the ramp node INT1} \
    unit-nodes [formula_test::variant unit_nodes.spice [lreplace $formula_units_replacements 1 1 [string map {"XMN3_2 CMP1 " "XMN3_2 CMP2 "} [lindex $formula_units_replacements 1]]]] {} \
        {rosc_formula: */unit_nodes.spice line 87: XMN3_2 is a second converter on the ramp node INT1} \
    unit-stems [formula_test::variant unit_stems.spice [lreplace $formula_units_replacements 1 1 [string map {"XMN3_2 " "XMN5_2 "} [lindex $formula_units_replacements 1]]]] {} \
        {rosc_formula: */unit_stems.spice line 87: XMN5_2 is a second converter on the ramp node INT1} \
    no-header [file join $formula_test::cases cells.spice] {SIGNOFF_HEADER {}} \
        {rosc_formula: SIGNOFF_HEADER is not set} \
    absent-header [file join $formula_test::cases cells.spice] [list SIGNOFF_HEADER [file join [temporaryDirectory] absent_header.spice]] \
        {rosc_formula: SIGNOFF_HEADER */absent_header.spice is missing} \
    model-less [file join $formula_test::cases cells.spice] [list SIGNOFF_HEADER [formula_test::write_text [file join $formula_test::folder model_less.spice] "* no models\n"]] \
        {rosc_formula: ngspice stopped short in */formula_devices.log line 1: 'Error: unknown subckt: xreplica_n *'} \
    bad-corner [file join $formula_test::cases cells.spice] {SIGNOFF_RES nokit} \
        {rosc_formula: SIGNOFF_RES 'nokit' is no corner of the cards} \
] {
    test formula-stop-$name "a run with $name input stops, and prints no figure" -body {
        lassign [formula_test::run $netlist $formula_arguments $environment] status output
        list $status [string match "*formula_* = *" $output] [string match $message $output]
    } -result {1 0 1}
}

# FINITE FIGURES
# A frequency or temperature that is no finite number, or a frequency of 0
# or below, is a usage error. Tcl reads 1e400 as Inf.
foreach {name option value} {
    inf-frequency       --frequency   inf
    nan-frequency       --frequency   nan
    overflow-frequency  --frequency   1e400
    zero-frequency      --frequency   0
    negative-frequency  --frequency   -32768
    inf-temperature     --temperature inf
    nan-temperature     --temperature nan
} {
    test formula-usage-$name "a run with $option $value is a usage error, and prints no figure" -body {
        lassign [formula_test::run [file join $formula_test::cases cells.spice] \
            [dict merge $formula_arguments [list $option $value]]] status output
        list $status [string match "*formula_* = *" $output] \
            [string match "rosc_formula: $option takes no '$value'\nusage: tclsh benches/rosc_formula.tcl *" $output]
    } -result {1 0 1}
}

# Values in the netlist that overflow a double stop the script before any figure
foreach {name replacements message} {
    overflow-wiring {"CW1 INT1 VSS 25f" "CW1 INT1 VSS 1e400f"}
        {rosc_formula: */overflow_wiring.spice line 77: capacitor CW1 cannot be read}
    overflow-length {"XR1 X N1 VSS sky130_fd_pr__res_high_po_0p35 l=100" "XR1 X N1 VSS sky130_fd_pr__res_high_po_0p35 l=1e400"}
        {rosc_formula: */overflow_length.spice line 9: XR1 of gt_rosc_resistor has l '1e400', not a length in um}
    infinite-r {"XR1 X N1 VSS sky130_fd_pr__res_high_po_0p35 l=100" "XR1 X N1 VSS sky130_fd_pr__res_high_po_0p35 l=1e306"}
        {rosc_formula: R comes out as Inf}
} {
    test formula-stop-$name "a run with $name stops, and prints no figure" -body {
        lassign [formula_test::run [formula_test::variant [string map {- _} $name].spice $replacements] \
            $formula_arguments] status output
        list $status [string match "*formula_* = *" $output] [string match $message $output]
    } -result {1 0 1}
}

# R of 995 ohm per um over 1e304 um is finite, and so is the formula's
# frequency, but 1e308 Hz against it is not
test formula-stop-infinite-error "a figure that overflows stops the script, and prints no figure" -body {
    lassign [formula_test::run [formula_test::variant huge_r.spice \
        {"XR1 X N1 VSS sky130_fd_pr__res_high_po_0p35 l=100" "XR1 X N1 VSS sky130_fd_pr__res_high_po_0p35 l=1e304"}] \
        {--view ngspice --tctrim 0 --ctrim 5 --frequency 1e308}] status output
    list $status [string match "*formula_* = *" $output] $output
} -result {1 0 {rosc_formula: formula_err_pct comes out as Inf}}

test formula-stop-code "a CTRIM beyond the array's bits stops the script" -body {
    formula_test::run [file join $formula_test::cases cells.spice] {--view ngspice --tctrim 0 --ctrim 8 --frequency 340000}
} -match glob -result {1 {rosc_formula: CTRIM 8 does not fit the 3 bits of gt_rosc in */cells.spice}}

test formula-usage "a run without its frequency is a usage error" -body {
    formula_test::run [file join $formula_test::cases cells.spice] {--view ngspice --tctrim 0 --ctrim 5}
} -match glob -result {1 {usage: tclsh benches/rosc_formula.tcl *}}

# A run without SIGNOFF_DIR leaves its scratch folder behind only on a failure
test formula-scratch "a run outside signoff removes its scratch folder" -setup {
    set scratch [makeDirectory formula_scratch]
} -body {
    lassign [formula_test::run [file join $formula_test::cases cells.spice] $formula_arguments \
        [list SIGNOFF_DIR {} TMPDIR $scratch]] status output
    list $status [dict size [formula_test::figures $output]] [glob -nocomplain -directory $scratch *]
} -cleanup {
    removeDirectory formula_scratch
} -result {0 7 {}}

removeDirectory formula_files
cleanupTests
