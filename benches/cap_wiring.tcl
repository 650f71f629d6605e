# Wiring capacitance of each group of an extracted MIM array, as a table
proc wiring_table {path unit_ff} {
    if {![file readable $path]} {
        error "cap_wiring: cannot read $path"
    }
    if {![string is double -strict $unit_ff] || $unit_ff <= 0} {
        error "cap_wiring: the unit must be a positive capacitance in fF, got '$unit_ff'"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # UNITS AND WIRING
    set units [dict create]
    set wiring [dict create]
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase X* $line] && [string match *cap_mim_m3_1 [lindex $words 3]]} {
            set bottom [lindex $words 2]
            if {[regexp {^(B\d+|BASE)$} $bottom]} {
                dict incr units $bottom
            }
        } elseif {[string match C* $line]} {
            if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                error "cap_wiring: $path line $number is no capacitor: '$line'"
            }
            lassign $words name one other value
            foreach {net far} [list $one $other $other $one] {
                set kind [expr {$far eq "TOP" ? "top" : $far in {VSS untied_substrate 0} ? "ground" : "group"}]
                dict set wiring $net $kind [expr {([dict exists $wiring $net $kind] ? [dict get $wiring $net $kind] : 0.0) + $value}]
            }
        }
    }
    if {![dict size $units]} {
        error "cap_wiring: $path holds no active MIM unit"
    }

    # TABLE
    set rows {}
    lappend rows "| Group | Units | To TOP, fF | To VSS, fF | To other groups, fF | To TOP, units | To VSS, units |"
    lappend rows "|---|---|---|---|---|---|---|"
    foreach net [lsort -dictionary [dict keys $units]] {
        set values {}
        foreach kind {top ground group} {
            lappend values [expr {[dict exists $wiring $net $kind] ? [dict get $wiring $net $kind] * 1e15 : 0.0}]
        }
        lassign $values top ground group
        lappend rows [format "| %s | %d | %.2f | %.2f | %.2f | %.3f | %.3f |" $net [dict get $units $net] \
            $top $ground $group [expr {$top / $unit_ff}] [expr {$ground / $unit_ff}]]
    }
    return [join $rows \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/cap_wiring.tcl EXTRACTED_NETLIST UNIT_FF"
        exit 2
    }
    if {[catch {puts [wiring_table {*}$argv]} message]} {
        puts stderr $message
        exit 1
    }
}
