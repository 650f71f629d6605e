package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools cardview.tcl]
source [file join $root analysis resmodel.tcl]

# NETLIST
test cardview-rename "kit xhigh_po and p+ units are renamed, others kept" -body {
    cardview::rename {* a netlist
X0 A n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
X1 n1 B NW sky130_fd_pr__res_generic_pd w=1 l=5
X2 B C VSS sky130_fd_pr__res_high_po_0p35 l=20
x3 C D VSS sky130_fd_pr__res_xhigh_po w=0.69 l=10
X4 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
* sky130_fd_pr__res_generic_pd in a comment}
} -result {{* a netlist
X0 A n1 VSS gt_card_res_xhigh_po_0p69 l=10
X1 n1 B NW gt_card_res_generic_pd w=1 l=5
X2 B C VSS sky130_fd_pr__res_high_po_0p35 l=20
x3 C D VSS gt_card_res_xhigh_po w=0.69 l=10
X4 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
* sky130_fd_pr__res_generic_pd in a comment} 3}

test cardview-include "the adjunct goes under the title line" -body {
    cardview::include_adjunct "title\n.temp 27\n.end" /a/b.spice
} -result "title\n.include \"/a/b.spice\"\n.temp 27\n.end"

# FIGURES AND ROWS
test cardview-figures "values are read under the names asked for" -body {
    cardview::figures "x = 1\ntap_err_pct = -0.1\n  tap_err_pct = 2e-3\nnoise = 4\ntc_err_ppm=3" {tap_err_pct tc_err_ppm}
} -result {tap_err_pct {-0.1 2e-3} tc_err_ppm 3}

test cardview-figures-garbled "a wanted name without a number stops the check" -body {
    cardview::figures "tap_err_pct = 0.1x" {tap_err_pct}
} -returnCodes error -result {cardview: 'tap_err_pct = 0.1x' gives tap_err_pct no number}

# Worst of two values in both orders, against both limits
test cardview-worst-order "the worst value does not depend on the order" -body {
    list [cardview::worst {0.3 -0.45} -0.5 0.5] [cardview::worst {-0.45 0.3} -0.5 0.5]
} -result {{-0.45 0.04999999999999999} {-0.45 0.04999999999999999}}

test cardview-worst-max "a lone maximum picks the greatest value" -body {
    list [lindex [cardview::worst {1 3 2} "" 5] 0] [lindex [cardview::worst {3 1 2} "" 5] 0]
} -result {3 3}

set rows {
    {name ratio figure bench.err min -0.5 max 0.5}
    {name tc figure bench.tc min -50 max 50 corners {tt}}
    {name spread figure bench.spread max 1 stretch 1}
    {name other figure else.err max 1}
}
test cardview-judge-limits "a value just past a limit fails, one at the limit passes" -body {
    list [cardview::judge $rows bench tt {err {0.5 -0.5} tc 50 spread 1}] [cardview::judge $rows bench tt {err 0.5001 tc -50.01 spread 1}]
} -result {{{ratio pass 0.5} {tc pass 50} {spread pass 1}} {{ratio fail 0.5001} {tc fail -50.01} {spread pass 1}}}

test cardview-judge-special "a missing figure fails, a stretch row is unmet, a row of other corners is left out" -body {
    cardview::judge $rows bench ss {tc 99 spread 2}
} -result {{ratio missing {}} {spread unmet 2}}

# END TO END
# One xhigh_po unit at 85 C: the rerun must give the card view, not ngspice's
proc unit_root {} {
    set cases [file join $::root tests cases cardview]
    set unit [makeDirectory cardview_root]
    file copy [file join $cases signoff] $unit
    set run [file join $unit build signoff unit spec probe hot]
    file mkdir $run [file join $unit build signoff unit spice]
    file copy [file join $cases spiceinit] [file join $unit build signoff unit spice .spiceinit]
    file copy [file join $cases cells.spice] $run
    set channel [open [file join $cases run.sp]]
    set text [read $channel]
    close $channel
    set channel [open [file join $run run.sp] w]
    puts -nonewline $channel [string map [list @LIBRARY@ "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice"] $text]
    close $channel
    set adjunct [file join $unit card_adjunct.spice]
    set channel [open $adjunct w]
    puts -nonewline $channel [resmodel::adjunct $::env(PDK_ROOT)]
    close $channel
    return [list $unit $adjunct]
}

test cardview-unit "the rerun of an xhigh_po unit at 85 C meets the card view's row" -setup {
    lassign [unit_root] unit adjunct
} -body {
    set failed [cardview::main $unit signoff/unit.toml probe $adjunct]
    set channel [open [file join $unit build cardview unit probe hot run.log]]
    regexp {r_ohm = (\S+)} [read $channel] -> value
    close $channel
    list $failed [expr {abs($value / 27187.18 - 1) < 1e-4}]
} -cleanup {
    removeDirectory cardview_root
} -output {*PASS  xpo_hot hot*} -match glob -result {{0 0} 1}

test cardview-no-folder "a corner without signoff's run folder stops the check" -setup {
    lassign [unit_root] unit adjunct
    file delete -force [file join $unit build signoff unit spec probe hot]
} -body {
    cardview::main $unit signoff/unit.toml probe $adjunct
} -cleanup {
    removeDirectory cardview_root
} -returnCodes error -match glob -result {cardview: signoff left no run folder */spec/probe/hot}

test cardview-no-adjunct "a missing adjunct stops the check" -setup {
    lassign [unit_root] unit adjunct
} -body {
    cardview::main $unit signoff/unit.toml probe [file join $unit absent.spice]
} -cleanup {
    removeDirectory cardview_root
} -returnCodes error -match glob -result {cardview: the model adjunct */absent.spice is missing, run make first}

test cardview-no-bench "a bench that the configuration lacks stops the check" -setup {
    lassign [unit_root] unit adjunct
} -body {
    cardview::main $unit signoff/unit.toml drift $adjunct
} -cleanup {
    removeDirectory cardview_root
} -returnCodes error -result {cardview: signoff/unit.toml has no bench drift}

test cardview-nothing-renamed "a bench with no kit resistor to rename stops the check" -setup {
    lassign [unit_root] unit adjunct
    set cells [file join $unit build signoff unit spec probe hot cells.spice]
    exec sed -i s/sky130_fd_pr__res_xhigh_po_0p69/sky130_fd_pr__res_high_po_0p69/ $cells
} -body {
    cardview::main $unit signoff/unit.toml probe $adjunct
} -cleanup {
    removeDirectory cardview_root
} -returnCodes error -output * -match glob -result {cardview: no kit resistor of probe was renamed*}

test cardview-ngspice-error "a deck that ngspice refuses stops the check" -setup {
    lassign [unit_root] unit adjunct
    set deck [file join $unit build signoff unit spec probe hot run.sp]
    exec sed -i {s/^x1 a 0 unit$/x1 a 0 nounit/} $deck
} -body {
    cardview::main $unit signoff/unit.toml probe $adjunct
} -cleanup {
    removeDirectory cardview_root
} -returnCodes error -match glob -result {cardview: ngspice failed at hot, see */run.log}

# PENDING
test cardview-open-row "a starred key covers the row's items, a plain key its row alone, a tool key none" -body {
    set entries {osc:spec:temp_drift* {not built} osc:spec:vdd_drift_hot {no row} osc:spec:gap {tool: ngspice}}
    lmap {name row} {osc temp_drift osc temp_drift_hot osc vdd_drift osc gap rosc temp_drift} {
        cardview::open_row $entries $name $row
    }
} -result {1 1 0 0 0}

# COMMAND BENCH
# A fake drift bench with signoff's run folder at tt: the bench prints how it
# was started and the figures of figures.txt in the root, and fails without it
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc osc_root {figures} {
    set cases [file join $::root tests cases cardview]
    set osc [makeDirectory cardview_root]
    file copy [file join $cases signoff] $osc
    file mkdir [file join $osc benches]
    file copy [file join $cases command drift.tcl] [file join $osc benches drift.tcl]
    set run [file join $osc build signoff osc spec drift tt]
    file mkdir $run [file join $osc build signoff osc spice]
    file copy [file join $cases spiceinit] [file join $osc build signoff osc spice .spiceinit]
    file copy [file join $cases cells.spice] $run
    foreach file {header.spice drift_tm40.sp} {
        file copy [file join $cases command $file] $run
    }

    # Output of signoff's own run, which the rerun must not read
    write_text [file join $run command.log] "temp_drift_pct = 9\n"
    set adjunct [file join $osc card_adjunct.spice]
    write_text $adjunct "* adjunct\n"
    if {$figures ne ""} {
        write_text [file join $osc figures.txt] $figures
    }
    return [list $osc $adjunct]
}

set inside "temp_drift_pct = -1.499\ntemp_drift_pct = 1.499\nvdd_drift_pct = 0.999\nanalysis_gap = 0.999\n"

test cardview-command-start "the command runs from the root with --view card and the copy's files" -setup {
    lassign [osc_root $inside] osc adjunct
} -body {
    set counts [cardview::main $osc signoff/osc.toml drift $adjunct]
    set log [read_text [file join $osc build cardview osc drift tt command.log]]
    list $counts [string map [list $osc ROOT] [join [lrange [split $log \n] 0 13] \n]]
} -cleanup {
    removeDirectory cardview_root
} -output * -match glob -result {{0 0} {arguments: drift --view card
folder: ROOT
SIGNOFF_DIR: 'ROOT/build/cardview/osc/drift/tt'
SIGNOFF_HEADER: 'ROOT/build/cardview/osc/drift/tt/header.spice'
SIGNOFF_NETLIST: 'ROOT/build/cardview/osc/drift/tt/cells.spice'
SIGNOFF_CORNER: 'tt'
SIGNOFF_PROCESS: 'tt'
SIGNOFF_VDD: '1.8'
SIGNOFF_TEMP: '27'
SIGNOFF_RES: 'typ'
SIGNOFF_CAP: 'typ'
SIGNOFF_SEED: ''
SPICE_USERINIT_DIR: 'ROOT/build/signoff/osc/spice'
OMP_NUM_THREADS: '1'}}

test cardview-command-copy "the copy keeps the header and netlist alone, renamed and with the adjunct" -setup {
    lassign [osc_root $inside] osc adjunct
} -body {
    cardview::main $osc signoff/osc.toml drift $adjunct
    set target [file join $osc build cardview osc drift tt]
    list [lsort [glob -tails -directory $target *]] [read_text [file join $target cells.spice]] \
        [string map [list $osc ROOT] [read_text [file join $target header.spice]]]
} -cleanup {
    removeDirectory cardview_root
} -output * -match glob -result {{cells.spice command.log header.spice} {.subckt unit A B
X0 A B B gt_card_res_xhigh_po_0p69 l=10
.ends unit
} {* tt
.temp 27
.param vdd=1.8
.include "ROOT/card_adjunct.spice"
}}

test cardview-command-inside "figures just inside every row pass" -setup {
    lassign [osc_root $inside] osc adjunct
} -body {
    cardview::main $osc signoff/osc.toml drift $adjunct
} -cleanup {
    removeDirectory cardview_root
} -match glob -output {*
PASS  follows_analysis tt: worst 0.999
PASS  temp_drift tt: worst -1.499
PASS  vdd_drift tt: worst 0.999
} -result {0 0}

test cardview-command-fail "a figure just past a row that is not pending, or pending for a tool, fails" -setup {
    lassign [osc_root [string map {0.999 1.001} $inside]] osc adjunct
} -body {
    cardview::main $osc signoff/osc.toml drift $adjunct
} -cleanup {
    removeDirectory cardview_root
} -match glob -output {*
FAIL  follows_analysis tt: worst 1.001
PASS  temp_drift tt: worst -1.499
FAIL  vdd_drift tt: worst 1.001
} -result {2 0}

test cardview-command-open "a figure just past a pending row is open" -setup {
    lassign [osc_root [string map {1.499 1.501} $inside]] osc adjunct
} -body {
    cardview::main $osc signoff/osc.toml drift $adjunct
} -cleanup {
    removeDirectory cardview_root
} -match glob -output {*
PASS  follows_analysis tt: worst 0.999
OPEN  temp_drift tt: worst -1.501
PASS  vdd_drift tt: worst 0.999
} -result {0 1}

test cardview-command-missing "a missing figure fails, even of a pending row" -setup {
    lassign [osc_root "vdd_drift_pct = 0.999\nanalysis_gap = 0.999\n"] osc adjunct
} -body {
    cardview::main $osc signoff/osc.toml drift $adjunct
} -cleanup {
    removeDirectory cardview_root
} -match glob -output {*
MISSING temp_drift tt: no figure printed
*} -result {1 0}

test cardview-command-exit "a command that exits non-zero stops the check and names its log" -setup {
    lassign [osc_root ""] osc adjunct
} -body {
    cardview::main $osc signoff/osc.toml drift $adjunct
} -cleanup {
    removeDirectory cardview_root
} -returnCodes error -match glob -result {cardview: the command failed at tt, see */build/cardview/osc/drift/tt/command.log}

test cardview-pending-garbled "a pending line without a reason stops the check" -setup {
    lassign [osc_root $inside] osc adjunct
    set channel [open [file join $osc signoff pending] a]
    puts $channel "osc:spec:vdd_drift"
    close $channel
} -body {
    cardview::main $osc signoff/osc.toml drift $adjunct
} -cleanup {
    removeDirectory cardview_root
} -returnCodes error -result {cardview: signoff/pending line 6 gives no reason: 'osc:spec:vdd_drift'}

test cardview-pending-missing "a missing pending list stops the check" -setup {
    lassign [osc_root $inside] osc adjunct
    file delete [file join $osc signoff pending]
} -body {
    cardview::main $osc signoff/osc.toml drift $adjunct
} -cleanup {
    removeDirectory cardview_root
} -returnCodes error -match glob -result {cardview: */signoff/pending is missing}

cleanupTests
