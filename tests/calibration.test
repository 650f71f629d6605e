package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases calibration]
source [file join $root benches rosc_bench.tcl]

# STEPPED TABLE
# The calibration's own control code and deck, run on a behavioural block
# whose frequency comes from a table of CTRIM codes. Each table is a formula
# in c, the code, and in f, the target.
set stepped_rosc {capacitor {bits 8 base 10} resistor {pairs 6} calibration_codes {16 48}}

proc stepped_table {formula} {
    set pairs {}
    for {set c 0} {$c < 256} {incr c} {
        lappend pairs $c [format %.6f [expr [string map [list c $c f 32768.0] $formula]]]
    }
    return [join $pairs ", "]
}

# SIGNOFF_* variables set for a script and restored after it
proc with_settings {values script} {
    set saved {}
    foreach {name value} $values {
        lappend saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        set ::env($name) $value
    }
    set status [catch {uplevel 1 $script} result]
    foreach {name value} $saved {
        if {[llength $value]} {
            set ::env($name) [lindex $value 0]
        } else {
            unset ::env($name)
        }
    }
    return -code $status $result
}

# A folder holding the table's block and an empty header. The TC of the
# table's block is exp((T - 27) (slope + step x TCTRIM) + bow (T - 27)^2).
proc stepped_folder {name formula tc wander} {
    global cases
    lassign $tc slope step bow
    set folder [file join [tcltest::temporaryDirectory] calibration $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $cases stepped.spice]]
    set text [read $channel]
    close $channel
    set text [string map [list @frequencies@ [stepped_table $formula] @slope@ $slope @step@ $step @bow@ $bow \
        @wander@ $wander] $text]
    set channel [open [file join $folder stepped.spice] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder header.spice] w]
    puts $channel "* no models"
    close $channel
    return $folder
}

# Runs the calibration on a table in its own folder
proc stepped_run {name formula {options {}} {tc {1e-4 -5e-6 0}} {wander 0}} {
    global stepped_rosc
    set folder [stepped_folder $name $formula $tc $wander]
    set settings [dict merge {supply 1.8 temperatures {-40 85} sweep 0 points {}} $options]
    with_settings [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
            SIGNOFF_NETLIST [file join $folder stepped.spice]] {
        rosc_bench::calibrate cal $stepped_rosc $settings
    }
}

# The startup bench's short run of the table's block at TCTRIM 20 and CTRIM
# 100, as the rises of CLK that it wrote
proc stepped_startup {name wander} {
    global stepped_rosc
    set folder [stepped_folder $name {f * (1 + 0.004 * (100.2 - c))} {1e-4 -5e-6 0} $wander]
    with_settings [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
            SIGNOFF_NETLIST [file join $folder stepped.spice]] {
        set text [rosc_bench::deck_text startup $stepped_rosc {20 100} [rosc_bench::ramp_shape 1.8] 27 1e-3 1.8]
        lassign [rosc_bench::simulate startup $text] times clock
    }
    return [rosc_bench::edges $times $clock 0.9 rise]
}

# Codes, run count and notes of a calibration
proc stepped_summary {result} {
    list [dict get $result tctrim] [dict get $result ctrim] [dict get $result runs] [dict get $result notes]
}

# CTRIM SEARCH
test calibration-between-lower "f(100) is 0.08 % high and f(101) 0.32 % low, so the search ends on 100" -body {
    stepped_summary [stepped_run lower {f * (1 + 0.004 * (100.2 - c))}]
} -result {20 100 9 {}}

test calibration-between-upper "f(100) is 0.32 % high and f(101) 0.08 % low, so the search ends on 101" -body {
    stepped_summary [stepped_run upper {f * (1 + 0.004 * (100.8 - c))}]
} -result {20 101 9 {}}

test calibration-past-top "every code runs 0.1 % fast or more, so the search ends on 255" -body {
    stepped_summary [stepped_run top {f * (1.001 + 0.004 * (255 - c))}]
} -result {20 255 7 {}}

test calibration-past-bottom "every code runs 0.1 % slow or more, so code 0 is read and chosen" -body {
    # The search reads 128, 57, 29, 6 and 0
    stepped_summary [stepped_run bottom {f * (0.999 - 0.004 * c)}]
} -result {20 0 9 {}}

test calibration-trimmed-reading "the trimmed part reads f(100) = 1.0008 f" -body {
    set result [stepped_run reading {f * (1 + 0.004 * (100.2 - c))}]
    set trimmed [dict get $result trimmed]
    list [dict get $trimmed ctrim] [format %.3f [expr {100 * ([dict get $trimmed frequency] / 32768.0 - 1)}]] \
        [format %.2f [dict get $trimmed duty]] [format %.3f [expr {[dict get $trimmed current] * 1e6}]]
} -result {100 0.080 50.00 1.800}

test calibration-continues "each search step runs on from the last one, only the four TC readings and the trim start afresh" -body {
    stepped_run continues {f * (1 + 0.004 * (100.2 - c))}
    set channel [open [file join [tcltest::temporaryDirectory] calibration continues cal.log]]
    set text [read $channel]
    close $channel
    regexp -all -line {^Initial Transient Solution} $text
} -result 5

# A step of 2 LSB back up at code 96: f(95) +0.12 %, f(96) +0.42 %,
# f(97) +0.02 %, f(98) -0.38 %. The search reads 128, 111, 99, 97 and 98.
test calibration-non-monotonic "a step back up beside the target still ends on the best code, 97" -body {
    stepped_summary [stepped_run step {f * (1 + 0.004 * (95.3 - c) + (c >= 96 ? 0.007 : 0.0))}]
} -result {20 97 9 {}}

# Codes 40 to 47 dip to within 0.01 % of the target, far from where the
# table crosses it near 100. The search never reads them and ends at the
# crossing, which is 0.08 % off. The sweep of the long form would name 43.
test calibration-non-monotonic-dip "a dip that the search never reads leaves it at the crossing" -body {
    stepped_summary [stepped_run dip {f * (1 + 0.004 * (100.2 - c) - (c >= 40 && c <= 47 ? 0.004 * (100.2 - c) + 0.0001 * abs(c - 43) : 0.0))}]
} -result {20 100 9 {}}

# Codes of a calibration's search readings, in order
proc search_codes {result} {
    lmap reading [dict get $result readings] {expr {[dict get $reading stage] == 4 ? [dict get $reading ctrim] : [continue]}}
}

# Every reading agrees with the one before within the settling tolerance,
# so each step bisects
test calibration-search-flat "a flat table 0.1 % slow ends on code 0 after bisections" -body {
    set result [stepped_run flat {f * 0.999}]
    list [dict get $result ctrim] [search_codes $result]
} -result {0 {128 127 63 31 15 7 3 1 0}}

# Above code 100 the table is flat just below the target, so 128 and 127
# read alike and the step bisects to 63. The secant through 127 and 63 then
# lands on the interval's upper end twice, at 126 and 125, and the step
# after them bisects to 94.
test calibration-search-kink "two steps rounded onto an end of the interval make the next one bisect it" -body {
    set result [stepped_run kink {c <= 100 ? f * (1 + 0.004 * (100.2 - c)) : f * (0.999 - 1e-6 * c)}]
    list [dict get $result ctrim] [search_codes $result]
} -result {100 {128 127 63 126 125 94 124 123 109 102 98 101 100}}

test calibration-search-limit "a search that needs five readings ends within a limit of five and stops at four" -body {
    set saved $rosc_bench::calibration
    try {
        dict set rosc_bench::calibration search_limit 5
        set within [dict get [stepped_run limit_inside {f * (1 + 0.004 * (100.2 - c))}] ctrim]
        dict set rosc_bench::calibration search_limit 4
        list $within [catch {stepped_run limit_past {f * (1 + 0.004 * (100.2 - c))}} message] $message
    } finally {
        set rosc_bench::calibration $saved
    }
} -match glob -result {100 1 {rosc_bench: the calibration of cal failed: calibration: the CTRIM search did not end in 4 readings, see */limit_past/cal.log}}

# START-UP RUN
# The table's period grows by wander x 30.5 / 37 each period, 0.91e-3 and
# 1.07e-3 for the two cases against the tolerance of 1e-3
test calibration-startup-settles "a steady CLK ends the short start-up run at its fifth rise" -body {
    llength [stepped_startup startup_steady 0]
} -result 5

test calibration-startup-tolerance "a period moving 0.91e-3 a period settles and one moving 1.07e-3 does not" -body {
    list [llength [stepped_startup startup_inside 1.1e-3]] [catch {stepped_startup startup_past 1.3e-3} message] $message
} -match glob -result {5 1 {rosc_bench: ngspice failed on startup, see */startup_past/startup.log}}

test calibration-startup-bound "a run that never settles names its bound in the log" -body {
    catch {stepped_startup startup_bound 1.3e-3}
    set channel [open [file join [tcltest::temporaryDirectory] calibration startup_bound startup.log]]
    set text [read $channel]
    close $channel
    regexp -inline -line {^startup: .*$} $text
} -result {{startup: CLK did not settle in 30 rises}}

# FAILED MEASUREMENTS
test calibration-no-clock "a code at which CLK stops ends the run with an error" -body {
    # The search reads 128 and then tries 113
    stepped_run stopped {c > 100 && c < 128 ? 0.0 : f * (1 + 0.004 * (100.2 - c))}
} -returnCodes error -match glob -result {rosc_bench: the calibration of cal failed: calibration: no period of CLK at 27 C, TCTRIM 20, CTRIM 113, see */stopped/cal.log}

test calibration-unsettled "a period that never settles ends the run with an error" -body {
    stepped_run unsettled {f * (1 + 0.004 * (100.2 - c))} {} {1e-4 -5e-6 0} 1e-2
} -returnCodes error -match glob -result {rosc_bench: the calibration of cal failed: calibration: the period did not settle in 8 periods at -40 C, TCTRIM 16, CTRIM 128, see */unsettled/cal.log}

# TC CODE
# The table's block has zero TC at TCTRIM = -slope / step, and its CTRIM
# search ends on 100
set crossing {f * (1 + 0.004 * (100.2 - c))}

test calibration-tc-both-signs "a zero TC at code 20 is found whichever way the code moves the TC" -body {
    list [dict get [stepped_run tc_falling $crossing {} {1e-4 -5e-6 0}] tctrim] \
        [dict get [stepped_run tc_rising $crossing {} {-1e-4 5e-6 0}] tctrim]
} -result {20 20}

# The clamped code's note against its hand value, within 0.002 of a code
proc clamp_note {summary expected} {
    set notes [lindex $summary 3]
    if {[llength $notes] != 1 || ![regexp {^TC code clamped to (\d+) from (\S+)$} [lindex $notes 0] -> code exact]} {
        return "no clamp note in '$notes'"
    }
    return [list $code [expr {abs($exact - $expected) < 0.002}]]
}

test calibration-tc-low-end "a zero TC at -0.4 rounds to 0 and one at -0.6 is clamped to 0 with a note" -body {
    set past [stepped_summary [stepped_run tc_low_past $crossing {} {-3e-6 -5e-6 0}]]
    list [stepped_summary [stepped_run tc_low_inside $crossing {} {-2e-6 -5e-6 0}]] \
        [lrange $past 0 2] [clamp_note $past -0.6]
} -result {{0 100 9 {}} {0 100 9} {0 1}}

test calibration-tc-high-end "a zero TC at 63.4 rounds to 63 and one at 63.6 is clamped to 63 with a note" -body {
    set past [stepped_summary [stepped_run tc_high_past $crossing {} {3.18e-4 -5e-6 0}]]
    list [stepped_summary [stepped_run tc_high_inside $crossing {} {3.17e-4 -5e-6 0}]] \
        [lrange $past 0 2] [clamp_note $past 63.6]
} -result {{63 100 9 {}} {63 100 9} {63 1}}

# Finding 2: a bow of -2.37e-6 /K^2 on a TC of 1e-3 /K, 3.77e-5 /K a code.
# From -40 and 85 C the chord is nulled at 26.5 + 1125 x 2.37e-6 / (125 x
# 3.77e-5) = 27.07, from 27 and 85 C at (1e-3 - 58 x 2.37e-6) / 3.77e-5 = 22.88.
test calibration-bow "the bow tilts a calibration at 27 and 85 C to code 23, one at -40 and 85 C stays at 27" -body {
    list [dict get [stepped_run bow_wide $crossing {} {1e-3 -3.77e-5 -2.37e-6}] tctrim] \
        [dict get [stepped_run bow_hot $crossing {temperatures {27 85}} {1e-3 -3.77e-5 -2.37e-6}] tctrim]
} -result {27 23}

# POINTS AND SWEEP
# Zero TC at 1.04e-3 / 3.77e-5 = 27.59, so TCTRIM 28 leaves 1.04e-3 - 28 x
# 3.77e-5 = -1.56e-5 /K, and -40 C runs exp(67 x 1.56e-5) - 1 = 0.1046 %
# fast. The supply moves only CLK's swing. The readings of the table's
# block are good to about 5e-5.
test calibration-points "each point after the trim starts afresh at its own supply and temperature" -body {
    set result [stepped_run points $crossing {points {27 1.62 -40 1.8}} {1.04e-3 -3.77e-5 0}]
    set reference [dict get $result trimmed frequency]
    lmap reading [rosc_bench::readings $result 8] expected {0.0 0.1046} {
        set drift [expr {100 * ([dict get $reading frequency] / $reference - 1)}]
        list [dict get $reading temperature] [dict get $reading supply] [dict get $reading tctrim] [dict get $reading ctrim] \
            [expr {abs($drift - $expected) < 0.005}]
    }
} -result {{27 1.62 28 100 1} {-40 1.8 28 100 1}}

test calibration-point-supply "a point at another temperature and supply is read at both" -body {
    set result [stepped_run point_supply $crossing {points {-40 1.62}} {1.04e-3 -3.77e-5 0}]
    set reading [lindex [rosc_bench::readings $result 8] 0]
    list [dict get $reading temperature] [dict get $reading supply] [dict get $reading tctrim]
} -result {-40 1.62 28}

test calibration-sweep "the sweep reads every code and names the best, 100, beside the calibration's" -body {
    set result [stepped_run sweep $crossing {sweep 1}]
    set sweep [rosc_bench::readings $result 7]
    rosc_bench::report_sweep $result
    list [llength $sweep] [dict get [lindex $sweep 0] ctrim] [dict get [lindex $sweep end] ctrim]
} -match glob -output {*sweep_best_code = 100
sweep_best_err_pct = 0.08*
calibration_distance_lsb = 0
} -result {256 0 255}

# DECK
test calibration-deck-bits "code 5 of TCTRIM sets bits 2 and 0, read from the decoder of each bit" -body {
    set text [with_settings {SIGNOFF_HEADER /run/header.spice SIGNOFF_NETLIST /run/cells.spice} {
        rosc_bench::calibration_deck trim $stepped_rosc {supply 1.8 temperatures {-40 85} sweep 0 points {}}
    }]
    set lines [split $text \n]
    set bits {}
    foreach bit {2 1 0} {
        set line [lsearch -inline $lines "btctrim$bit *"]
        regexp {/ (\d+) \+ 0\.001\) - 2 \* floor\(v\(tctrim_level\) / (\d+) } $line -> low high
        lappend bits [expr {(5 / $low) - 2 * (5 / $high)}]
    }
    list {*}[lsearch -all -inline -regexp $lines {^let (tc_first|tc_second|tc_top|ctrim_top|ctrim_start|point_count) }] $bits
} -result {{let tc_first = 16} {let tc_second = 48} {let tc_top = 63} {let ctrim_top = 255} {let ctrim_start = 128} {let point_count = 0} {1 0 1}}

test calibration-deck-odd-points "points that are not pairs of temperature and supply stop the bench" -body {
    with_settings {SIGNOFF_HEADER /run/header.spice SIGNOFF_NETLIST /run/cells.spice} {
        rosc_bench::calibration_deck drift $stepped_rosc {supply 1.8 temperatures {-40 85} sweep 0 points {-40 1.8 0}}
    }
} -returnCodes error -result {rosc_bench: the points of drift are not pairs of temperature and supply}

test calibration-deck-no-codes "parameters.tcl without the calibration's TC codes stops the bench" -body {
    rosc_bench::calibration_deck trim {capacitor {bits 8} resistor {pairs 6}} {supply 1.8 temperatures {-40 85} sweep 0 points {}}
} -returnCodes error -result {rosc_bench: parameters.tcl has no calibration_codes}

# START STATE
test calibration-state-whole "the start state is every node of the block at the last point" -body {
    rosc_bench::read_state [file join $cases state.txt] 1.8
} -result {xdut.x 5.438000000000000e-01 xdut.xr.n1 5.431000000000000e-01}

# The last point of state.txt with xdut.xr.n1 moved, in a file of its own
proc state_with {name level} {
    set channel [open [file join $::cases state.txt]]
    set text [read $channel]
    close $channel
    set path [file join [tcltest::temporaryDirectory] $name.txt]
    set channel [open $path w]
    puts -nonewline $channel [string map [list 5.431000000000000e-01 $level] $text]
    close $channel
    return $path
}

test calibration-state-margin-high "a node 0.09 V above the supply is taken and one 0.11 V above it stops the bench" -body {
    list [lindex [rosc_bench::read_state [state_with state_high_inside 1.89] 1.8] end] \
        [catch {rosc_bench::read_state [state_with state_high_past 1.91] 1.8} message] $message
} -match glob -result {1.89 1 {rosc_bench: */state_high_past.txt holds xdut.xr.n1 at 1.91 V, outside 0 to 1.8 V by more than 0.1 V}}

test calibration-state-margin-low "a node 0.09 V below VSS is taken and one 0.11 V below it stops the bench" -body {
    list [lindex [rosc_bench::read_state [state_with state_low_inside -0.09] 1.8] end] \
        [catch {rosc_bench::read_state [state_with state_low_past -0.11] 1.8} message] $message
} -match glob -result {-0.09 1 {rosc_bench: */state_low_past.txt holds xdut.xr.n1 at -0.11 V, outside 0 to 1.8 V by more than 0.1 V}}

# The false state of sample 38 of the draw with seed 81437, where a string
# node of the coarse power-up sat at 141 MV
test calibration-state-false "a string node at megavolts stops the bench" -body {
    rosc_bench::read_state [state_with state_false 1.411256418606e+08] 1.8
} -returnCodes error -match glob -result {rosc_bench: */state_false.txt holds xdut.xr.n1 at 1.411256418606e+08 V, *}

test calibration-state-holds "the start state's power-up holds the ramps and Q by sources" -body {
    set text [with_settings {SIGNOFF_HEADER /run/header.spice SIGNOFF_NETLIST /run/cells.spice} {
        rosc_bench::state_deck state $stepped_rosc 1.8 -40
    }]
    lsearch -all -inline -regexp [split $text \n] {^(vhold|vvdd|tran|option temp)}
} -result {{vvdd vdd 0 pwl(0 0 10e-6 1.8)} {vhold_int1 xdut.int1 0 dc 0} {vhold_int2 xdut.int2 0 dc 0} {vhold_q xdut.q 0 dc 0} {option temp = -40} {tran 1e-6 60e-6 5.9e-05 1e-6 uic}}

test calibration-state-cut "a raw file cut inside its last point stops the bench" -body {
    rosc_bench::read_state [file join $cases state_cut.txt] 1.8
} -returnCodes error -match glob -result {rosc_bench: */state_cut.txt holds no whole point}

test calibration-state-garbled "a value that is no number stops the bench" -body {
    rosc_bench::read_state [file join $cases state_garbled.txt] 1.8
} -returnCodes error -match glob -result {rosc_bench: */state_garbled.txt line 21 cannot be read: '*5.43x8e-01'}

test calibration-state-no-block "a raw file without a node of the block stops the bench" -body {
    rosc_bench::read_state [file join $cases state_no_block.txt] 1.8
} -returnCodes error -match glob -result {rosc_bench: */state_no_block.txt holds no node of the block}

test calibration-state-missing "a missing raw file stops the bench" -body {
    rosc_bench::read_state [file join $cases no_state.txt] 1.8
} -returnCodes error -match glob -result {rosc_bench: */no_state.txt is missing}

test calibration-state-node-sets "the calibration deck sets each node of the start state and holds the ramps and Q" -body {
    set text [with_settings {SIGNOFF_HEADER /run/header.spice SIGNOFF_NETLIST /run/cells.spice} {
        rosc_bench::calibration_deck trim $stepped_rosc {supply 1.8 temperatures {-40 85} sweep 0 points {}} \
            {xdut.x 0.5438 xdut.xr.n1 0.5431}
    }]
    lsearch -all -inline -regexp [split $text \n] {^\.(ic|nodeset) }
} -result {{.ic v(xdut.int1)=0 v(xdut.int2)=0 v(xdut.q)=0} {.nodeset v(xdut.x)=0.5438} {.nodeset v(xdut.xr.n1)=0.5431}}

# LOG
set reading_lines {calibration reading 1: stage 4, 27 C, 1.8 V, TCTRIM 20, CTRIM 100
frequency = 3.2768000000e+04
duty = 5.0000000000e+01
current = 9.0000000000e-07}
set result_lines {tctrim_code = 2.0000000000e+01
ctrim_code = 1.0000000000e+02
trimmed_reading = 1.0000000000e+00
calibration_runs = 9.0000000000e+00
tc_exact = 2.0000000000e+01}

test calibration-log-whole "a whole log gives its reading and codes" -body {
    set result [rosc_bench::read_calibration "$reading_lines\n$result_lines" cal.log]
    list [dict get $result tctrim] [dict get $result ctrim] [dict get $result runs] \
        [dict get [lindex [dict get $result readings] 0] frequency] [dict get $result trimmed pass]
} -result {20 100 9 3.2768000000e+04 1}

test calibration-log-trimmed-other "a trimmed reading of other codes than the chosen ones stops the reader" -body {
    rosc_bench::read_calibration "$reading_lines\n[string map {"ctrim_code = 1.0" "ctrim_code = 1.1"} $result_lines]" cal.log
} -returnCodes error -result {rosc_bench: cal.log names reading 1.0000000000e+00 as the trimmed part, which is no search reading of the chosen codes}

test calibration-log-trimmed-missing "a trimmed reading that the log does not hold stops the reader" -body {
    rosc_bench::read_calibration "$reading_lines\n[string map {"trimmed_reading = 1.0" "trimmed_reading = 2.0"} $result_lines]" cal.log
} -returnCodes error -result {rosc_bench: cal.log names reading 2.0000000000e+00 as the trimmed part, which is no search reading of the chosen codes}

test calibration-log-trimmed-stage "a trimmed reading outside the search stops the reader" -body {
    rosc_bench::read_calibration "[string map {"stage 4" "stage 8"} $reading_lines]\n$result_lines" cal.log
} -returnCodes error -result {rosc_bench: cal.log names reading 1.0000000000e+00 as the trimmed part, which is no search reading of the chosen codes}

test calibration-log-dropped-stop "a stop whose breakpoint ngspice dropped stops the reader" -body {
    rosc_bench::read_calibration "Warning: command 'stop' would set breakpoint in the past, ignored!\n$reading_lines\n$result_lines" \
        cal.log
} -returnCodes error -result {rosc_bench: ngspice dropped a stop in cal.log line 1: 'Warning: command 'stop' would set breakpoint in the past, ignored!'}

test calibration-log-overflow "a frequency past the range of a double stops the reader" -body {
    rosc_bench::read_calibration [string map {3.2768000000e+04 1e400} "$reading_lines\n$result_lines"] cal.log
} -returnCodes error -result {rosc_bench: cal.log line 2 gives frequency no finite number: 'frequency = 1e400'}

test calibration-log-zero-frequency "a frequency of 0 or below stops the reader" -body {
    list [catch {rosc_bench::read_calibration [string map {3.2768000000e+04 0} "$reading_lines\n$result_lines"] cal.log} zero] \
        $zero [catch {rosc_bench::read_calibration [string map {3.2768000000e+04 -32768} "$reading_lines\n$result_lines"] \
        cal.log} negative] $negative
} -result {1 {rosc_bench: cal.log line 2 gives a frequency of 0 Hz: 'frequency = 0'} 1 {rosc_bench: cal.log line 2 gives a frequency of -32768 Hz: 'frequency = -32768'}}

test calibration-log-small-frequency "the smallest positive frequency is taken" -body {
    dict get [lindex [dict get [rosc_bench::read_calibration [string map {3.2768000000e+04 1e-300} \
        "$reading_lines\n$result_lines"] cal.log] readings] 0] frequency
} -result 1e-300

test calibration-log-garbled "a reading whose frequency is no number stops the reader" -body {
    rosc_bench::read_calibration [string map {3.2768000000e+04 3.27x8e+04} "$reading_lines\n$result_lines"] cal.log
} -returnCodes error -result {rosc_bench: cal.log line 2 gives frequency no finite number: 'frequency = 3.27x8e+04'}

test calibration-log-cut "a reading cut short before the next one stops the reader" -body {
    set text "[join [lrange [split $reading_lines \n] 0 2] \n]\n$reading_lines\n$result_lines"
    rosc_bench::read_calibration $text cal.log
} -returnCodes error -result {rosc_bench: cal.log line 4 starts a reading before the last one was whole}

test calibration-log-no-code "a log without the CTRIM code stops the reader" -body {
    rosc_bench::read_calibration "$reading_lines\n[string map {"\nctrim_code" "\nskipped_code"} $result_lines]" cal.log
} -returnCodes error -result {rosc_bench: cal.log gives no ctrim_code}

test calibration-log-measure-error "a failed edge measure stops the reader" -body {
    rosc_bench::read_calibration "$reading_lines\nError: measure  edge_rise  when(WHEN) : out of interval\n$result_lines" cal.log
} -returnCodes error -result {rosc_bench: ngspice stopped short in cal.log line 5: 'Error: measure  edge_rise  when(WHEN) : out of interval'}

test calibration-log-other-error "any other error stops the reader" -body {
    rosc_bench::read_calibration "$reading_lines\nError: no such vector vtcode\n$result_lines" cal.log
} -returnCodes error -result {rosc_bench: ngspice stopped short in cal.log line 5: 'Error: no such vector vtcode'}

test calibration-log-empty "a log without readings stops the reader" -body {
    rosc_bench::read_calibration $result_lines cal.log
} -returnCodes error -result {rosc_bench: cal.log holds no whole reading}

cleanupTests
