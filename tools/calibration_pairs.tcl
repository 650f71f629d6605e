set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools cardview.tcl]

namespace eval calibration_pairs {
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
    variable corners {tt ss_hh}
    variable second {27 85}
}

# RUN LOG
# The TC code and the drift at each temperature that one drift run printed.
# Each temperature's line comes just before its figure.
proc calibration_pairs::read_run {log} {
    variable number
    set text [cardview::read_text $log]
    set code ""
    set drift [dict create]
    set temperature ""
    foreach line [split $text \n] {
        if {[regexp {^tctrim_code = (\S+)$} $line -> value]} {
            if {$code ne "" || ![string is integer -strict $value]} {
                error "calibration_pairs: $log gives the TC code twice or garbled: '$line'"
            }
            set code $value
        } elseif {[regexp {^(\S+) C, (\S+) V: } $line -> temperature]} {
            continue
        } elseif {[regexp {^temp_drift_pct = (.*)$} $line -> value]} {
            if {$temperature eq "" || ![regexp $number $value] || [dict exists $drift $temperature]} {
                error "calibration_pairs: $log gives a drift without its temperature or garbled: '$line'"
            }
            dict set drift $temperature $value
            set temperature ""
        }
    }
    if {$code eq "" || [dict size $drift] < 2} {
        error "calibration_pairs: $log holds no TC code or too few temperatures"
    }
    return [dict create code $code drift $drift]
}

# The drift of largest magnitude, sign kept
proc calibration_pairs::worst {drift} {
    set worst 0.0
    dict for {temperature value} $drift {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# COMPARISON
# One line for each pair at a corner, with its code, drifts and worst. Both
# runs must cover the same temperatures.
proc calibration_pairs::compare {corner first second labels} {
    if {[lsort -real [dict keys [dict get $first drift]]] ne [lsort -real [dict keys [dict get $second drift]]]} {
        error "calibration_pairs: the two runs at $corner cover different temperatures"
    }
    set lines {}
    foreach run [list $first $second] label $labels {
        set values [lmap temperature [lsort -real [dict keys [dict get $run drift]]] {
            format "%s C %+.3f" $temperature [dict get $run drift $temperature]
        }]
        lappend lines [format "%-6s %-14s TCTRIM %2d: %s, worst %+.3f %%" $corner $label [dict get $run code] \
            [join $values ", "] [worst [dict get $run drift]]]
    }
    return $lines
}

# STUDY
# The figures of both pairs at each corner, with no verdict, since the
# study shows finding 2 once and gates no row
proc calibration_pairs::main {root adjunct} {
    variable corners
    variable second
    if {![file readable $adjunct]} {
        error "calibration_pairs: the model adjunct $adjunct is missing, run make first"
    }
    set setup [cardview::configuration $root signoff/rosc.toml]
    set bench ""
    foreach entry [dict get $setup benches] {
        if {[dict get $entry name] eq "drift"} {
            set bench $entry
        }
    }
    if {$bench eq ""} {
        error "calibration_pairs: signoff/rosc.toml has no drift bench"
    }
    set spiceinit [file join $root build signoff rosc spice]
    set label "([join $second {, }])"
    set found {}
    foreach corner [dict get $setup corners] {
        set name [dict get $corner name]
        if {$name ni $corners} {
            continue
        }
        lappend found $name

        # The card-view rerun of make cardview is the first pair
        set first [read_run [file join $root build cardview rosc drift $name command.log]]
        set source [file join $root build signoff rosc spec drift $name]
        set target [file join $root build cardview rosc drift_[join $second _] $name]
        cardview::rerun_command $root $source $target $bench $corner $adjunct $spiceinit \
            [list --calibration [join $second ,]]
        foreach line [compare $name $first [read_run [file join $target command.log]] [list "(-40, 85)" $label]] {
            puts $line
        }
    }
    if {[lsort $found] ne [lsort $corners]} {
        error "calibration_pairs: signoff/rosc.limits.toml lacks a corner of [join $corners {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {
        puts stderr "usage: tclsh tools/calibration_pairs.tcl"
        exit 2
    }
    set adjunct [file join $root build models card_adjunct.spice]
    if {[catch {calibration_pairs::main $root $adjunct} message]} {
        puts stderr $message
        puts "calibration_pairs: ERROR, the second pair could not run"
        exit 1
    }
}
