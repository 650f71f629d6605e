set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools toml.tcl]
source [file join $root tools analysis_gap.tcl]

namespace eval formula_card {}

# Bounds of the formula_match row in the oscillator's locked limits. A
# bound that is no number, or a pair that is inverted, is an error of the
# limits, never a miss of the runs.
proc formula_card::bounds {path} {
    set limits [toml::read_file $path]
    set rows [expr {[dict exists $limits spec] ? [dict get $limits spec] : {}}]
    foreach row $rows {
        if {![dict exists $row name] || [dict get $row name] ne "formula_match"} {
            continue
        }
        set bounds {}
        foreach key {min max} {
            if {![dict exists $row $key]} {
                error "formula_card: the formula_match row of $path lacks its $key"
            }
            set value [dict get $row $key]
            if {![regexp $analysis_gap::number $value] || abs($value) == Inf} {
                error "formula_card: the formula_match row of $path gives $key '$value', no number"
            }
            lappend bounds $value
        }
        lassign $bounds min max
        if {$min > $max} {
            error "formula_card: the formula_match row of $path gives min $min above max $max"
        }
        return $bounds
    }
    error "formula_card: $path has no formula_match row"
}

# The drift bench's card-view reruns print formula_err_pct for their trimmed
# part at 27 C, in the card view that signoff's trim runs cannot give
proc formula_card::check {folder corners bounds} {
    lassign $bounds min max
    set failed 0
    foreach corner $corners {
        set value [analysis_gap::read_figure [file join $folder $corner command.log] formula_err_pct formula_card]
        set verdict [expr {$value >= $min && $value <= $max ? "PASS" : "FAIL"}]
        if {$verdict eq "FAIL"} {
            incr failed
        }
        puts [format "%-4s %s: formula_err_pct %s, limits %s to %s" $verdict $corner $value $min $max]
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/formula_card.tcl BENCH_FOLDER CORNER ..."
        exit 2
    }
    puts "card-view drift runs in [lindex $argv 0]:"
    if {[catch {
        formula_card::check [lindex $argv 0] [lrange $argv 1 end] [formula_card::bounds [file join $root signoff rosc.limits.toml]]
    } failed]} {
        puts stderr $failed
        puts "formula_card: ERROR"
        exit 1
    }
    if {$failed} {
        puts "formula_card: FAIL, $failed corners"
        exit 1
    }
    puts "formula_card: PASS, [expr {[llength $argv] - 1}] corners"
}
