package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools analysis_gap.tcl]

# Drift runs in scratch, one command.log per corner. The logs are written
# here rather than kept under tests/cases, since the tree ignores *.log.
proc drift_runs {name logs} {
    set folder [makeDirectory $name]
    foreach {corner text} $logs {
        makeFile $text command.log [makeDirectory $corner $folder]
    }
    return $folder
}

proc drift_log {corner ctrim gap} {
    return "temp_drift_pct = -1.2410\ntemp_drift_pct = 1.0830\nvdd_drift_pct = 0.0620
codes: TCTRIM 0, CTRIM $ctrim, the analysis's ngspice view for $corner\nanalysis_gap = $gap\n"
}

# VERDICTS
test analysis-gap-limit "a gap of 1.0 passes" -body {
    analysis_gap::check [drift_runs analysis_gap_runs [list tt [drift_log tt 159 1.000]]] {tt}
} -cleanup {
    removeDirectory analysis_gap_runs
} -output "PASS tt: 1.000 of the analysis's error\n" -result 0

test analysis-gap-past "a gap of 1.01 fails" -body {
    analysis_gap::check [drift_runs analysis_gap_runs [list ss_hh [drift_log ss_hh 114 1.010]]] {ss_hh}
} -cleanup {
    removeDirectory analysis_gap_runs
} -output "FAIL ss_hh: 1.010 of the analysis's error\n" -result 1

test analysis-gap-just-past "a gap of 1.001 fails" -body {
    analysis_gap::check [drift_runs analysis_gap_runs [list ss_hh [drift_log ss_hh 114 1.001]]] {ss_hh}
} -cleanup {
    removeDirectory analysis_gap_runs
} -output "FAIL ss_hh: 1.001 of the analysis's error\n" -result 1

test analysis-gap-zero "gaps of 0 and -0 pass" -body {
    analysis_gap::check [drift_runs analysis_gap_runs [list tt [drift_log tt 159 0] ff_ll [drift_log ff_ll 227 -0]]] {tt ff_ll}
} -cleanup {
    removeDirectory analysis_gap_runs
} -output "PASS tt: 0 of the analysis's error\nPASS ff_ll: -0 of the analysis's error\n" -result 0

test analysis-gap-orders "one corner of two fails in either order" -setup {
    set folder [drift_runs analysis_gap_runs [list tt [drift_log tt 159 0.412] ff_ll [drift_log ff_ll 227 1.604]]]
} -body {
    list [analysis_gap::check $folder {tt ff_ll}] [analysis_gap::check $folder {ff_ll tt}]
} -cleanup {
    removeDirectory analysis_gap_runs
} -output "PASS tt: 0.412 of the analysis's error
FAIL ff_ll: 1.604 of the analysis's error
FAIL ff_ll: 1.604 of the analysis's error
PASS tt: 0.412 of the analysis's error
" -result {1 1}

test analysis-gap-both "two failing corners count two in either order" -setup {
    set folder [drift_runs analysis_gap_runs [list ss_hh [drift_log ss_hh 114 1.250] ff_ll [drift_log ff_ll 227 1.604]]]
} -body {
    list [analysis_gap::check $folder {ss_hh ff_ll}] [analysis_gap::check $folder {ff_ll ss_hh}]
} -cleanup {
    removeDirectory analysis_gap_runs
} -output "FAIL ss_hh: 1.250 of the analysis's error
FAIL ff_ll: 1.604 of the analysis's error
FAIL ff_ll: 1.604 of the analysis's error
FAIL ss_hh: 1.250 of the analysis's error
" -result {2 2}

# BAD LOGS
test analysis-gap-negative "a gap of -7.5 stops the check" -body {
    analysis_gap::check [drift_runs analysis_gap_runs [list tt [drift_log tt 159 -7.5]]] {tt}
} -cleanup {
    removeDirectory analysis_gap_runs
} -returnCodes error -match glob \
    -result {analysis_gap: */tt/command.log gives analysis_gap -7.5, and a distance is never below 0}

test analysis-gap-negative-orders "a gap of -0.001 stops the check before or after a pass" -setup {
    set folder [drift_runs analysis_gap_runs [list tt [drift_log tt 159 0.412] ss_ll [drift_log ss_ll 140 -0.001]]]
} -body {
    list [catch {analysis_gap::check $folder {tt ss_ll}} first] [string match *ss_ll/command.log* $first] \
        [catch {analysis_gap::check $folder {ss_ll tt}} second] [string match *ss_ll/command.log* $second]
} -cleanup {
    removeDirectory analysis_gap_runs
} -output "PASS tt: 0.412 of the analysis's error\n" -result {1 1 1 1}

test analysis-gap-negative-run "a negative gap is an error of the run, exit 1" -setup {
    set folder [drift_runs analysis_gap_runs [list tt [drift_log tt 159 0.412] ss_ll [drift_log ss_ll 140 -7.5]]]
} -body {
    set status [catch {exec tclsh [file join $root tools analysis_gap.tcl] $folder tt ss_ll} output options]
    list $status [lindex [dict get $options -errorcode] end] [string match "*\nanalysis_gap: ERROR\n*" $output] \
        [string match "*gives analysis_gap -7.5, and a distance is never below 0" $output]
} -cleanup {
    removeDirectory analysis_gap_runs
} -result {1 1 1 1}

test analysis-gap-no-log "a corner without command.log stops the check" -setup {
    set folder [drift_runs analysis_gap_runs [list tt [drift_log tt 159 1.000]]]
    makeDirectory ff_ll $folder
} -body {
    analysis_gap::check $folder {tt ff_ll}
} -cleanup {
    removeDirectory analysis_gap_runs
} -output "PASS tt: 1.000 of the analysis's error\n" -returnCodes error -match glob \
    -result {analysis_gap: */analysis_gap_runs/ff_ll/command.log is missing}

test analysis-gap-silent "a log that never prints the gap stops the check" -body {
    set text "temp_drift_pct = -1.2410\nrosc_bench: ngspice failed on drift_t85, see drift_t85.log\n"
    analysis_gap::check [drift_runs analysis_gap_runs [list tt $text]] {tt}
} -cleanup {
    removeDirectory analysis_gap_runs
} -returnCodes error -match glob -result {analysis_gap: */tt/command.log prints analysis_gap 0 times, not once}

test analysis-gap-twice "a log that prints the gap twice stops the check" -body {
    set text "analysis_gap = 0.412\n[drift_log tt 159 0.388]"
    analysis_gap::check [drift_runs analysis_gap_runs [list tt $text]] {tt}
} -cleanup {
    removeDirectory analysis_gap_runs
} -returnCodes error -match glob -result {analysis_gap: */tt/command.log prints analysis_gap 2 times, not once}

test analysis-gap-garbled "a gap that is no number stops the check" -body {
    analysis_gap::check [drift_runs analysis_gap_runs [list tt [drift_log tt 159 0.4.1]]] {tt}
} -cleanup {
    removeDirectory analysis_gap_runs
} -returnCodes error -match glob -result {analysis_gap: */tt/command.log gives analysis_gap no number: 'analysis_gap = 0.4.1'}

cleanupTests
