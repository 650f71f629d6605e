package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases resstring]
source [file join $root analysis resmodel.tcl]
set model [resmodel::load $env(PDK_ROOT)]

# Post script in a run folder of its own, with the case's log as run.log
proc run_post {log {environment {}} {cells cells.spice}} {
    global root cases
    set folder [makeDirectory resstring_run]
    file copy -force [file join $cases $cells] [file join $folder cells.spice]
    if {$log ne ""} {
        file copy -force [file join $cases $log] [file join $folder run.log]
    }
    set settings [dict merge [dict create SIGNOFF_DIR $folder SIGNOFF_PROCESS tt SIGNOFF_RES typ \
        SIGNOFF_TEMP 27 PDK_ROOT $::env(PDK_ROOT)] $environment]
    set status [catch {exec env {*}[lmap {key value} $settings {string cat $key = $value}] \
        tclsh [file join $root benches resstring_post.tcl] 2>@1} output]
    removeDirectory resstring_run
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc figures {output name} {
    return [lmap {match value} [regexp -all -inline -line "^$name = (\\S+)$" $output] {set value}]
}

# Hand calculation: two equal units put T1 at half of 0.2 V
test post-tap-exact "a tap at half the string is no error" -body {
    lassign [run_post run_exact.txt] status output
    list $status [figures $output tap_err_pct]
} -result {0 0.00000}

test post-tap-high "a tap 0.4 mV high reads +0.4 %" -body {
    lassign [run_post run_off.txt] status output
    figures $output tap_err_pct
} -result 0.40000

# Hand calculation: currents of 1.0001, 1 and 0.9999 x 100 uA at 26, 27 and 28 C are +100 ppm/K
test post-tc "the TC error is the simulated TC less the cards' TC" -body {
    lassign [run_post run_off.txt] status output
    set card [resmodel::tc_ppm $model pd 1 5 tt nom]
    expr {abs([figures $output tc_err_ppm] - (100.0 - $card)) < 0.01}
} -result 1

test post-tc-flat "a flat current reads minus the cards' TC" -body {
    lassign [run_post run_exact.txt] status output
    expr {abs([figures $output tc_err_ppm] + [resmodel::tc_ppm $model pd 1 5 tt nom]) < 0.01}
} -result 1

test post-corner "the run's corner and temperature enter the cards' tap" -body {
    lassign [run_post run_exact.txt {SIGNOFF_PROCESS ss SIGNOFF_RES high SIGNOFF_TEMP -40}] status output
    list $status [figures $output tap_err_pct]
} -result {0 0.00000}

# MISSING AND GARBLED INPUT
test post-no-current "a log without the 28 C current fails" -body {
    run_post run_no_current.txt
} -match glob -result {1 {resstring_post: */run.log has no current of two_units at 28 C}}

test post-garbled "a current that is no number fails with its line" -body {
    run_post run_garbled.txt
} -match glob -result {1 {resstring_post: */run.log line 4 gives no number: 'string two_units current at 28 C one A'}}

# Two strings: each must have all its lines, and nothing is printed before a stop
test post-two-strings "two strings give a tap and a TC each" -body {
    lassign [run_post run_two.txt {} cells_two.spice] status output
    list $status [llength [figures $output tap_err_pct]] [llength [figures $output tc_err_ppm]]
} -result {0 2 2}

foreach {name log cells message} {
    one-string    run_one_string.txt      cells_two.spice          {*/run.log has no current of three_units at 26 C}
    no-currents   run_no_currents.txt     cells_two.spice          {*/run.log has no current of three_units at 26 C}
    garbled-tap   run_garbled_tap.txt     cells_two.spice          {*/run.log line 2 gives no number: 'string three_units tap T1 0.13x V'}
    bad-voltage   run_garbled_voltage.txt cells_two.spice          {*/run.log line 9 gives no number: 'string voltage 0.2.0 V'}
    zero-voltage  run_zero_voltage.txt    cells_two.spice          {*/run.log gives a string voltage of 0 V}
    unreadable    run_unreadable.txt      cells_two.spice          {*/run.log line 1 cannot be read: 'string two_units tapped T1 0.1 V'}
    missing-unit  run_two.txt             cells_missing_unit.spice {resstring_post: the resistors of three_units in */cells.spice do not join T0 to T1}
    bad-length    run_two.txt             cells_bad_length.spice   {resstring_post: three_units instance X2 has l 'fiv', not a length in um}
    extra-string  run_two.txt             cells.spice              {*/run.log reports three_units, which */cells.spice does not hold}
} {
    test post-$name "a run with $log and $cells stops, and prints no figure" -body {
        lassign [run_post $log {} $cells] status output
        list $status [string match "*_err_* = *" $output] [string match $message $output]
    } -result {1 0 1}
}

test post-no-log "a run without its log fails" -body {
    lassign [run_post ""] status output
    list $status [string match "*run.log is missing" $output]
} -result {1 1}

test post-no-corner "a run without its resistor corner fails" -body {
    run_post run_exact.txt {SIGNOFF_RES {}}
} -result {1 {resstring_post: SIGNOFF_RES is not set}}

test post-bad-corner "an unknown resistor corner fails" -body {
    run_post run_exact.txt {SIGNOFF_RES nokit}
} -result {1 {resstring_post: SIGNOFF_RES 'nokit' is no corner of the cards}}

# MODELS
source [file join $root benches resstring_post.tcl]

test post-kinds "kit, card-view and high_po units read as their kinds and widths" -body {
    string_resistors {instances {
        {X1 A n1 VSS sky130_fd_pr__res_high_po_0p35 l=30.58}
        {X2 n1 n2 VSS gt_card_res_xhigh_po_0p69 l=10}
        {X3 n2 n3 NW gt_card_res_generic_pd w=1 l=5}
        {X4 n3 B VSS sky130_fd_pr__res_xhigh_po w=0.69 l=10}
        {X5 NW NW NW sky130_fd_pr__res_generic_pd w=1 l=5}
    }} case
} -result {{A n1 hpo 0.35 30.58} {n1 n2 xpo 0.69 10} {n2 n3 pd 1 5} {n3 B xpo 0.69 10}}

test post-foreign "a device that is no string unit fails" -body {
    string_resistors {instances {{X1 D G S sky130_fd_pr__nfet_01v8 w=1 l=1}}} case
} -returnCodes error -result {resstring_post: case instance X1 is 'sky130_fd_pr__nfet_01v8', not a string resistor}

test post-no-width "a generic unit without w fails" -body {
    string_resistors {instances {{X1 A B VSS sky130_fd_pr__res_high_po l=1}}} case
} -returnCodes error -result {resstring_post: case instance X1 is 'sky130_fd_pr__res_high_po', not a string resistor}

# DECK
test bench-resstring-current "the committed string deck is what its generator writes" -setup {
    set output [makeFile {} resstring_generated.sp]
} -body {
    exec tclsh [file join $root benches resstring.tcl] [file join $root cells sweep.tcl] $output
    set channel [open $output]
    set generated [read $channel]
    close $channel
    set channel [open [file join $root benches resstring.sp]]
    set committed [read $channel]
    close $channel
    expr {$generated eq $committed}
} -cleanup {
    removeFile resstring_generated.sp
} -result 1

test bench-resstring-none "a sweep without string points is an error" -setup {
    set sweep_file [makeFile {set sweep {cell_r guardring {kind ptap}}} string_sweep.tcl]
    set output [makeFile {} string_small.sp]
} -body {
    catch {exec tclsh [file join $root benches resstring.tcl] $sweep_file $output} message
    string match "*the sweep holds no resstring point*" $message
} -cleanup {
    removeFile string_sweep.tcl
    removeFile string_small.sp
} -result 1

cleanupTests
