package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools truth_table.tcl]
set gates [file join $root tests cases truth_table gates.spice]
set scratch [file join $root build tests truth_table]
file delete -force $scratch

proc statuses {results} {
    return [lsort -unique [lmap result $results {lindex $result 0}]]
}

proc run_fixture {cell kind} {
    global gates scratch
    return [truth_table::check $gates $cell $kind [file join $scratch $cell] $::env(PDK_ROOT)]
}

# TABLES
foreach {kind table} {
    inverter {0 1 1 0}
    nor2 {00 1 01 0 10 0 11 0}
    nor3 {000 1 001 0 010 0 011 0 100 0 101 0 110 0 111 0}
    andnot {00 0 01 0 10 1 11 0}
} {
    test truth-table-$kind "the $kind's table, A first" -body {
        truth_table::expected $kind
    } -result $table
}

test truth-table-unknown-kind "a kind with no table is refused" -body {
    truth_table::expected nand2
} -returnCodes error -result {truth_table: no truth table for a gate of kind 'nand2'}

# LEVELS
# 0.9 and 0.1 of 1.8 V are 1.62 and 0.18 V
foreach {name value result} {
    high-inside 1.621 pass
    high-past 1.619 fail
    low-inside 0.179 pass
    low-past 0.181 fail
} {
    test truth-judge-$name "an output of $value V against the levels" -body {
        set results [truth_table::judge cell inverter [dict create 0 $value 1 $value]]
        lindex $results [expr {$value > 0.9 ? 0 : 1}] 0
    } -result $result
}

test truth-judge-wrong "a level opposite to the table fails" -body {
    truth_table::judge cell inverter {0 0.0 1 0.0}
} -result {{fail {cell: inputs 0 give Y at 0.000 V, read as 0, where the inverter's table has 1}} {pass {cell: inputs 1 give Y at 0.000 V, read as 0, where the inverter's table has 0}}}

test truth-judge-missing "a combination with no level fails" -body {
    truth_table::judge cell nor2 {00 1.8 01 0 10 0}
} -result {{pass {cell: inputs 00 give Y at 1.800 V, read as 1, where the nor2's table has 1}} {pass {cell: inputs 01 give Y at 0.000 V, read as 0, where the nor2's table has 0}} {pass {cell: inputs 10 give Y at 0.000 V, read as 0, where the nor2's table has 0}} {fail {cell: no output level at inputs 11}}}

# READERS
test truth-ports-continued "ports run on over a continuation line" -body {
    truth_table::ports $gates swapped_andnot
} -result {A B Y VDD VSS}

test truth-ports-absent "a netlist without the cell is refused" -body {
    truth_table::ports $gates nor9
} -returnCodes error -match glob -result {truth_table: * holds no subcircuit nor9}

test truth-levels-garbled "a garbled level line is refused" -setup {
    set log [makeFile "R 01 1.8\nR 1x 0.0\n" garbled.log]
} -body {
    truth_table::levels $log
} -cleanup {
    removeFile garbled.log
} -returnCodes error -match glob -result {truth_table: cannot read 'R 1x 0.0' in *}

test truth-levels-missing "a missing log is refused" -body {
    truth_table::levels [file join $scratch none.log]
} -returnCodes error -match glob -result {truth_table: the log * is missing}

# FIXTURE GATES
# Hand-written gates in ngspice at tt: one right, one with its output
# inverted, one with its inputs swapped, and three that cannot be read
test truth-fixture-inverter "a right inverter passes every combination" -body {
    statuses [run_fixture good_inverter inverter]
} -result pass

test truth-fixture-inverted "a NOR2 followed by an inverter fails at every combination" -body {
    llength [lsearch -all -index 0 [run_fixture inverted_nor2 nor2] fail]
} -result 4

test truth-fixture-swapped "an AND-NOT with its inputs swapped fails at 01 and 10" -body {
    lmap result [run_fixture swapped_andnot andnot] {lindex $result 0}
} -result {pass fail fail pass}

test truth-fixture-mid-rail "an output at half the supply is no level" -body {
    lindex [run_fixture mid_rail inverter] 0
} -result {fail {mid_rail: Y at 0.900 V at inputs 0 is no logic level}}

test truth-fixture-extra-port "a port that the check cannot drive fails" -body {
    run_fixture extra_port inverter
} -result {{fail {truth_table: extra_port has a port EN that the check cannot drive}}}

test truth-fixture-no-ground "a gate without VSS fails" -body {
    run_fixture no_ground inverter
} -result {{fail {truth_table: no_ground has no port VSS}}}

test truth-fixture-missing "a missing netlist fails" -body {
    truth_table::check [file join $scratch none.spice] good_inverter inverter [file join $scratch missing] $::env(PDK_ROOT)
} -match glob -result {{fail {truth_table: the netlist * is missing}}}

# GATES OF THE SWEEP
# Every gate point of cells/sweep.tcl, extracted from its built layout by
# Magic and simulated at tt
source [file join $root cells sweep.tcl]
set points {}
foreach {cell primitive parameters} $sweep {
    if {$primitive eq "gate" && [dict get $parameters kind] ne "stack"} {
        lappend points $cell [dict get $parameters kind]
    }
}

test truth-sweep-has-gates "the sweep holds gate points" -body {
    expr {[llength $points] > 0}
} -result 1

set extracted [file join $scratch extracted]
file mkdir $extracted
set script [file join $extracted extract.tcl]
set channel [open $script w]
foreach {cell kind} $points {
    puts $channel [list load [file join $root build cells $cell.mag]]
    puts $channel [list extract path $extracted]
    puts $channel "extract all"
    puts $channel "ext2spice subcircuit top on"
    puts $channel [list ext2spice -p $extracted -o [file join $extracted $cell.spice]]
}
puts $channel "quit -noprompt"
close $channel
set magic "magic -dnull -noconsole -rcfile '$::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc'"
catch {exec sh -c "cd '$extracted' && $magic '$script' < /dev/null > magic.log 2>&1"}

foreach {cell kind} $points {
    test truth-sweep-$cell "the extracted $cell follows the $kind's table at tt" -body {
        statuses [truth_table::check [file join $extracted $cell.spice] $cell $kind [file join $scratch $cell] $::env(PDK_ROOT)]
    } -result pass
}

cleanupTests
