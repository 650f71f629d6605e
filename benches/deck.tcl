set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
set generator [file tail $argv0]
set sweep_file [file join $root cells sweep.tcl]
set output [file join $root benches [file rootname $generator].sp]
if {[llength $argv] == 2} {
    lassign $argv sweep_file output
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh benches/$generator \[SWEEP OUTPUT\]"
    exit 2
}
source $sweep_file

# Deck lines to the output file
proc write_deck {lines} {
    set channel [open $::output w]
    puts $channel [join $lines \n]
    close $channel
}

# Sweep points of one primitive, as cell and parameters
proc sweep_points {primitive {required 1}} {
    set points {}
    foreach {cell kind parameters} $::sweep {
        if {$kind eq $primitive} {
            lappend points $cell $parameters
        }
    }
    if {$required && ![llength $points]} {
        error "benches/$::generator: the sweep holds no $primitive point"
    }
    return $points
}
