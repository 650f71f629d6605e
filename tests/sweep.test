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

cleanupTests
