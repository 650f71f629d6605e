package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools sample_rerun.tcl]

# A root with signoff's nominal run of a bench at tt and a stand-in command
# that prints the seed it was given and the seed line of its header
proc sample_root {{bench trim}} {
    set cases [file join $::root tests cases sample_rerun]
    set osc [makeDirectory sample_rerun_root]
    file copy [file join $cases signoff] $osc
    file mkdir [file join $osc benches] [file join $osc build signoff osc spec $bench] [file join $osc build signoff osc spice]
    file copy [file join $cases seed.tcl] [file join $osc benches seed.tcl]
    file copy [file join $cases spiceinit] [file join $osc build signoff osc spice .spiceinit]
    file copy [file join $cases tt] [file join $osc build signoff osc spec $bench tt]
    return $osc
}

proc nominal {osc file} {
    return [file join $osc build signoff osc spec trim tt $file]
}

# HEADER AND FOLDER
set expected [join {
    {* tt sample 814370038}
    {.param MC_MM_SWITCH=1}
    {.param MC_PR_SWITCH=0}
    {.param corner_factor=1}
    {.param mismatch_factor=1}
    {.include models/continuous/parameters_fet_tt.spice}
    {.include models/corners/tt.spice}
    {.option seed=814370038 }
    {.temp 27}
    {.param vdd=1.8}
    {}
} \n]

test sample_rerun-header "the sample's header changes the title, the switch and the seed, and nothing else" -setup {
    set osc [sample_root]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]
    expr {[cardview::read_text [file join $osc out header.spice]] eq $expected}
} -cleanup {
    removeDirectory sample_rerun_root
} -output * -match glob -result 1

test sample_rerun-folder "the folder is emptied and holds signoff's netlist as it was" -setup {
    set osc [sample_root]
    file mkdir [file join $osc out]
    cardview::write_text [file join $osc out trim.log] "an earlier run\n"
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]
    list [lsort [glob -tails -directory [file join $osc out] *]] \
        [expr {[cardview::read_text [file join $osc out cells.spice]] eq [cardview::read_text [nominal $osc cells.spice]]}]
} -cleanup {
    removeDirectory sample_rerun_root
} -output * -match glob -result {{cells.spice command.log header.spice} 1}

test sample_rerun-command "the command sees the sample's seed and the folder's header, and its output is printed" -setup {
    set osc [sample_root]
} -body {
    set output [sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]]
    list $output [cardview::read_text [file join $osc out command.log]]
} -cleanup {
    removeDirectory sample_rerun_root
} -output "SIGNOFF_SEED: '814370038'\nheader: '.option seed=814370038 '\nfreq_err_pct = 0.2\n" -result [lrepeat 2 \
    "SIGNOFF_SEED: '814370038'\nheader: '.option seed=814370038 '\nfreq_err_pct = 0.2\n"]

test sample_rerun-zeros "leading zeros of the seed are dropped" -setup {
    set osc [sample_root]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 0038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -output * -match glob -result "SIGNOFF_SEED: '38'\nheader: '.option seed=38 '\nfreq_err_pct = 0.2\n"

# FAILURES
test sample_rerun-no-folder "a missing nominal folder stops the rerun" -setup {
    set osc [sample_root]
    file delete -force [nominal $osc {}]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -match glob -result {sample_rerun: signoff left no run folder */build/signoff/osc/spec/trim/tt}

test sample_rerun-no-header "a nominal folder without its header stops the rerun" -setup {
    set osc [sample_root]
    file delete [nominal $osc header.spice]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -match glob -result {sample_rerun: */spec/trim/tt/header.spice is missing}

test sample_rerun-no-netlist "a nominal folder without its netlist stops the rerun" -setup {
    set osc [sample_root]
    file delete [nominal $osc cells.spice]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -match glob -result {sample_rerun: */spec/trim/tt/cells.spice is missing}

test sample_rerun-no-spiceinit "a missing start-up file stops the rerun" -setup {
    set osc [sample_root]
    file delete [file join $osc build signoff osc spice .spiceinit]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -match glob -result {sample_rerun: signoff left no .spiceinit in */build/signoff/osc/spice}

test sample_rerun-no-switch "a header without the mismatch switch stops the rerun" -setup {
    set osc [sample_root]
    exec sed -i {/MC_MM_SWITCH/d} [nominal $osc header.spice]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -match glob -result {sample_rerun: */header.spice has 0 lines that start '.param MC_MM_SWITCH=', not one}

test sample_rerun-seed-twice "a header with the seed line twice stops the rerun" -setup {
    set osc [sample_root]
    exec sed -i {s/^\.temp 27$/.option seed=1\n.temp 27/} [nominal $osc header.spice]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -match glob -result {sample_rerun: */header.spice has 2 lines that start '.option seed=', not one}

test sample_rerun-seed-capitals "a second seed line in capitals stops the rerun" -setup {
    set osc [sample_root]
    exec sed -i {s/^\.temp 27$/.OPTION SEED=5\n.temp 27/} [nominal $osc header.spice]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -match glob -result {sample_rerun: */header.spice has 2 lines that start '.option seed=', not one}

test sample_rerun-seed-value "a header with a seed other than 1 stops the rerun" -setup {
    set osc [sample_root]
    exec sed -i {s/^\.option seed=1 $/.option seed=17 /} [nominal $osc header.spice]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -match glob -result {sample_rerun: */header.spice line 8 reads '.option seed=17 ', not '.option seed=1'}

test sample_rerun-title "a header whose first line is not the corner's title stops the rerun" -setup {
    set osc [sample_root]
    exec sed -i {1s/.*/* tt sample 5/} [nominal $osc header.spice]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -match glob -result {sample_rerun: */header.spice line 1 reads '* tt sample 5', not '* tt'}

test sample_rerun-seed-zero "a seed of 0 stops the rerun" -setup {
    set osc [sample_root]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 0 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -result {sample_rerun: seed '0' is not a whole number of 1 or more}

test sample_rerun-seed-garbled "a seed that is not a number stops the rerun" -setup {
    set osc [sample_root]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim tt 12x [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -result {sample_rerun: seed '12x' is not a whole number of 1 or more}

test sample_rerun-no-corner "a corner that the configuration lacks stops the rerun" -setup {
    set osc [sample_root]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml trim ff_hh 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -result {sample_rerun: signoff/osc.toml has no corner ff_hh}

test sample_rerun-no-bench "a bench that the configuration lacks stops the rerun" -setup {
    set osc [sample_root]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml drift tt 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -result {sample_rerun: signoff/osc.toml has no bench drift}

test sample_rerun-deck "a deck bench stops the rerun" -setup {
    set osc [sample_root mirror]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml mirror tt 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -result {sample_rerun: bench mirror of signoff/osc.toml is a deck, not a command}

test sample_rerun-command-exit "a command that exits 1 fails the rerun after its output and names its log" -setup {
    set osc [sample_root broken]
} -body {
    sample_rerun::rerun $osc signoff/osc.toml broken tt 814370038 [file join $osc out]
} -cleanup {
    removeDirectory sample_rerun_root
} -output "SIGNOFF_SEED: '814370038'\nheader: '.option seed=814370038 '\nfreq_err_pct = 0.2\n" -returnCodes error -match glob \
    -result {sample_rerun: the command of broken failed at tt sample 814370038, see */out/command.log}

test sample_rerun-out-holds-run "an OUT that holds the nominal folder is refused and left as it was" -setup {
    set osc [sample_root]
} -body {
    catch {sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc build]} message
    list $message [file exists [nominal $osc header.spice]]
} -cleanup {
    removeDirectory sample_rerun_root
} -match glob -result {{sample_rerun: */build holds signoff's run folder */spec/trim/tt and would be emptied} 1}

# SCRIPT
proc sample_script {args} {
    set status [catch {exec tclsh [file join $::root tools sample_rerun.tcl] {*}$args} message options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code $message]
}

# VERDICT
# The stand-in prints the figures given, after the seed lines
proc judge_figures {text} {
    removeDirectory sample_rerun_root
    set osc [sample_root]
    cardview::write_text [file join $osc benches figures.txt] $text
    set output [sample_rerun::rerun $osc signoff/osc.toml trim tt 814370038 [file join $osc out]]
    return [sample_rerun::judge $osc signoff/osc.toml trim tt 814370038 $output]
}

test sample_rerun-judge-inside "a sample at -0.99 % meets mc_trimmed and is the only row judged" -body {
    judge_figures "freq_err_pct = -0.99\nfreq_untrimmed_khz = 39.8\n"
} -cleanup {
    removeDirectory sample_rerun_root
} -match glob -output {*PASS mc_trimmed tt sample 814370038: -0.99
} -result 0

test sample_rerun-judge-past "a sample at 1.01 % misses mc_trimmed" -body {
    judge_figures "freq_err_pct = 1.01\n"
} -cleanup {
    removeDirectory sample_rerun_root
} -match glob -output {*FAIL mc_trimmed tt sample 814370038: 1.01
} -result 1

test sample_rerun-judge-worst "of two values the one past the limit decides, in either order" -body {
    list [judge_figures "freq_err_pct = 0.5\nfreq_err_pct = -1.2\n"] [judge_figures "freq_err_pct = -1.2\nfreq_err_pct = 0.5\n"]
} -cleanup {
    removeDirectory sample_rerun_root
} -output * -match glob -result {1 1}

test sample_rerun-judge-missing "a sample that prints no freq_err_pct misses the row" -body {
    judge_figures "freq_untrimmed_khz = 39.8\n"
} -cleanup {
    removeDirectory sample_rerun_root
} -match glob -output {*FAIL mc_trimmed tt sample 814370038: no figure printed
} -result 1

test sample_rerun-judge-garbled "a figure that is no number stops the judge" -body {
    judge_figures "freq_err_pct = 0.2x\n"
} -cleanup {
    removeDirectory sample_rerun_root
} -output * -match glob -returnCodes error -result {cardview: 'freq_err_pct = 0.2x' gives freq_err_pct no number}

test sample_rerun-judge-no-row "a bench that no row asks of every sample stops the judge" -setup {
    set osc [sample_root]
} -body {
    sample_rerun::judge $osc signoff/osc.toml broken tt 814370038 "freq_err_pct = 0.2\n"
} -cleanup {
    removeDirectory sample_rerun_root
} -returnCodes error -result {sample_rerun: no row of signoff/osc.toml asks every sample of broken to hold}

test sample_rerun-usage "a wrong count of arguments exits 2" -body {
    sample_script signoff/rosc.toml trim tt
} -result {2 {usage: tclsh tools/sample_rerun.tcl CONFIG BENCH CORNER SEED OUT}}

test sample_rerun-exit "a failure exits 1 with one line on stderr" -body {
    sample_script signoff/rosc.toml trim tt 0 [file join [temporaryDirectory] sample_rerun_out]
} -result {1 {sample_rerun: seed '0' is not a whole number of 1 or more}}

cleanupTests
