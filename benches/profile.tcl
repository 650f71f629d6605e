namespace eval profile {
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
}

# Readings of a calibration log, each with its stage, temperature, codes,
# frequency, simulated time and ngspice's running totals after it
proc profile::read_log {path} {
    variable number
    if {![file readable $path]} {
        error "profile: $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set readings {}
    set reading {}
    set keys {frequency simulated time points rejected}
    set index 0
    foreach line $lines {
        incr index
        set line [string trim $line]
        set key ""
        if {[regexp {^calibration reading (\d+): stage (\d+), (\S+) C, (\S+) V, TCTRIM (\d+), CTRIM (\d+)$} $line -> \
                pass stage temperature supply tctrim ctrim]} {
            if {$reading ne ""} {
                error "profile: $path line $index starts a reading before the last one was whole"
            }
            set reading [dict create stage $stage temperature $temperature tctrim $tctrim ctrim $ctrim]
            continue
        }
        if {$reading eq ""} {
            continue
        }
        if {[regexp {^frequency = (\S+)$} $line -> value]} {
            set key frequency
        } elseif {[regexp {^calibration cost: (\S+) s simulated$} $line -> value]} {
            set key simulated
        } elseif {[regexp {^Total analysis time \(seconds\) = (\S+)$} $line -> value]} {
            set key time
        } elseif {[regexp {^Transient timepoints = (\S+)$} $line -> value]} {
            set key points
        } elseif {[regexp {^Rejected timepoints = (\S+)$} $line -> value]} {
            set key rejected
        }
        if {$key eq ""} {
            continue
        }
        if {![regexp $number $value]} {
            error "profile: $path line $index gives $key no number: '$line'"
        }
        dict set reading $key $value
        if {[llength [lmap key $keys {expr {[dict exists $reading $key] ? $key : [continue]}}]] == [llength $keys]} {
            lappend readings $reading
            set reading {}
        }
    }
    if {$reading ne ""} {
        error "profile: $path ends inside a reading"
    }
    if {![llength $readings]} {
        error "profile: $path holds no reading"
    }
    return $readings
}

# The phase of a reading: a fresh start for a TC reading, the start at the
# trim temperature, a CTRIM reading, the sweep or a point
proc profile::phase {reading first_search} {
    set stage [dict get $reading stage]
    if {$stage < 4} {
        return "start for a TC reading"
    }
    if {$stage == 4 && $first_search} {
        return "start at the trim temperature"
    }
    if {![dict exists {4 {} 7 {} 8 {}} $stage]} {
        error "profile: a reading of stage $stage belongs to no phase"
    }
    return [dict get {4 "CTRIM reading" 7 "sweep reading" 8 "drift point"} $stage]
}

# Table rows of each phase: readings, periods, analysis time and its share of
# the run's wall time, timepoints and rejected steps a period. The rest of
# the wall time is outside the calibration's analyses.
proc profile::rows {readings wall} {
    set totals [dict create]
    set order {}
    set last [dict create time 0 points 0 rejected 0]
    set searched 0
    foreach reading $readings {
        set name [phase $reading [expr {[dict get $reading stage] == 4 && !$searched}]]
        if {[dict get $reading stage] == 4} {
            set searched 1
        }
        if {$name ni $order} {
            lappend order $name
            dict set totals $name {count 0 periods 0.0 time 0.0 points 0 rejected 0}
        }
        set periods [expr {[dict get $reading simulated] * [dict get $reading frequency]}]
        dict with totals $name {
            incr count
            set periods [expr {$periods + [dict get $reading simulated] * [dict get $reading frequency]}]
            set time [expr {$time + [dict get $reading time] - [dict get $last time]}]
            set points [expr {$points + [dict get $reading points] - [dict get $last points]}]
            set rejected [expr {$rejected + [dict get $reading rejected] - [dict get $last rejected]}]
        }
        set last $reading
    }
    if {$wall <= 0 || [dict get $last time] > $wall} {
        error "profile: a wall time of $wall s is less than the analyses' [dict get $last time] s"
    }
    set rows {}
    foreach name $order {
        dict with totals $name {
            lappend rows [format "| %s | %d | %.1f | %.1f | %.0f | %.0f | %.0f |" $name $count $periods $time \
                [expr {100.0 * $time / $wall}] [expr {$points / $periods}] [expr {$rejected / $periods}]]
        }
    }
    set rest [expr {$wall - [dict get $last time]}]
    lappend rows [format "| outside the analyses | | | %.1f | %.0f | | |" $rest [expr {100.0 * $rest / $wall}]]
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || ![string is double -strict [lindex $argv 1]]} {
        puts stderr "usage: tclsh benches/profile.tcl LOG WALL_SECONDS"
        exit 2
    }
    if {[catch {puts [join [profile::rows [profile::read_log [lindex $argv 0]] [lindex $argv 1]] \n]} message]} {
        puts stderr $message
        exit 1
    }
}
