# Reruns a bench that signoff ran, in the card view of the resistors, and
# judges its figures against the bench's rows. signoff simulates the kit's
# res_xhigh_po and res_generic_pd as ngspice 45 does (findings 13 and 14), so
# this check stands in for the rows that depend on them.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools toml.tcl]

namespace eval cardview {
    variable renames {
        {^sky130_fd_pr__res_xhigh_po(_\w+)?$} gt_card_res_xhigh_po
        {^sky130_fd_pr__res_generic_pd$} gt_card_res_generic_pd
    }
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
}

# NETLIST
# Kit resistor instances renamed to the adjunct's subcircuits, as text and a count
proc cardview::rename {text} {
    variable renames
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[string match -nocase x* $line]} {
            set words [split $line " "]
            foreach index [lsearch -all $words sky130_fd_pr__res_*] {
                foreach {pattern name} $renames {
                    if {[regexp $pattern [lindex $words $index] -> suffix]} {
                        lset words $index $name$suffix
                        incr count
                    }
                }
            }
            set line [join $words " "]
        }
        lappend lines $line
    }
    return [list [join $lines \n] $count]
}

# The deck with the adjunct included under its title line
proc cardview::include_adjunct {text adjunct} {
    set lines [split $text \n]
    return [join [linsert $lines 1 ".include \"$adjunct\""] \n]
}

# The command's header with the adjunct included after the kit's models
proc cardview::append_adjunct {text adjunct} {
    return "[string trimright $text \n]\n.include \"$adjunct\"\n"
}

# FIGURES
# Values printed as "name = number" under the names asked for. A wanted name
# followed by anything but a number stops the check.
proc cardview::figures {text names} {
    variable number
    set figures [dict create]
    foreach name $names {
        dict set figures $name {}
    }
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![regexp $number $value]} {
            error "cardview: '$line' gives $name no number"
        }
        dict lappend figures $name $value
    }
    return $figures
}

# The value nearest or furthest past a row's limits, with its margin
proc cardview::worst {values min max} {
    set worst {}
    foreach value $values {
        set margins {}
        if {$min ne ""} {
            lappend margins [expr {$value - $min}]
        }
        if {$max ne ""} {
            lappend margins [expr {$max - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst [list $value $margin]
        }
    }
    return $worst
}

# Each row of the bench at one corner, as {row status worst}
proc cardview::judge {rows bench corner figures} {
    set results {}
    foreach row $rows {
        set figure [dict get $row figure]
        if {![string match $bench.* $figure]} {
            continue
        }
        if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
            continue
        }
        set name [string range $figure [string length $bench.] end]
        set min [expr {[dict exists $row min] ? [dict get $row min] : ""}]
        set max [expr {[dict exists $row max] ? [dict get $row max] : ""}]
        set values [expr {[dict exists $figures $name] ? [dict get $figures $name] : {}}]
        if {![llength $values]} {
            lappend results [list [dict get $row name] missing {}]
            continue
        }
        lassign [worst $values $min $max] value margin
        if {$margin >= 0} {
            set status pass
        } elseif {[dict exists $row stretch] && [dict get $row stretch]} {
            set status unmet
        } else {
            set status fail
        }
        lappend results [list [dict get $row name] $status $value]
    }
    return $results
}

# PENDING
# Keys and reasons of signoff/pending, as a flat list. A line with a key and
# no reason stops the check.
proc cardview::pending {root} {
    set entries {}
    set index 0
    foreach line [split [read_text [file join $root signoff pending]] \n] {
        incr index
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "cardview: signoff/pending line $index gives no reason: '$line'"
        }
        lappend entries $key $reason
    }
    return $entries
}

# Whether a missed row of a configuration is open. A row pending for a
# tool fault stays binding: the card view is the own check that stands in for it.
proc cardview::open_row {entries name row} {
    foreach {key reason} $entries {
        if {[string match $key $name:spec:$row] && ![string match tool:* $reason]} {
            return 1
        }
    }
    return 0
}

# RUNS
proc cardview::read_text {path} {
    if {![file readable $path]} {
        error "cardview: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc cardview::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Rows and corners of a configuration, its own and those it includes
proc cardview::configuration {root config} {
    set path [file join $root $config]
    set data [toml::read_file $path]
    set rows {}
    set corners {}
    set benches [expr {[dict exists $data bench] ? [dict get $data bench] : {}}]
    set includes [expr {[dict exists $data include] ? [dict get $data include] : {}}]
    foreach part [list $data {*}[lmap include $includes {toml::read_file [file join $root $include]}]] {
        if {[dict exists $part spec]} {
            lappend rows {*}[dict get $part spec]
        }
        if {[dict exists $part corner]} {
            lappend corners {*}[dict get $part corner]
        }
    }
    set name [expr {[dict exists $data name] ? [dict get $data name] : [file rootname [file tail $config]]}]
    return [dict create name $name rows $rows corners $corners benches $benches]
}

# The entry of a list of tables whose name is given, or an empty string
proc cardview::named {entries name} {
    foreach entry $entries {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    return ""
}

# SIGNOFF_* settings of a corner, with the run folder's files
proc cardview::corner_variables {corner files} {
    set variables {}
    foreach {variable path} $files {
        lappend variables $variable=$path
    }
    lappend variables SIGNOFF_SEED=
    foreach {key variable default} {name SIGNOFF_CORNER {} process SIGNOFF_PROCESS {} vdd SIGNOFF_VDD {}
            temp SIGNOFF_TEMP {} res SIGNOFF_RES typ cap SIGNOFF_CAP typ} {
        lappend variables $variable=[expr {[dict exists $corner $key] ? [dict get $corner $key] : $default}]
    }
    return $variables
}

# One corner of a deck bench: copy signoff's run folder, rename, rerun ngspice
# and the post. Returns what they printed, how many instances were renamed and
# the log to show whole, if any.
proc cardview::rerun_deck {root source target bench corner adjunct spiceinit} {
    set corner_name [dict get $corner name]
    if {![file isdirectory $source]} {
        error "cardview: signoff left no run folder $source"
    }
    file delete -force $target
    file mkdir [file dirname $target]
    file copy $source $target
    foreach file {run.log post.log} {
        file delete [file join $target $file]
    }
    set renamed 0
    foreach file {cells.spice run.sp} {
        lassign [rename [read_text [file join $target $file]]] text count
        incr renamed $count
        if {$file eq "run.sp"} {
            set text [include_adjunct $text $adjunct]
        }
        write_text [file join $target $file] $text
    }

    # Same start-up file as signoff's runs, one thread
    set variables [list SPICE_USERINIT_DIR=$spiceinit OMP_NUM_THREADS=1]
    set log [file join $target run.log]
    set status [catch {exec env {*}$variables sh -c "cd '$target' && ngspice -b run.sp > run.log 2>&1"}]
    set output [expr {[file exists $log] ? [read_text $log] : ""}]
    if {$status || [regexp -line {^Error\M} $output]} {
        error "cardview: ngspice failed at $corner_name, see $log"
    }
    if {![dict exists $bench post]} {
        return [list $output $renamed {}]
    }
    lappend variables {*}[corner_variables $corner [list SIGNOFF_DIR $target \
        SIGNOFF_NETLIST [file join $target cells.spice]]] MODEL_VIEW=card
    set post_log [file join $target post.log]
    set status [catch {exec env {*}$variables sh -c "cd '$root' && [dict get $bench post] > '$post_log' 2>&1"}]
    if {$status} {
        error "cardview: the post script failed at $corner_name, see $post_log"
    }
    set post [read_text $post_log]
    return [list "$output\n$post" $renamed $post]
}

# One corner of a command bench: take signoff's header and netlist alone, so
# that none of the command's earlier decks, data or logs survive, rename,
# include the adjunct and rerun the command in the card view, with any
# further arguments
proc cardview::rerun_command {root source target bench corner adjunct spiceinit {arguments {}}} {
    set corner_name [dict get $corner name]
    if {![file isdirectory $source]} {
        error "cardview: signoff left no run folder $source"
    }
    file delete -force $target
    file mkdir $target
    set header [file join $target header.spice]
    set netlist [file join $target cells.spice]
    lassign [rename [read_text [file join $source cells.spice]]] text renamed
    write_text $netlist $text
    write_text $header [append_adjunct [read_text [file join $source header.spice]] $adjunct]

    # Same start-up file and shell as signoff's runs, one thread
    set variables [list SPICE_USERINIT_DIR=$spiceinit OMP_NUM_THREADS=1 {*}[corner_variables $corner \
        [list SIGNOFF_DIR $target SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist]]]
    set log [file join $target command.log]
    set status [catch {exec env {*}$variables bash -e -o pipefail -c \
        "cd '$root' && [dict get $bench command] --view card [join $arguments] > '$log' 2>&1"}]
    if {$status} {
        error "cardview: the command failed at $corner_name, see $log"
    }
    set output [read_text $log]
    return [list $output $renamed $output]
}

proc cardview::main {root config bench_name adjunct} {
    if {![file readable $adjunct]} {
        error "cardview: the model adjunct $adjunct is missing, run make first"
    }
    set setup [configuration $root $config]
    set name [dict get $setup name]
    set bench [named [dict get $setup benches] $bench_name]
    if {$bench eq ""} {
        error "cardview: $config has no bench $bench_name"
    }
    if {[dict exists $bench deck] == [dict exists $bench command]} {
        error "cardview: bench $bench_name of $config needs either a deck or a command"
    }
    set kind [expr {[dict exists $bench deck] ? "deck" : "command"}]
    set rows [lmap row [dict get $setup rows] {expr {[string match $bench_name.* [dict get $row figure]] ? $row : [continue]}}]
    if {![llength $rows]} {
        error "cardview: no row of $config reads a figure of $bench_name"
    }
    foreach row $rows {
        if {[dict exists $row samples]} {
            error "cardview: row [dict get $row name] asks for mismatch samples, which the card view does not rerun"
        }
    }
    set names [lsort -unique [lmap row $rows {string range [dict get $row figure] [string length $bench_name.] end}]]
    set spiceinit [file join $root build signoff $name spice]
    if {![file readable [file join $spiceinit .spiceinit]]} {
        error "cardview: signoff left no .spiceinit in $spiceinit"
    }
    set pending [pending $root]

    set failed 0
    set open 0
    set renamed 0
    foreach corner [dict get $setup corners] {
        set corner_name [dict get $corner name]
        set source [file join $root build signoff $name spec $bench_name $corner_name]
        set target [file join $root build cardview $name $bench_name $corner_name]
        lassign [rerun_$kind $root $source $target $bench $corner $adjunct $spiceinit] output count whole
        incr renamed $count
        puts "$bench_name at $corner_name, rerun in $target:"
        foreach line [split [string trim [expr {$whole ne "" ? $whole : $output}]] \n] {
            if {$whole ne "" || [regexp "^\\s*([join $names |])\\s*=" $line]} {
                puts "    $line"
            }
        }

        # A miss of a pending row is open, a missing figure never is
        foreach result [judge $rows $bench_name $corner_name [figures $output $names]] {
            lassign $result row status value
            if {$status eq "fail" && [open_row $pending $name $row]} {
                set status open
            }
            puts [format "%-5s %s %s: %s" [string toupper $status] $row $corner_name \
                [expr {$status eq "missing" ? "no figure printed" : "worst $value"}]]
            if {$status in {fail missing}} {
                incr failed
            } elseif {$status eq "open"} {
                incr open
            }
        }
    }
    if {!$renamed} {
        error "cardview: no kit resistor of $bench_name was renamed, so the card view would equal signoff's"
    }
    return [list $failed $open]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments $argv
    set adjunct [file join $root build models card_adjunct.spice]
    if {[lindex $arguments 0] eq "--adjunct"} {
        set adjunct [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh tools/cardview.tcl \[--adjunct PATH\] CONFIG BENCH"
        exit 2
    }
    lassign $arguments config bench
    if {[catch {cardview::main $root $config $bench $adjunct} counts]} {
        puts stderr $counts
        puts "CARDVIEW FAIL $config $bench: the check could not run"
        exit 1
    }
    lassign $counts failed open
    if {$failed} {
        puts "CARDVIEW FAIL $config $bench: $failed rows missed in the card view"
        exit 1
    }
    if {$open} {
        puts "CARDVIEW OPEN $config $bench: $open rows missed in the card view, all pending"
        exit 0
    }
    puts "CARDVIEW PASS $config $bench"
}
