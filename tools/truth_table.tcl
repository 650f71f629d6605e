namespace eval truth_table {
    # Inputs and the output's function of each kind of gate
    variable functions {
        inverter {inputs A expression {!$A}}
        nor2 {inputs {A B} expression {!($A || $B)}}
        nor3 {inputs {A B C} expression {!($A || $B || $C)}}
        andnot {inputs {A B} expression {$A && !$B}}
    }

    # An output within a tenth of the supply of a rail reads as that rail's
    # level, and anything between is no logic level
    variable supply 1.8
    variable margin 0.1
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
}

proc truth_table::function {kind} {
    variable functions
    if {![dict exists $functions $kind]} {
        error "truth_table: no truth table for a gate of kind '$kind'"
    }
    return [dict get $functions $kind]
}

# Every input combination as a bit string, A first, with the output it calls for
proc truth_table::expected {kind} {
    set function [function $kind]
    set inputs [dict get $function inputs]
    set table {}
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        set bits ""
        foreach input $inputs index [lsearch -all $inputs *] {
            set $input [expr {($code >> ([llength $inputs] - 1 - $index)) & 1}]
            append bits [set $input]
        }
        lappend table $bits [expr [dict get $function expression]]
    }
    return $table
}

# READING
# Ports of a subcircuit, its .subckt line and continuations
proc truth_table::ports {netlist cell} {
    if {![file isfile $netlist]} {
        error "truth_table: the netlist $netlist is missing"
    }
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set ports {}
    set inside 0
    foreach line $lines {
        if {$inside} {
            if {[string match +* $line]} {
                lappend ports {*}[string range $line 1 end]
                continue
            }
            return $ports
        }
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            set ports [lrange $line 2 end]
            set inside 1
        }
    }
    if {$inside} {
        return $ports
    }
    error "truth_table: $netlist holds no subcircuit $cell"
}

# Output levels from the log, "R BITS VALUE" a line
proc truth_table::levels {log} {
    variable number
    if {![file isfile $log]} {
        error "truth_table: the log $log is missing"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set levels [dict create]
    foreach line [split $text \n] {
        if {![string match "R *" $line]} {
            continue
        }
        if {[llength $line] != 3 || ![regexp {^[01]+$} [lindex $line 1]] || ![regexp $number [lindex $line 2]]} {
            error "truth_table: cannot read '$line' in $log"
        }
        dict set levels [lindex $line 1] [lindex $line 2]
    }
    return $levels
}

# DECK
proc truth_table::deck {netlist cell kind pdk_root} {
    variable supply
    set inputs [dict get [function $kind] inputs]
    set ports [ports $netlist $cell]
    foreach port [concat $inputs Y VDD VSS] {
        if {$port ni $ports} {
            error "truth_table: $cell has no port $port"
        }
    }
    set nodes {}
    foreach port $ports {
        if {$port ni [concat $inputs Y VDD VSS]} {
            error "truth_table: $cell has a port $port that the check cannot drive"
        }
        lappend nodes [string tolower $port]
    }
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* truth table of $cell" ".lib \"$library\" tt" ".include \"[file normalize $netlist]\"" \
        "vvdd vdd 0 $supply" "vvss vss 0 0"]
    foreach input $inputs {
        lappend lines "v[string tolower $input] [string tolower $input] 0 0"
    }
    lappend lines "x1 [join $nodes] $cell" ".control"
    foreach {bits level} [expected $kind] {
        foreach input $inputs bit [split $bits ""] {
            lappend lines "alter v[string tolower $input] dc = [expr {$bit * $supply}]"
        }
        lappend lines "op" "let out = v(y)" "echo \"R $bits \$&out\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# CHECK
# One result a combination, and a line for a logic level that none reads
proc truth_table::judge {cell kind levels} {
    variable supply
    variable margin
    set results {}
    foreach {bits wanted} [expected $kind] {
        if {![dict exists $levels $bits]} {
            lappend results [list fail "$cell: no output level at inputs $bits"]
            continue
        }
        set value [dict get $levels $bits]
        if {$value >= (1 - $margin) * $supply} {
            set read 1
        } elseif {$value <= $margin * $supply} {
            set read 0
        } else {
            lappend results [list fail "$cell: Y at [format %.3f $value] V at inputs $bits is no logic level"]
            continue
        }
        set text "$cell: inputs $bits give Y at [format %.3f $value] V, read as $read, where the $kind's table has $wanted"
        lappend results [list [expr {$read == $wanted ? "pass" : "fail"}] $text]
    }
    return $results
}

# The whole table of one gate, simulated in folder at tt and 27 C
proc truth_table::check {netlist cell kind folder pdk_root} {
    if {[catch {
        file mkdir $folder
        set channel [open [file join $folder table.sp] w]
        puts $channel [deck $netlist $cell $kind $pdk_root]
        close $channel
        if {[catch {exec env OMP_NUM_THREADS=1 sh -c "cd '$folder' && ngspice -b table.sp > table.log 2> table.err"}]} {
            error "truth_table: ngspice failed, see [file join $folder table.log]"
        }
        set results [judge $cell $kind [levels [file join $folder table.log]]]
    } message]} {
        return [list [list fail $message]]
    }
    return $results
}

# MAIN
# tclsh tools/truth_table.tcl NETLIST CELL KIND FOLDER
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh tools/truth_table.tcl NETLIST CELL KIND FOLDER"
        exit 2
    }
    if {![info exists env(PDK_ROOT)]} {
        puts "truth_table: PDK_ROOT is not set"
        exit 1
    }
    set failures 0
    foreach result [truth_table::check {*}$argv $env(PDK_ROOT)] {
        lassign $result status message
        puts "[string toupper $status] $message"
        if {$status ne "pass"} {
            incr failures
        }
    }
    exit [expr {$failures > 0}]
}
