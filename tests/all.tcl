package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
set tcltest::testSingleFile false

# Scratch files of the tests stay out of the tree
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -verbose {e} -tmpdir $scratch

# LISTED MISSES
# A case named here fails without failing the run, and is printed. The
# runner keeps its state in its own namespace, because the test files run at
# global level and may set any global name.
namespace eval runner {
    variable misses [dict create]
    variable failed_names {}
    variable broken 0
    variable quiet [open /dev/null w]
}
set list_file [file join $root tests misses]
if {[file exists $list_file]} {
    set channel [open $list_file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts "tests/misses: cannot read line '$line'"
            exit 2
        }
        dict set runner::misses $name $reason
    }
    close $channel
}

# A listed miss runs with its report sent nowhere, and the summary names it
proc tcltest::cleanupTestsHook {} {}
rename tcltest::test tcltest::test_counted
proc tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    set listed [dict exists $::runner::misses $name]
    # Set the variable itself, because outputChannel takes its argument as a file name
    if {$listed} {
        set channel $::tcltest::outputChannel
        set ::tcltest::outputChannel $::runner::quiet
    }
    uplevel 1 [list tcltest::test_counted $name {*}$args]
    if {$listed} {
        set ::tcltest::outputChannel $channel
    }
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::runner::failed_names $name
    }
}

foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file]: stopped: $message"
        incr runner::broken
    }
}

# SUMMARY
set missed {}
set real_failures 0
foreach name $runner::failed_names {
    if {[dict exists $runner::misses $name]} {
        lappend missed $name
    } else {
        incr real_failures
    }
}
foreach name [dict keys $runner::misses] {
    if {$name in $missed} {
        puts "listed miss: $name ([dict get $runner::misses $name])"
    } else {
        puts "listed miss now passes or is gone: $name"
    }
}
set passed $tcltest::numTests(Passed)
set failed [expr {$real_failures + $runner::broken}]
set skipped $tcltest::numTests(Skipped)
if {$tcltest::numTests(Total) == 0} {
    puts "no test ran"
    exit 1
}
if {$skipped} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0}]
