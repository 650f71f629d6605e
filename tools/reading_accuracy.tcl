set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval reading_accuracy {
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}

    # The calibration's readings against the reference of the same codes, in
    # %, and the readings that the trim bench's form 2 compares in each run
    variable limit 0.02
    variable count 2
}

# Every reference_err_pct that a run's command log prints
proc reading_accuracy::read_errors {path} {
    variable number
    variable count
    if {![file readable $path]} {
        error "reading_accuracy: $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set errors {}
    set index 0
    foreach line $lines {
        incr index
        if {![regexp {^reference_err_pct\M} $line]} {
            continue
        }
        if {![regexp {^reference_err_pct = (\S+)$} $line -> value] || ![regexp $number $value]} {
            error "reading_accuracy: $path line $index gives no number: '$line'"
        }
        lappend errors $value
    }
    if {[llength $errors] != $count} {
        error "reading_accuracy: $path gives [llength $errors] reference_err_pct, not $count"
    }
    return $errors
}

# PASS or FAIL for each reading of each run, and the number that failed
proc reading_accuracy::check {folder runs} {
    variable limit
    set failed 0
    foreach run $runs {
        foreach value [read_errors [file join $folder $run command.log]] {
            set verdict [expr {abs($value) <= $limit ? "PASS" : "FAIL"}]
            if {$verdict eq "FAIL"} {
                incr failed
            }
            puts [format "%-4s %s: reference_err_pct %s, limit %s" $verdict $run $value $limit]
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/reading_accuracy.tcl BENCH_FOLDER RUN ..."
        exit 2
    }
    if {[catch {reading_accuracy::check [lindex $argv 0] [lrange $argv 1 end]} failed]} {
        puts stderr $failed
        puts "accuracy: ERROR"
        exit 1
    }
    if {$failed} {
        puts "accuracy: FAIL, $failed readings"
        exit 1
    }
    puts "accuracy: PASS, [expr {[llength $argv] - 1}] runs"
}
