package require tcltest
namespace import tcltest::*
package require glacialtick

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells sweep.tcl]
set names [lmap {name primitive parameters} $sweep {set name}]

proc configured_cells {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "$path has no cells list"
    }
    return [regexp -all -inline {[A-Za-z0-9_]+} [string map {\" " "} $list]]
}

test sweep-configured "every sweep point is a cell of the primitive sign-off, in order" -body {
    expr {[configured_cells [file join $root signoff prims.toml]] eq $names}
} -result 1

test sweep-names "sweep cell names are unique" -body {
    expr {[llength [lsort -unique $names]] == [llength $names]}
} -result 1

foreach {name primitive parameters} $sweep {
    test sweep-layout-$name "$name draws without Magic" -body {
        set layout [glacialtick::${primitive}_layout $parameters]
        expr {[llength [dict get $layout shapes]] > 0 && [llength [dict get $layout instances]] > 0}
    } -result 1
}

# OSCILLATOR SIZES
# The points that gt_rosc's parts call for, each as primitive and parameters
proc oscillator_points {rosc} {
    set devices [dict get $rosc devices]
    foreach part [dict keys $devices] {
        set $part [list [dict get $devices $part w] [dict get $devices $part l]]
    }
    set points {}
    foreach part {tc_switch reset} {
        lappend points mos_switch [list type [dict get $devices $part model] w [lindex [set $part] 0] l [lindex [set $part] 1]]
    }
    for {set bit 0} {$bit < [dict get $rosc capacitor bits]} {incr bit} {
        set w [expr {(1 << $bit) * [lindex $cap_switch 0]}]
        lappend points mos_switch [list type [dict get $devices cap_switch model] w [format %g $w] l [lindex $cap_switch 1]]
    }
    foreach part {latch_tip_n latch_tip_p} {
        lappend points moscap [list type [dict get $devices $part model] w [lindex [set $part] 0] l [lindex [set $part] 1]]
    }
    lappend points gate [list kind stack type [dict get $devices startup_leak model] \
        w [lindex $startup_leak 0] l [lindex $startup_leak 1] count 4]
    lappend points gate [list kind inverter n [list $logic_n] p [list $logic_p]]
    lappend points gate [list kind inverter n [list $reset_sense_n] p [list $reset_sense_p]]
    lappend points gate [list kind inverter n [list $buffer_n] p [list $buffer_p]]
    lappend points gate [list kind nor3 n [list $latch_strong_n $logic_n $logic_n] p [list $logic_p $logic_p $logic_p]]
    lappend points gate [list kind nor2 n [list $logic_n $logic_n] p [list $latch_strong_p $latch_strong_p]]
    lappend points gate [list kind andnot n [list $logic_n $logic_n $logic_n] p [list $logic_p $logic_p $logic_p]]
    return $points
}

# Points that no sweep entry of the same primitive matches key by key
proc missing_points {points sweep} {
    set missing {}
    foreach {primitive wanted} $points {
        set found 0
        foreach {name kind parameters} $sweep {
            if {$kind ne $primitive} {
                continue
            }
            set same 1
            dict for {key value} $wanted {
                if {![dict exists $parameters $key] || [dict get $parameters $key] ne $value} {
                    set same 0
                }
            }
            incr found $same
        }
        if {!$found} {
            lappend missing [list $primitive $wanted]
        }
    }
    return $missing
}

source [file join $root blocks gt_rosc parameters.tcl]

test sweep-oscillator-sizes "every switch, capacitor and gate size of gt_rosc has a sweep point" -body {
    missing_points [oscillator_points $gt_rosc] $sweep
} -result {}

# The logic nfet stands in the inverter, both NORs and the AND-NOT
test sweep-oscillator-sizes-changed "a logic nfet of 0.5 um that no point draws leaves four points missing" -body {
    set changed $gt_rosc
    dict set changed devices logic_n w 0.5
    llength [missing_points [oscillator_points $changed] $sweep]
} -result 4

cleanupTests
