package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools reading_accuracy.tcl]

# Trim runs of form 2 in scratch, one command.log per run
proc form_runs {name logs} {
    set folder [makeDirectory $name]
    foreach {run text} $logs {
        makeFile $text command.log [makeDirectory $run $folder]
    }
    return $folder
}

proc form_log {first second} {
    return "ctrim_code = 159\nfreq_err_pct = -0.0832\nreference_err_pct = $first\nreference_err_pct = $second\n"
}

# VERDICTS
test reading-accuracy-limits "0.02 and -0.02 pass" -body {
    reading_accuracy::check [form_runs accuracy_runs [list tt [form_log 0.02 -0.02]]] {tt}
} -cleanup {
    removeDirectory accuracy_runs
} -output "PASS tt: reference_err_pct 0.02, limit 0.02\nPASS tt: reference_err_pct -0.02, limit 0.02\n" -result 0

test reading-accuracy-past "0.0201 and -0.0201 fail, in either reading and either run" -setup {
    set folder [form_runs accuracy_runs [list tt [form_log 0.0201 0.001] ss_ll [form_log -0.003 -0.0201]]]
} -body {
    list [reading_accuracy::check $folder {tt ss_ll}] [reading_accuracy::check $folder {ss_ll tt}]
} -cleanup {
    removeDirectory accuracy_runs
} -output "FAIL tt: reference_err_pct 0.0201, limit 0.02
PASS tt: reference_err_pct 0.001, limit 0.02
PASS ss_ll: reference_err_pct -0.003, limit 0.02
FAIL ss_ll: reference_err_pct -0.0201, limit 0.02
PASS ss_ll: reference_err_pct -0.003, limit 0.02
FAIL ss_ll: reference_err_pct -0.0201, limit 0.02
FAIL tt: reference_err_pct 0.0201, limit 0.02
PASS tt: reference_err_pct 0.001, limit 0.02
" -result {2 2}

# INPUT
test reading-accuracy-missing "a run without a log stops the check" -setup {
    set folder [form_runs accuracy_runs [list tt [form_log 0.001 0.002]]]
} -body {
    reading_accuracy::check $folder {tt ff_hh}
} -cleanup {
    removeDirectory accuracy_runs
} -returnCodes error -match glob -output "PASS tt: *\nPASS tt: *\n" -result {reading_accuracy: */ff_hh/command.log is missing}

test reading-accuracy-garbled "a figure that is no number stops the check" -setup {
    set folder [form_runs accuracy_runs [list tt [form_log 0.0x1 0.002]]]
} -body {
    reading_accuracy::check $folder {tt}
} -cleanup {
    removeDirectory accuracy_runs
} -returnCodes error -match glob -result {reading_accuracy: */tt/command.log line 3 gives no number: 'reference_err_pct = 0.0x1'}

test reading-accuracy-short "a log with one reading of two stops the check" -setup {
    set folder [form_runs accuracy_runs [list tt "reference_err_pct = 0.001\n"]]
} -body {
    reading_accuracy::check $folder {tt}
} -cleanup {
    removeDirectory accuracy_runs
} -returnCodes error -match glob -result {reading_accuracy: */tt/command.log gives 1 reference_err_pct, not 2}

cleanupTests
