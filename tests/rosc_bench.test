package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rosc_bench]
source [file join $root benches rosc_bench.tcl]

# SYNTHETIC WAVEFORMS
# CLK of straight pieces, its 0.2 us edges centred on rises at 2 us + k x
# period and on falls one duty later. Each piece is sampled at uneven
# fractions that skip its middle, so that every crossing lies between two
# samples. The current drawn follows CLK from base to base + extra, a mean of
# base + extra x duty over whole periods.
proc square_wave {period duty count {supply 1.8} {base 0.5e-6} {extra 1.0e-6}} {
    set edge 0.2e-6
    set points {0.0 0.0}
    for {set index 0} {$index < $count} {incr index} {
        set rise [expr {2e-6 + $index * $period}]
        set fall [expr {$rise + $duty * $period}]
        lappend points [expr {$rise - $edge / 2}] 0.0 [expr {$rise + $edge / 2}] 1.0 \
            [expr {$fall - $edge / 2}] 1.0 [expr {$fall + $edge / 2}] 0.0
    }
    lappend points [expr {2e-6 + $count * $period - $edge}] 0.0

    set times {}
    set clock {}
    set current {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        foreach fraction {0.0 0.137 0.29 0.61 0.83} {
            set level [expr {$v0 + ($v1 - $v0) * $fraction}]
            lappend times [expr {$t0 + ($t1 - $t0) * $fraction}]
            lappend clock [expr {$level * $supply}]
            lappend current [expr {-($base + $extra * $level)}]
        }
    }
    lassign [lrange $points end-1 end] last level
    lappend times $last
    lappend clock [expr {$level * $supply}]
    lappend current [expr {-($base + $extra * $level)}]
    return [list $times $clock $current]
}

# Rising edges from a start and a list of periods in us
proc rises_of {start periods} {
    set rises [list [expr {$start * 1e-6}]]
    foreach period $periods {
        set start [expr {$start + $period}]
        lappend rises [expr {$start * 1e-6}]
    }
    return $rises
}

proc microseconds {values} {
    return [lmap value $values {format %.4f [expr {$value * 1e6}]}]
}

# Saved and restored SIGNOFF_* variables, unset ones unset again
proc save_settings {names} {
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    return [list $names $saved]
}

proc restore_settings {state} {
    lassign $state names saved
    foreach name $names {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
}

# EDGES
test rosc-bench-edges-between "a crossing between two samples is interpolated" -body {
    # rise: 1 us + 0.7 / 1.6 x 2 us; fall: 4.5 us + 0.3 / 1.2 x 1.5 us
    set times {0.0 1.0e-6 3.0e-6 4.0e-6 4.5e-6 6.0e-6}
    set clock {0.0 0.2 1.8 1.8 1.2 0.0}
    list [microseconds [rosc_bench::edges $times $clock 0.9 rise]] [microseconds [rosc_bench::edges $times $clock 0.9 fall]]
} -result {1.8750 4.8750}

test rosc-bench-edges-senses "rises and falls of a 40 % CLK are not swapped" -body {
    lassign [square_wave 25e-6 0.4 3] times clock
    list [microseconds [rosc_bench::edges $times $clock 0.9 rise]] [microseconds [rosc_bench::edges $times $clock 0.9 fall]]
} -result {{2.0000 27.0000 52.0000} {12.0000 37.0000 62.0000}}

# CHARGE
test rosc-bench-charge-constant "a constant 2 uA drawn over 4.8 us is 9.6 pC" -body {
    set times {0.0 1.0e-6 2.5e-6 4.0e-6 7.0e-6}
    set current [lrepeat 5 -2.0e-6]
    format %.4f [expr {[rosc_bench::charge $times $current 0.4e-6 5.2e-6] * 1e12}]
} -result 9.6000

test rosc-bench-charge-ramp "a ramp of 1 uA + 0.2 A/s x t over 0.4 to 5.2 us is 7.488 pC" -body {
    # 4.8 us at the 2.8 us midpoint's 1.56 uA
    set times {0.0 1.0e-6 2.5e-6 4.0e-6 7.0e-6}
    set current [lmap time $times {expr {-(1.0e-6 + 0.2 * $time)}}]
    format %.4f [expr {[rosc_bench::charge $times $current 0.4e-6 5.2e-6] * 1e12}]
} -result 7.4880

# STEADY STATE
test rosc-bench-steady-hand "a 25 us, 40 % CLK drawing 0.5 + 1.0 x 0.4 uA" -body {
    set result [rosc_bench::steady [square_wave 25e-6 0.4 6] 1.8]
    list [format %.3f [dict get $result frequency]] [format %.4f [expr {[dict get $result current] * 1e6}]] \
        [format %.3f [dict get $result duty]] [llength [dict get $result rises]]
} -result {40000.000 0.9000 40.000 6}

test rosc-bench-steady-high-duty "a 70 % CLK reads 70 %, its current 0.5 + 1.0 x 0.7 uA" -body {
    set result [rosc_bench::steady [square_wave 30e-6 0.7 5] 1.8]
    list [format %.3f [dict get $result frequency]] [format %.4f [expr {[dict get $result current] * 1e6}]] \
        [format %.3f [dict get $result duty]]
} -result {33333.333 1.2000 70.000}

test rosc-bench-steady-three "three rises are too few" -body {
    rosc_bench::steady [square_wave 25e-6 0.4 3] 1.8
} -returnCodes error -result {rosc_bench: CLK rose only 3 times, too few for a period}

test rosc-bench-steady-four "four rises give the period" -body {
    format %.3f [dict get [rosc_bench::steady [square_wave 25e-6 0.4 4] 1.8] frequency]
} -result 40000.000

# SETTLING
test rosc-bench-settle-slow "a slow start settles at the end of its 30.4 us period" -body {
    # final 30 us; 31 us is 3.3 % off, 30.4 us 1.3 %
    format %.3f [expr {[rosc_bench::settle [rises_of 5 {40 34 31 30.4 30.1 30 30}] 0.02] * 1e6}]
} -result 140.400

test rosc-bench-settle-overshoot "an overshoot settles at the end of its 29.6 us period" -body {
    # final 30 us; 28.9 us is 3.7 % off, 29.6 us 1.3 %
    format %.3f [expr {[rosc_bench::settle [rises_of 5 {40 27 28.9 29.6 30.1 30 30}] 0.02] * 1e6}]
} -result 130.500

test rosc-bench-settle-boundary "1.9 % off settles and 2.1 % off does not, above and below" -body {
    lmap period {30.57 30.63 29.43 29.37} {
        format %.3f [expr {[rosc_bench::settle [rises_of 5 [list 40 $period 30.2 30 30]] 0.02] * 1e6}]
    }
} -result {75.570 105.830 74.430 104.570}

test rosc-bench-settle-never "a CLK that never comes within 2 % fails" -body {
    rosc_bench::settle [rises_of 5 {40 36 33 31 30 30}] 0.02
} -returnCodes error -result {rosc_bench: no period before the last two came within 2.0 % of the final one}

test rosc-bench-settle-few "four rises are too few to settle" -body {
    rosc_bench::settle [rises_of 5 {30 30 30}] 0.02
} -returnCodes error -result {rosc_bench: CLK rose only 4 times, it never reached its final period}

# WAVEFORM FILE
test rosc-bench-read-clean "a clean file gives time, CLK and current" -body {
    rosc_bench::read_waveform [file join $cases clean.data]
} -result {{0.00000000e+00 1.00000000e-06 2.50000000e-06 4.00000000e-06} {0.00000000e+00 3.51000000e-01 1.79900000e+00 1.80000000e+00} {-1.20000000e-12 -8.71000000e-07 -9.02000000e-07 -8.95000000e-07}}

test rosc-bench-read-short "a line of three columns stops the reader" -body {
    rosc_bench::read_waveform [file join $cases three_columns.data]
} -returnCodes error -match glob -result {rosc_bench: */three_columns.data line 3 cannot be read: ' 2.50000000e-06  1.79900000e+00  2.50000000e-06'}

test rosc-bench-read-header "a line of names stops the reader" -body {
    rosc_bench::read_waveform [file join $cases header.data]
} -returnCodes error -match glob -result {rosc_bench: */header.data line 1 cannot be read: 'time  v(clk)  time  i(vvdd)'}

test rosc-bench-read-word-time "a word in the time column stops the reader" -body {
    rosc_bench::read_waveform [file join $cases word_time.data]
} -returnCodes error -match glob -result {rosc_bench: */word_time.data line 3 cannot be read: ' time  1.79900000e+00  2.50000000e-06 -9.02000000e-07'}

test rosc-bench-read-empty "an empty file stops the reader" -body {
    rosc_bench::read_waveform [file join $cases empty.data]
} -returnCodes error -match glob -result {rosc_bench: */empty.data holds no waveform}

test rosc-bench-read-missing "a missing file stops the reader" -body {
    rosc_bench::read_waveform [file join [temporaryDirectory] absent.data]
} -returnCodes error -match glob -result {rosc_bench: */absent.data is missing}

# PARAMETERS AND ENVIRONMENT
set rosc {
    capacitor {bits 8}
    resistor {pairs 6}
    codes {tt {card {tctrim 55 ctrim 159} ngspice {tctrim 0 ctrim 159}} ff_ll {card {tctrim 54 ctrim 222}}}
}

test rosc-bench-codes "a corner's codes in a view, TCTRIM first" -body {
    list [rosc_bench::codes $rosc tt card] [rosc_bench::codes $rosc ff_ll card]
} -result {{55 159} {54 222}}

test rosc-bench-codes-corner "a corner missing from parameters.tcl stops the bench" -body {
    rosc_bench::codes $rosc ss_hh card
} -returnCodes error -result {rosc_bench: parameters.tcl has no card codes for corner ss_hh}

test rosc-bench-codes-view "a view missing from a corner stops the bench" -body {
    rosc_bench::codes $rosc ff_ll ngspice
} -returnCodes error -result {rosc_bench: parameters.tcl has no ngspice codes for corner ff_ll}

test rosc-bench-setting-unset "an unset SIGNOFF variable stops the bench" -setup {
    set state [save_settings SIGNOFF_CORNER]
    unset -nocomplain env(SIGNOFF_CORNER)
} -body {
    rosc_bench::setting SIGNOFF_CORNER
} -cleanup {
    restore_settings $state
} -returnCodes error -result {rosc_bench: SIGNOFF_CORNER is not set, the bench runs under signoff}

test rosc-bench-setting-empty "an empty SIGNOFF variable stops the bench" -setup {
    set state [save_settings SIGNOFF_CORNER]
    set env(SIGNOFF_CORNER) ""
} -body {
    rosc_bench::setting SIGNOFF_CORNER
} -cleanup {
    restore_settings $state
} -returnCodes error -result {rosc_bench: SIGNOFF_CORNER is not set, the bench runs under signoff}

# PARAMETERS FILE
# Roots named outright under build, because tcltest's default temporary
# directory is the working directory when the file runs alone
set bench_scratch [file join $root build tests rosc_bench]
file delete -force $bench_scratch

# A root whose parameters.tcl holds the first LENGTH characters of the
# committed one, none where LENGTH is empty, and a copy of the bench
proc bench_root {name length} {
    set folder [file join $::bench_scratch $name]
    file mkdir [file join $folder blocks gt_rosc] [file join $folder benches]
    file copy [file join $::root benches rosc_bench.tcl] [file join $folder benches]
    if {$length ne ""} {
        set channel [open [file join $::root blocks gt_rosc parameters.tcl]]
        set text [read $channel $length]
        close $channel
        set channel [open [file join $folder blocks gt_rosc parameters.tcl] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# Exit status and stderr of the bench command in a root
proc bench_command {folder args} {
    if {[catch {exec tclsh [file join $folder benches rosc_bench.tcl] {*}$args} message options]} {
        return [list [lindex [dict get $options -errorcode] end] $message]
    }
    return [list 0 $message]
}

test rosc-bench-parameters-committed "the committed parameters give every corner's codes" -body {
    dict keys [dict get [rosc_bench::parameters $root] codes]
} -result {tt ss_hh ff_ll ff_hh ss_ll sf_hl fs_lh}

test rosc-bench-parameters-missing "a missing parameters file stops the reader and names it" -body {
    rosc_bench::parameters [bench_root missing {}]
} -returnCodes error -match glob -result {rosc_bench: */missing/blocks/gt_rosc/parameters.tcl is missing}

test rosc-bench-parameters-cut "a parameters file cut inside its dict stops the reader and names it" -body {
    rosc_bench::parameters [bench_root cut 1500]
} -returnCodes error -match glob -result {rosc_bench: */cut/blocks/gt_rosc/parameters.tcl cannot be read: missing close-brace}

# After a whole file, so that the earlier file's dict must not be taken
test rosc-bench-parameters-header "a parameters file cut before its dict stops the reader" -body {
    rosc_bench::parameters $root
    rosc_bench::parameters [bench_root header 100]
} -returnCodes error -match glob -result {rosc_bench: */header/blocks/gt_rosc/parameters.tcl sets no gt_rosc}

test rosc-bench-command-missing "the bench without parameters prints one line and exits 1" -body {
    bench_command [bench_root command_missing {}] trim
} -match glob -result {1 {rosc_bench: */command_missing/blocks/gt_rosc/parameters.tcl is missing}}

test rosc-bench-command-cut "the bench with cut parameters prints one line and exits 1" -body {
    bench_command [bench_root command_cut 1500] drift
} -match glob -result {1 {rosc_bench: */command_cut/blocks/gt_rosc/parameters.tcl cannot be read: missing close-brace}}

# DECK
test rosc-bench-deck-codes "CTRIM 159 and TCTRIM 41 tie their bits to VDD or 0 V, highest first" -setup {
    set state [save_settings {SIGNOFF_HEADER SIGNOFF_NETLIST}]
    set env(SIGNOFF_HEADER) /run/tt/header.spice
    set env(SIGNOFF_NETLIST) /run/tt/cells.spice
} -body {
    # 159 = 1001 1111, 41 = 10 1001
    set text [rosc_bench::deck_text trim $rosc {41 159} [list "pwl(0 0 10e-6 1.8)"] 27 160e-6]
    join [lsearch -all -inline -regexp [split $text \n] {^(\.include |[ev]t?ctrim\d|xdut )}] \n
} -cleanup {
    restore_settings $state
} -result {.include "/run/tt/header.spice"
.include "/run/tt/cells.spice"
ectrim7 ctrim7 0 vdd 0 1
vctrim6 ctrim6 0 0
vctrim5 ctrim5 0 0
ectrim4 ctrim4 0 vdd 0 1
ectrim3 ctrim3 0 vdd 0 1
ectrim2 ctrim2 0 vdd 0 1
ectrim1 ctrim1 0 vdd 0 1
ectrim0 ctrim0 0 vdd 0 1
etctrim5 tctrim5 0 vdd 0 1
vtctrim4 tctrim4 0 0
etctrim3 tctrim3 0 vdd 0 1
vtctrim2 tctrim2 0 0
vtctrim1 tctrim1 0 0
etctrim0 tctrim0 0 vdd 0 1
xdut vdd 0 clk ctrim7 ctrim6 ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 tctrim5 tctrim4 tctrim3 tctrim2 tctrim1 tctrim0 gt_rosc}

# FORM
test rosc-bench-form-values "no form reads 0, and 2.0 reads 2" -setup {
    set state [save_settings SIGNOFF_FORM]
} -body {
    unset -nocomplain env(SIGNOFF_FORM)
    set none [rosc_bench::form]
    set env(SIGNOFF_FORM) 2.0
    list $none [rosc_bench::form]
} -cleanup {
    restore_settings $state
} -result {0 2}

# signoff passes --at form=0 as 0.0
test rosc-bench-form-zero "a form of 0.0 reads as the short form 0" -setup {
    set state [save_settings SIGNOFF_FORM]
    set env(SIGNOFF_FORM) 0.0
} -body {
    rosc_bench::form
} -cleanup {
    restore_settings $state
} -result 0

test rosc-bench-form-one "a form of 1.0 reads as the long form 1" -setup {
    set state [save_settings SIGNOFF_FORM]
    set env(SIGNOFF_FORM) 1.0
} -body {
    rosc_bench::form
} -cleanup {
    restore_settings $state
} -result 1

test rosc-bench-form-fraction "a form of 1.5 stops the bench" -setup {
    set state [save_settings SIGNOFF_FORM]
    set env(SIGNOFF_FORM) 1.5
} -body {
    rosc_bench::form
} -cleanup {
    restore_settings $state
} -returnCodes error -result {rosc_bench: form '1.5' is no whole number}

test rosc-bench-form-garbled "a form that is no number stops the bench" -setup {
    set state [save_settings SIGNOFF_FORM]
    set env(SIGNOFF_FORM) long
} -body {
    rosc_bench::form
} -cleanup {
    restore_settings $state
} -returnCodes error -result {rosc_bench: form 'long' is no whole number}

test rosc-bench-form-unknown "the trim bench has no form 3 and the startup bench no form 2" -setup {
    set state [save_settings SIGNOFF_FORM]
} -body {
    set env(SIGNOFF_FORM) 3
    catch {rosc_bench::trim $rosc ngspice} trim
    set env(SIGNOFF_FORM) 2
    catch {rosc_bench::startup $rosc ngspice} startup
    list $trim $startup
} -cleanup {
    restore_settings $state
} -result {{rosc_bench: the trim bench has no form 3} {rosc_bench: the startup bench has no form 2}}

file delete -force $bench_scratch
cleanupTests
