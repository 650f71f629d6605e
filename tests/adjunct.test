package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root analysis resmodel.tcl]
set model [resmodel::load $env(PDK_ROOT)]
set library "$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice"

set adjunct [makeFile [resmodel::adjunct $env(PDK_ROOT)] card_adjunct.spice]

# A copy of the kit's resistor cards, one file edited by a sed script
proc edited_pdk {name script} {
    set pdk [makeDirectory $name]
    foreach folder {continuous rescap} {
        file mkdir [file join $pdk sky130A libs.tech combined $folder]
    }
    set source [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    file copy [file join $source continuous models_resistors.spice] [file join $pdk sky130A libs.tech combined continuous]
    file copy [file join $source rescap sky130_fd_pr__model__res.model.spice] [file join $pdk sky130A libs.tech combined rescap]
    if {$script ne ""} {
        exec sed -i -e $script [file join $pdk sky130A libs.tech combined continuous models_resistors.spice]
    }
    return $pdk
}

# Named values that a deck echoes as "value NAME NUMBER"
proc run_deck {name text} {
    set deck [makeFile $text $name.sp]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    removeFile $name.sp
    if {$status} {
        error "ngspice failed on $name: $output"
    }
    set values [dict create]
    foreach {all key value} [regexp -all -inline -line {^value (\S+) (\S+)$} $output] {
        dict set values $key $value
    }
    if {![dict size $values]} {
        error "ngspice printed no values for $name: $output"
    }
    return $values
}

proc within {value expected tolerance} {
    set error [expr {$value / $expected - 1}]
    return [expr {abs($error) < $tolerance ? "within" : [format "%.4f %%" [expr {100 * $error}]]}]
}

# One 0.69 by 10 um xhigh_po unit and one 1 by 5 um p+ unit of each kind, 0.1 V
# across each. The p+ body current is read inside the model, where the kit's
# diode cannot spoil it.
set units "
v1 a 0 0.1
x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
v2 b 0 0.1
x2 b 0 0 gt_card_res_xhigh_po_0p69 l=10
v3 c 0 0.1
x3 c 0 c sky130_fd_pr__res_generic_pd w=1 l=5
v4 d 0 0.1
x4 d 0 d gt_card_res_generic_pd w=1 l=5"
set readout {
let kit_xpo = 0.1 / -i(v1)
let card_xpo = 0.1 / -i(v2)
let kit_pd = 0.1 / @r.x3.r0[i]
let card_pd = 0.1 / @r.x4.r0[i]
echo "value kit_xpo_$t $&kit_xpo"
echo "value card_xpo_$t $&card_xpo"
echo "value kit_pd_$t $&kit_pd"
echo "value card_pd_$t $&card_pd"
}

set sweep [run_deck adjunct_sweep "* adjunct against the kit and the cards
.lib \"$library\" tt
.include $adjunct
$units
.control
foreach t 25 -40 85
option temp=\$t
op
$readout
end
.endc
.end"]

# ngspice refers rpdiff to the circuit's tnom, so the kit's p+ unit meets its card's tref of 30 C with tnom set to 30
set reference [run_deck adjunct_reference "* p+ at its card's tref
.lib \"$library\" tt
.option tnom=30
.include $adjunct
$units
.control
set t = 30
option temp=30
op
$readout
.endc
.end"]

# REFERENCE TEMPERATURES
test adjunct-xpo-reference "the adjunct's xhigh_po equals the kit's at its tnom of 25 C" -body {
    within [dict get $sweep card_xpo_25] [dict get $sweep kit_xpo_25] 1e-4
} -result within

test adjunct-pd-reference "the adjunct's p+ unit equals the kit's at its tref of 30 C" -body {
    within [dict get $reference card_pd_30] [dict get $reference kit_pd_30] 1e-4
} -result within

# CARD VIEW
foreach temp {-40 85} {
    test adjunct-xpo-card-$temp "the adjunct's xhigh_po equals the card view at $temp C" -body {
        within [dict get $sweep card_xpo_$temp] [resmodel::resistance $model xpo 0.69 10 tt nom $temp] 1e-4
    } -result within

    test adjunct-pd-card-$temp "the adjunct's p+ unit equals the card view at $temp C" -body {
        within [dict get $sweep card_pd_$temp] [resmodel::resistance $model pd 1 5 tt nom $temp] 1e-4
    } -result within
}

# The kit's units keep no TC in the xhigh_po body, which the adjunct must not copy
test adjunct-xpo-tc "the adjunct's xhigh_po falls with temperature where the kit's stays flat" -body {
    set card [expr {[dict get $sweep card_xpo_85] / [dict get $sweep card_xpo_-40] - 1}]
    set kit [expr {[dict get $sweep kit_xpo_85] / [dict get $sweep kit_xpo_-40] - 1}]
    list [expr {$card < -0.2}] [expr {abs($kit) < 0.01}]
} -result {1 1}

# MIDPOINT
test adjunct-pd-midpoint "two p+ units of 1 by 80 um tap their midpoint within 1e-6 of the supply" -body {
    set values [run_deck adjunct_midpoint "* p+ midpoint
.lib \"$library\" tt
.include $adjunct
v1 top 0 1
x1 top mid top gt_card_res_generic_pd w=1 l=80
x2 mid 0 top gt_card_res_generic_pd w=1 l=80
.control
op
let error = v(mid) - 0.5
echo \"value error \$&error\"
.endc
.end"]
    expr {abs([dict get $values error]) < 1e-6}
} -result 1

# BAD CARDS
test adjunct-missing-card "a missing card stops the generator" -setup {
    set pdk [edited_pdk adjunct_pdk ""]
    file delete [file join $pdk sky130A libs.tech combined continuous models_resistors.spice]
} -body {
    resmodel::adjunct $pdk
} -cleanup {
    removeDirectory adjunct_pdk
} -returnCodes error -match glob -result {resmodel: model file */models_resistors.spice is missing}

test adjunct-changed-body "an xhigh_po body line that reads otherwise stops the generator" -setup {
    set pdk [edited_pdk adjunct_pdk {s/^rbody t1 t2 resbody r = /rbody t1 t2 resbody2 r = /}]
} -body {
    resmodel::adjunct $pdk
} -cleanup {
    removeDirectory adjunct_pdk
} -returnCodes error -match glob -result {resmodel: cannot read the xhigh_po body in */models_resistors.spice}

test adjunct-changed-diode "a p+ diode line that reads otherwise stops the generator" -setup {
    set pdk [edited_pdk adjunct_pdk {s/^xd1 t2 b sky130_fd_pr__model__parasitic__diode_pd2nw area = 'w\*l\*0.5'/xd1 t2 b sky130_fd_pr__model__parasitic__diode_pd2nw area = 'w*l'/}]
} -body {
    resmodel::adjunct $pdk
} -cleanup {
    removeDirectory adjunct_pdk
} -returnCodes error -match glob -result {resmodel: cannot read the p+ diode on t2 in */models_resistors.spice}

test adjunct-own-names "the adjunct defines no subcircuit under a kit name" -body {
    regexp -all -line {^\.subckt sky130_} [resmodel::adjunct $env(PDK_ROOT)]
} -result 0

cleanupTests
