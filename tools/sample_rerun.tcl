set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools cardview.tcl]

namespace eval sample_rerun {
    # Lines of the nominal header that a sample changes, as prefix, nominal value
    # and the sample's value, where @SEED@ stands for the seed
    variable changes {
        ".param MC_MM_SWITCH=" 0 1
        ".option seed=" 1 @SEED@
    }
}

# HEADER
# The one line that starts with a prefix, as index, value and rest. Compare
# without case, as ngspice reads its cards, so that a second seed line in
# capitals is caught too.
proc sample_rerun::find_line {lines prefix path} {
    set found [lsearch -all -exact -nocase [lmap line $lines {string range $line 0 [string length $prefix]-1}] $prefix]
    if {[llength $found] != 1} {
        error "sample_rerun: $path has [llength $found] lines that start '$prefix', not one"
    }
    set index [lindex $found 0]
    regexp {^(\S*)(.*)$} [string range [lindex $lines $index] [string length $prefix] end] -> value rest
    return [list $index $value $rest]
}

# Sample's header from the nominal one
proc sample_rerun::sample_header {text corner seed path} {
    variable changes
    set lines [split $text \n]
    if {[lindex $lines 0] ne "* $corner"} {
        error "sample_rerun: $path line 1 reads '[lindex $lines 0]', not '* $corner'"
    }
    lset lines 0 "* $corner sample $seed"
    foreach {prefix nominal sample} $changes {
        lassign [find_line $lines $prefix $path] index value rest
        if {$value ne $nominal} {
            error "sample_rerun: $path line [expr {$index + 1}] reads '[lindex $lines $index]', not '$prefix$nominal'"
        }
        lset lines $index $prefix[string map [list @SEED@ $seed] $sample]$rest
    }
    return [join $lines \n]
}

# RUN
# One sample of a command bench from signoff's nominal header and netlist alone
proc sample_rerun::rerun {root config bench_name corner_name seed out} {
    if {![regexp {^[0-9]+$} $seed] || [string trimleft $seed 0] eq ""} {
        error "sample_rerun: seed '$seed' is not a whole number of 1 or more"
    }
    set seed [string trimleft $seed 0]

    # Bench and corner of the configuration
    set setup [cardview::configuration $root $config]
    set name [dict get $setup name]
    set bench [cardview::named [dict get $setup benches] $bench_name]
    if {$bench eq ""} {
        error "sample_rerun: $config has no bench $bench_name"
    }
    if {[dict exists $bench deck]} {
        error "sample_rerun: bench $bench_name of $config is a deck, not a command"
    }
    if {![dict exists $bench command]} {
        error "sample_rerun: bench $bench_name of $config gives no command"
    }
    set corner [cardview::named [dict get $setup corners] $corner_name]
    if {$corner eq ""} {
        error "sample_rerun: $config has no corner $corner_name"
    }

    # Signoff's nominal run and start-up folder
    set source [file join $root build signoff $name spec $bench_name $corner_name]
    if {![file isdirectory $source]} {
        error "sample_rerun: signoff left no run folder $source"
    }
    foreach file {header.spice cells.spice} {
        if {![file readable [file join $source $file]]} {
            error "sample_rerun: [file join $source $file] is missing"
        }
    }
    set spiceinit [file join $root build signoff $name spice]
    if {![file readable [file join $spiceinit .spiceinit]]} {
        error "sample_rerun: signoff left no .spiceinit in $spiceinit"
    }

    # Refuse an OUT that holds the nominal folder, since OUT is emptied
    set out [file normalize $out]
    set parts [file split $out]
    if {[lrange [file split $source] 0 [llength $parts]-1] eq $parts} {
        error "sample_rerun: $out holds signoff's run folder $source and would be emptied"
    }

    # Sample's folder
    set header [file join $source header.spice]
    set text [sample_header [cardview::read_text $header] $corner_name $seed $header]
    file delete -force $out
    file mkdir $out
    cardview::write_text [file join $out header.spice] $text
    file copy [file join $source cells.spice] [file join $out cells.spice]

    # Same start-up file and shell as signoff's runs, one thread
    set variables {}
    foreach variable [cardview::corner_variables $corner [list SIGNOFF_DIR $out \
            SIGNOFF_HEADER [file join $out header.spice] SIGNOFF_NETLIST [file join $out cells.spice]]] {
        lappend variables [expr {[string match SIGNOFF_SEED=* $variable] ? "SIGNOFF_SEED=$seed" : $variable}]
    }
    lappend variables SPICE_USERINIT_DIR=$spiceinit OMP_NUM_THREADS=1
    set log [file join $out command.log]
    set status [catch {exec env {*}$variables bash -e -o pipefail -c \
        "cd '$root' && [dict get $bench command] > '$log' 2>&1"}]
    set output [expr {[file exists $log] ? [cardview::read_text $log] : ""}]
    puts -nonewline $output
    if {$status} {
        error "sample_rerun: the command of $bench_name failed at $corner_name sample $seed, see $log"
    }
    return $output
}

# VERDICT
# Each row of the bench that every sample must meet, judged on the sample's
# figures. A statistic over samples, such as a spread, has nothing to judge
# in one sample. Returns the count of rows missed.
proc sample_rerun::judge {root config bench_name corner_name seed output} {
    set setup [cardview::configuration $root $config]
    set rows [lmap row [dict get $setup rows] {
        expr {[string match $bench_name.* [dict get $row figure]] && [dict exists $row samples]
            && ![dict exists $row statistic] ? $row : [continue]}
    }]
    if {![llength $rows]} {
        error "sample_rerun: no row of $config asks every sample of $bench_name to hold"
    }
    set names [lsort -unique [lmap row $rows {string range [dict get $row figure] [string length $bench_name.] end}]]
    set failed 0
    foreach result [cardview::judge $rows $bench_name $corner_name [cardview::figures $output $names]] {
        lassign $result row status value
        if {$status ne "pass"} {
            incr failed
        }
        puts [format "%-4s %s %s sample %s: %s" [expr {$status eq "pass" ? "PASS" : "FAIL"}] $row $corner_name $seed \
            [expr {$status eq "missing" ? "no figure printed" : $value}]]
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh tools/sample_rerun.tcl CONFIG BENCH CORNER SEED OUT"
        exit 2
    }
    if {[catch {sample_rerun::judge $root {*}[lrange $argv 0 3] [sample_rerun::rerun $root {*}$argv]} failed]} {
        puts stderr $failed
        exit 1
    }
    exit [expr {$failed > 0}]
}
