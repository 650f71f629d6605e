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

# Limits whose formula_match row holds the given TOML lines for its bounds
proc card_limits {bounds} {
    return [makeFile "kind = \"analog\"\n\n\[\[spec\]\]\nname = \"formula_match\"\nfigure = \"trim.formula_err_pct\"\n[join $bounds \n]\nunit = \"%\"\n" limits.toml]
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

foreach {name bounds message} {
    no-max    {{min = -5}}
        {formula_card: the formula_match row of */limits.toml lacks its max}
    no-min    {{max = 5}}
        {formula_card: the formula_match row of */limits.toml lacks its min}
    word      {{min = "low"} {max = 5}}
        {formula_card: the formula_match row of */limits.toml gives min 'low', no number}
    empty     {{min = -5} {max = ""}}
        {formula_card: the formula_match row of */limits.toml gives max '', no number}
    overflow  {{min = -5} {max = 1e400}}
        {formula_card: the formula_match row of */limits.toml gives max '1e400', no number}
    inverted  {{min = 5} {max = -5}}
        {formula_card: the formula_match row of */limits.toml gives min 5 above max -5}
    crossed   {{min = 0.001} {max = 0}}
        {formula_card: the formula_match row of */limits.toml gives min 0.001 above max 0}
} {
    test formula-card-bounds-$name "limits with a formula_match row of $bounds stop the check" -body {
        formula_card::bounds [card_limits $bounds]
    } -cleanup {
        removeFile limits.toml
    } -returnCodes error -match glob -result $message
}

test formula-card-bounds-order "bounds come as min and max whichever the row gives first, and may be equal" -body {
    list [formula_card::bounds [card_limits {{max = 5} {min = -5}}]] [formula_card::bounds [card_limits {{min = 0} {max = 0}}]]
} -cleanup {
    removeFile limits.toml
} -result {{-5 5} {0 0}}

# VERDICTS
test formula-card-limits "5.0 and -5.0 pass" -body {
    formula_card::check [card_runs card_runs [list tt [card_log 5.000] ss_hh [card_log -5.000]]] {tt ss_hh} {-5 5}
} -cleanup {
    removeDirectory card_runs
} -output "PASS tt: formula_err_pct 5.000, limits -5 to 5\nPASS ss_hh: formula_err_pct -5.000, limits -5 to 5\n" -result 0

test formula-card-inside "4.999 and -4.999 pass" -body {
    formula_card::check [card_runs card_runs [list tt [card_log 4.999] ss_hh [card_log -4.999]]] {tt ss_hh} {-5 5}
} -cleanup {
    removeDirectory card_runs
} -output "PASS tt: formula_err_pct 4.999, limits -5 to 5\nPASS ss_hh: formula_err_pct -4.999, limits -5 to 5\n" -result 0

test formula-card-past "5.01 and -5.01 fail, whichever comes first" -setup {
    set folder [card_runs card_runs [list tt [card_log 5.010] ff_ll [card_log -5.010] ss_hh [card_log 0.412]]]
} -body {
    list [formula_card::check $folder {tt ss_hh} {-5 5}] [formula_card::check $folder {ss_hh ff_ll} {-5 5}]
} -cleanup {
    removeDirectory card_runs
} -output "FAIL tt: formula_err_pct 5.010, limits -5 to 5
PASS ss_hh: formula_err_pct 0.412, limits -5 to 5
PASS ss_hh: formula_err_pct 0.412, limits -5 to 5
FAIL ff_ll: formula_err_pct -5.010, limits -5 to 5
" -result {1 1}

test formula-card-just-past "5.001 and -5.001 fail beside 4.999 and -4.999, in either order" -setup {
    set folder [card_runs card_runs [list tt [card_log 5.001] ff_ll [card_log -5.001] ss_hh [card_log 4.999] \
        ss_ll [card_log -4.999]]]
} -body {
    list [formula_card::check $folder {tt ss_hh ff_ll ss_ll} {-5 5}] [formula_card::check $folder {ss_ll ff_ll ss_hh tt} {-5 5}]
} -cleanup {
    removeDirectory card_runs
} -output "FAIL tt: formula_err_pct 5.001, limits -5 to 5
PASS ss_hh: formula_err_pct 4.999, limits -5 to 5
FAIL ff_ll: formula_err_pct -5.001, limits -5 to 5
PASS ss_ll: formula_err_pct -4.999, limits -5 to 5
PASS ss_ll: formula_err_pct -4.999, limits -5 to 5
FAIL ff_ll: formula_err_pct -5.001, limits -5 to 5
PASS ss_hh: formula_err_pct 4.999, limits -5 to 5
FAIL tt: formula_err_pct 5.001, limits -5 to 5
" -result {2 2}

# BAD LOGS
test formula-card-silent "a run that never prints the figure stops the check" -body {
    formula_card::check [card_runs card_runs [list tt "tctrim_code = 55\nrosc_bench: the formula comparison failed\n"]] {tt} {-5 5}
} -cleanup {
    removeDirectory card_runs
} -returnCodes error -match glob -result {formula_card: */tt/command.log prints formula_err_pct 0 times, not once}

test formula-card-twice "a run that prints the figure twice stops the check" -body {
    formula_card::check [card_runs card_runs [list tt "[card_log 0.4][card_log 0.5]"]] {tt} {-5 5}
} -cleanup {
    removeDirectory card_runs
} -returnCodes error -match glob -result {formula_card: */tt/command.log prints formula_err_pct 2 times, not once}

test formula-card-garbled "a figure that is no number stops the check" -body {
    formula_card::check [card_runs card_runs [list tt [card_log 1..2]]] {tt} {-5 5}
} -cleanup {
    removeDirectory card_runs
} -returnCodes error -match glob -result {formula_card: */tt/command.log gives formula_err_pct no number: 'formula_err_pct = 1..2'}

test formula-card-missing "a corner without a run stops the check" -body {
    formula_card::check [card_runs card_runs [list tt [card_log 0.4]]] {tt ss_ll} {-5 5}
} -cleanup {
    removeDirectory card_runs
} -output "PASS tt: formula_err_pct 0.4, limits -5 to 5\n" -returnCodes error -match glob \
    -result {formula_card: */card_runs/ss_ll/command.log is missing}

cleanupTests
