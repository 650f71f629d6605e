namespace eval analysis_gap {
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
}

# A figure that one run printed, exactly once. The caller's prefix leads
# every error.
proc analysis_gap::read_figure {log name {prefix analysis_gap}} {
    variable number
    if {![file readable $log]} {
        error "$prefix: $log is missing"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            if {![regexp $number $value]} {
                error "$prefix: $log gives $name no number: '$line'"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "$prefix: $log prints $name [llength $values] times, not once"
    }
    return [lindex $values 0]
}

# The drift bench prints analysis_gap, its largest distance from the hand
# analysis's prediction in units of the error that the analysis states. Each
# corner's run must print it once, at most 1. A distance below 0 is a broken
# run, never a pass.
proc analysis_gap::check {folder corners} {
    set failed 0
    foreach corner $corners {
        set log [file join $folder $corner command.log]
        set gap [read_figure $log analysis_gap]
        if {$gap < 0} {
            error "analysis_gap: $log gives analysis_gap $gap, and a distance is never below 0"
        }
        set verdict [expr {$gap <= 1.0 ? "PASS" : "FAIL"}]
        if {$verdict eq "FAIL"} {
            incr failed
        }
        puts [format "%-4s %s: %s of the analysis's error" $verdict $corner $gap]
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/analysis_gap.tcl BENCH_FOLDER CORNER ..."
        exit 2
    }
    puts "drift runs in [lindex $argv 0]:"
    if {[catch {analysis_gap::check [lindex $argv 0] [lrange $argv 1 end]} failed]} {
        puts stderr $failed
        puts "analysis_gap: ERROR"
        exit 1
    }
    if {$failed} {
        puts "analysis_gap: FAIL, $failed corners"
        exit 1
    }
    puts "analysis_gap: PASS, [expr {[llength $argv] - 1}] corners"
}
