package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

foreach patch [lsort [glob -directory [file join $root tests faults] *.patch]] {
    set name [file rootname [file tail $patch]]

    test fault-$name-says "$name says in its first line that it is a deliberate test bug" -body {
        set channel [open $patch]
        set first [gets $channel]
        close $channel
        string match "Deliberate test bug*" $first
    } -result 1

    test fault-$name-applies "$name applies to the tree as it is" -body {
        exec patch -p1 --dry-run --directory $root --input $patch
    } -match glob -result {checking file *}
}

cleanupTests
