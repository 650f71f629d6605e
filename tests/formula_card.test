package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools formula_card.tcl]

# Card-view drift runs in scratch, one command.log per corner
proc card_runs {name logs} {
    set folder [makeDirectory $name]
    foreach {corner text} $logs {
        makeFile $text command.log [makeDirectory $corner $folder]
    }
    return $folder
}

proc card_log {error} {
    return "tctrim_code = 55\nctrim_code = 160\nformula_r_mohm = 5.4358\nformula_err_pct = $error\ntemp_drift_pct = -0.5286\n"
}

# BOUNDS
test formula-card-bounds "the locked formula_match row gives -5 to 5" -body {
    formula_card::bounds [file join $root signoff rosc.limits.toml]
} -result {-5 5}

test formula-card-no-row "limits without a formula_match row stop the check" -body {
    set path [makeFile "kind = \"analog\"\n\n\[\[spec\]\]\nname = \"duty\"\nfigure = \"trim.duty_pct\"\nmin = 45\nmax = 55\n" limits.toml]
    formula_card::bounds $path
} -cleanup {
    removeFile limits.toml
} -returnCodes error -match glob -result {formula_card: */limits.toml has no formula_match row}

# VERDICTS
test formula-card-limits "5.0 and -5.0 pass" -body {
    formula_card::check [card_runs card_runs [list tt [card_log 5.000] ss_hh [card_log -5.000]]] {tt ss_hh} {-5 5}
} -cleanup {
    removeDirectory card_runs
} -output "PASS tt: formula_err_pct 5.000, within -5 to 5\nPASS ss_hh: formula_err_pct -5.000, within -5 to 5\n" -result 0

test formula-card-past "5.01 and -5.01 fail, whichever comes first" -setup {
    set folder [card_runs card_runs [list tt [card_log 5.010] ff_ll [card_log -5.010] ss_hh [card_log 0.412]]]
} -body {
    list [formula_card::check $folder {tt ss_hh} {-5 5}] [formula_card::check $folder {ss_hh ff_ll} {-5 5}]
} -cleanup {
    removeDirectory card_runs
} -output "FAIL tt: formula_err_pct 5.010, within -5 to 5
PASS ss_hh: formula_err_pct 0.412, within -5 to 5
PASS ss_hh: formula_err_pct 0.412, within -5 to 5
FAIL ff_ll: formula_err_pct -5.010, within -5 to 5
" -result {1 1}

# BAD LOGS
test formula-card-silent "a run that never prints the figure stops the check" -body {
    formula_card::check [card_runs card_runs [list tt "tctrim_code = 55\nrosc_bench: the formula comparison failed\n"]] {tt} {-5 5}
} -cleanup {
    removeDirectory card_runs
} -returnCodes error -match glob -result {analysis_gap: */tt/command.log prints formula_err_pct 0 times, not once}

test formula-card-garbled "a figure that is no number stops the check" -body {
    formula_card::check [card_runs card_runs [list tt [card_log 1..2]]] {tt} {-5 5}
} -cleanup {
    removeDirectory card_runs
} -returnCodes error -match glob -result {analysis_gap: */tt/command.log gives formula_err_pct no number: 'formula_err_pct = 1..2'}

test formula-card-missing "a corner without a run stops the check" -body {
    formula_card::check [card_runs card_runs [list tt [card_log 0.4]]] {tt ss_ll} {-5 5}
} -cleanup {
    removeDirectory card_runs
} -output "PASS tt: formula_err_pct 0.4, within -5 to 5\n" -returnCodes error -match glob \
    -result {analysis_gap: */card_runs/ss_ll/command.log is missing}

cleanupTests
