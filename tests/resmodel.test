package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root analysis resmodel.tcl]
set model [resmodel::load $env(PDK_ROOT)]

# A copy of the kit's continuous model folder, one file edited by a sed script
proc edited_pdk {name file script} {
    set pdk [makeDirectory $name]
    set target [file join $pdk sky130A libs.tech combined continuous]
    file mkdir $target
    set source [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    foreach path [glob -directory $source parameters_res_*.spice parameters_fet_*.spice models_resistors.spice] {
        file copy $path $target
    }
    if {$script ne ""} {
        exec sed -i -e $script [file join $target $file]
    }
    return $pdk
}

# READING
test resmodel-read "the cards give the coefficients the plan names" -body {
    list [dict get $model pd tc1] [dict get $model pd tref] [dict get $model xpo body_tnom] \
        [dict get $model res high rsh_pd] [dict get $model mos ss activecd]
} -result {1.259e-3 30 25 228.0 2.25e-8}

test resmodel-missing-file "a missing parameter file stops the reader" -setup {
    set pdk [edited_pdk resmodel_pdk models_resistors.spice ""]
    file delete [file join $pdk sky130A libs.tech combined continuous parameters_res_high.spice]
} -body {
    resmodel::load $pdk
} -cleanup {
    removeDirectory resmodel_pdk
} -returnCodes error -match glob -result {resmodel: model file */parameters_res_high.spice is missing}

test resmodel-missing-parameter "a card without its rpdiff model stops the reader" -setup {
    set pdk [edited_pdk resmodel_pdk models_resistors.spice {/^\.model rpdiff r /d}]
} -body {
    resmodel::load $pdk
} -cleanup {
    removeDirectory resmodel_pdk
} -returnCodes error -match glob -result {resmodel: cannot read the rpdiff model in */models_resistors.spice}

test resmodel-garbled "a garbled coefficient stops the reader" -setup {
    set pdk [edited_pdk resmodel_pdk models_resistors.spice {s/tc2rsp=   2.204e-6/tc2rsp=   two/}]
} -body {
    resmodel::load $pdk
} -cleanup {
    removeDirectory resmodel_pdk
} -returnCodes error -match glob -result {resmodel: cannot read tc2rsp in */models_resistors.spice}

test resmodel-garbled-corner "a garbled corner parameter stops the reader" -setup {
    set pdk [edited_pdk resmodel_pdk parameters_fet_ff.spice {s/corner_factor\*-2.25e-08/corner_factor*x/}]
} -body {
    resmodel::load $pdk
} -cleanup {
    removeDirectory resmodel_pdk
} -returnCodes error -match glob -result {resmodel: cannot read sw_activecd in */parameters_fet_ff.spice}

# A number split by a space and lines that ngspice skips as comments
test resmodel-split-number "a coefficient split by a space stops the reader" -setup {
    set pdk [edited_pdk resmodel_pdk models_resistors.spice {s/tc2rsp=   2.204e-6/tc2rsp=   2.2 04e-6/}]
} -body {
    resmodel::load $pdk
} -cleanup {
    removeDirectory resmodel_pdk
} -returnCodes error -match glob -result {resmodel: cannot read tc2rsp in */models_resistors.spice}

test resmodel-comment-decoy "a commented-out line before the coefficient is skipped" -setup {
    set pdk [edited_pdk resmodel_pdk models_resistors.spice {s/^\.param   tc1rsp=/* .param   tc1rsp=   9e-3\n.param   tc1rsp=/}]
} -body {
    dict get [resmodel::load $pdk] pd tc1
} -cleanup {
    removeDirectory resmodel_pdk
} -result 1.259e-3

test resmodel-commented-out "a coefficient that stands only in a comment stops the reader" -setup {
    set pdk [edited_pdk resmodel_pdk models_resistors.spice {s/^\.param   tc1rsp=/*.param   tc1rsp=/}]
} -body {
    resmodel::load $pdk
} -cleanup {
    removeDirectory resmodel_pdk
} -returnCodes error -match glob -result {resmodel: cannot read tc1rsp in */models_resistors.spice}

test resmodel-empty-root "an empty PDK_ROOT is named" -body {
    resmodel::load ""
} -returnCodes error -result {resmodel: PDK_ROOT is empty, set it to the folder that holds sky130A}

test resmodel-wrong-root "a PDK_ROOT without the kit is named" -body {
    resmodel::load [makeDirectory resmodel_empty]
} -cleanup {
    removeDirectory resmodel_empty
} -returnCodes error -match glob -result {resmodel: PDK_ROOT */resmodel_empty holds no sky130A/libs.tech/combined}

test resmodel-bad-corner "an unknown corner is refused" -body {
    resmodel::resistance $model pd 1 20 nokit nom 27
} -returnCodes error -result {resmodel: no mos corner 'nokit'}

test resmodel-bad-size "a size that is no number is refused" -body {
    resmodel::resistance $model xpo 0.69 ten tt nom 27
} -returnCodes error -match glob -result {*must be positive numbers in um}

# HAND CALCULATION
# 197 ohm/sq, 20 squares over 1.004 um, tref 30: 3924.30 * (1 - 3 tc1 + 9 tc2) = 3909.56
test resmodel-hand-pd "a p+ unit at tt and 27 C against the hand value" -body {
    format %.2f [resmodel::resistance $model pd 1 20 tt nom 27]
} -result 3909.56

# 2000 * 9.9408 / 0.634 + 2 * 188.2 / 2.044, at its tnom of 25 C
test resmodel-hand-xpo "an xhigh_po unit at 25 C against the hand value" -body {
    format %.1f [resmodel::resistance $model xpo 0.69 10 tt nom 25]
} -result 31543.1

# 325 ohm/sq, (100.247 / 0.349) squares, tnom 30, and one head of 345.8312 / 0.5048 at 27 C
test resmodel-hand-hpo "a high_po unit at tt and 27 C against the hand value" -body {
    format %.1f [resmodel::resistance $model hpo 0.35 100 tt nom 27]
} -result 100457.5

test resmodel-hpo-head-tc "a high_po head model that gains a TC stops the reader" -setup {
    set pdk [edited_pdk resmodel_pdk models_resistors.spice {/^\.model rhead_model r/{n;s/$/ tc1 = 1e-3/}}]
} -body {
    resmodel::load $pdk
} -cleanup {
    removeDirectory resmodel_pdk
} -returnCodes error -match glob -result {resmodel: cannot read a high_po head model without TC in */models_resistors.spice}

test resmodel-tc-sign "p+ rises and xhigh_po falls with temperature on the cards" -body {
    list [expr {[resmodel::tc_ppm $model pd 1 5 tt nom] > 1000}] [expr {[resmodel::tc_ppm $model xpo 0.69 10 tt nom] < -2000}]
} -result {1 1}

# NGSPICE
# Body resistance of each case from an operating point with 0.1 V across it. The p+
# body current is probed inside, because the kit diode's series resistance
# spoils the terminal current.
set cases {
    xpo069 {xpo 0.69 10 tt nom {x1 t 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=10} {-i(v1)}}
    xpo035 {xpo 0.35 10 tt nom {x1 t 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10} {-i(v1)}}
    pd_ss  {pd 1 20 ss nom {x1 t 0 t sky130_fd_pr__res_generic_pd w=1 l=20} {@r.x1.r0[i]}}
    pd_ff  {pd 1 20 ff nom {x1 t 0 t sky130_fd_pr__res_generic_pd w=1 l=20} {@r.x1.r0[i]}}
}

# The kit's library at a MOS corner and a resistor corner, as signoff writes it
proc corner_header {mos res} {
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set rescap [dict get {nom res_typical__cap_typical low res_low__cap_low high res_high__cap_high} $res]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list parameters_fet_$mos parameters_res_$res parameters_cap_nom models_global models_fet \
            models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $combined/continuous/$file.spice"
    }
    foreach file [list corners/$mos.spice corners/$mos/specialized_cells.spice rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        lappend lines ".include $combined/$file"
    }
    return [join $lines \n]
}

proc ngspice_resistance {corner instance current {res ""}} {
    if {$res eq ""} {
        set library ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" $corner"
    } else {
        set library [corner_header $corner $res]
    }
    set deck [makeFile "* resmodel case
$library
.temp 27
v1 t 0 0.1
$instance
.control
op
let r = 0.1 / $current
echo \"resistance \$&r\"
.endc
.end" resmodel_case.sp]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    removeFile resmodel_case.sp
    if {$status} {
        error "ngspice failed on the resmodel case: $output"
    }
    if {![regexp {resistance (\S+)} $output -> value]} {
        error "ngspice printed no resistance: $output"
    }
    return $value
}

dict for {name case} $cases {
    lassign $case kind w l mos res instance current
    set simulated [ngspice_resistance $mos $instance $current]
    foreach view {card ngspice} {
        test resmodel-ngspice-$name-$view "$name in the $view view within 0.1% of ngspice" -body {
            set value [resmodel::resistance $model $kind $w $l $mos $res 27 $view]
            expr {abs($value / $simulated - 1) < 1e-3 ? "within" : [format "%.3f %%" [expr {100 * ($value / $simulated - 1)}]]}
        } -result within
    }
}

# high_po, which ngspice follows, at the corners that set the R times C range
set cases {
    hpo035_tt    {0.35 100 tt nom}
    hpo069_tt    {0.69 20 tt nom}
    hpo035_ss_ll {0.35 100 ss low}
    hpo069_ss_ll {0.69 20 ss low}
    hpo035_ff_hh {0.35 100 ff high}
    hpo069_ff_hh {0.69 20 ff high}
}
dict for {name case} $cases {
    lassign $case w l mos res
    set simulated [ngspice_resistance $mos "x1 t 0 0 sky130_fd_pr__res_high_po w=$w l=$l" {-i(v1)} $res]
    test resmodel-ngspice-$name "$name on the cards within 0.1% of ngspice" -body {
        set value [resmodel::resistance $model hpo $w $l $mos $res 27]
        expr {abs($value / $simulated - 1) < 1e-3 ? "within" : [format "%.3f %%" [expr {100 * ($value / $simulated - 1)}]]}
    } -result within
}

cleanupTests
