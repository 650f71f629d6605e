set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root analysis resmodel.tcl]

# INPUTS
proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "resstring_post: $name is not set"
    }
    return $::env($name)
}

proc read_lines {path} {
    if {![file exists $path]} {
        error "resstring_post: $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Subcircuits of a SPICE netlist, continuation lines joined
proc read_subcircuits {path} {
    set joined {}
    foreach line [read_lines $path] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set subcircuits [dict create]
    set current ""
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set subcircuits $current ports [lrange $words 2 end]
                dict set subcircuits $current instances {}
            }
            .ends {
                set current ""
            }
            x* {
                if {$current ne ""} {
                    dict with subcircuits $current {
                        lappend instances $words
                    }
                }
            }
        }
    }
    return $subcircuits
}

# Resistors of a string as {node node kind w l}, shorted dummies left out
proc string_resistors {subcircuit cell} {
    set resistors {}
    foreach words [dict get $subcircuit instances] {
        set parameters [dict create]
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {$model eq "" && ([string match sky130_fd_pr__* $word] || [string match gt_card_* $word])} {
                set model $word
            } elseif {$model eq ""} {
                lappend nodes $word
            }
        }
        if {[llength $nodes] != 3} {
            error "resstring_post: $cell instance [lindex $words 0] has [llength $nodes] nodes, not three"
        }
        # The card view's own check renames the kit's units to gt_card_ subcircuits
        set kinds {xhigh_po xpo high_po hpo generic_pd pd}
        if {[regexp {^(?:sky130_fd_pr__|gt_card_)res_(xhigh_po|high_po)_(\d)p(\d\d)$} $model -> device whole fraction]} {
            set w "$whole.$fraction"
        } elseif {[regexp {^(?:sky130_fd_pr__|gt_card_)res_(xhigh_po|high_po|generic_pd)$} $model -> device] && [dict exists $parameters w]} {
            set w [dict get $parameters w]
        } else {
            error "resstring_post: $cell instance [lindex $words 0] is '$model', not a string resistor"
        }
        set kind [dict get $kinds $device]
        if {![dict exists $parameters l]} {
            error "resstring_post: $cell instance [lindex $words 0] has no l"
        }
        foreach {key value} [list w $w l [dict get $parameters l]] {
            if {![string is double -strict $value] || $value <= 0} {
                error "resstring_post: $cell instance [lindex $words 0] has $key '$value', not a length in um"
            }
        }
        lassign $nodes first second
        if {$first ne $second} {
            lappend resistors [list $first $second $kind $w [dict get $parameters l]]
        }
    }
    return $resistors
}

# NETWORK
# Node voltages of a resistor network with some nodes held, by Gaussian elimination
proc solve_network {resistors values held} {
    set free {}
    foreach resistor $resistors value $values {
        foreach node [lrange $resistor 0 1] {
            if {![dict exists $held $node] && $node ni $free} {
                lappend free $node
            }
        }
    }
    set size [llength $free]
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach resistor $resistors resistance $values {
        set conductance [expr {1.0 / $resistance}]
        lassign $resistor a b
        foreach {node other} [list $a $b $b $a] {
            set row [lsearch -exact $free $node]
            if {$row < 0} {
                continue
            }
            lset matrix $row $row [expr {[lindex $matrix $row $row] + $conductance}]
            if {[dict exists $held $other]} {
                lset matrix $row $size [expr {[lindex $matrix $row $size] + $conductance * [dict get $held $other]}]
            } else {
                set column [lsearch -exact $free $other]
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $conductance}]
            }
        }
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) == 0.0} {
            error "resstring_post: node [lindex $free $pivot] floats"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            if {$factor == 0.0} {
                continue
            }
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set voltages $held
    for {set row 0} {$row < $size} {incr row} {
        dict set voltages [lindex $free $row] [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $voltages
}

# Voltages and current out of the top node at one temperature and view
proc string_solution {model resistors top bottom voltage mos res temp view} {
    set values [lmap resistor $resistors {
        lassign $resistor a b kind w l
        resmodel::resistance $model $kind $w $l $mos $res $temp $view
    }]
    set voltages [solve_network $resistors $values [dict create $top $voltage $bottom 0.0]]
    set current 0.0
    foreach resistor $resistors value $values {
        lassign $resistor a b
        if {$a eq $top} {
            set current [expr {$current + ($voltage - [dict get $voltages $b]) / $value}]
        } elseif {$b eq $top} {
            set current [expr {$current + ($voltage - [dict get $voltages $a]) / $value}]
        }
    }
    return [list $voltages $current]
}

proc tc_from_currents {voltage low centre high} {
    set r_low [expr {$voltage / $low}]
    set r_centre [expr {$voltage / $centre}]
    set r_high [expr {$voltage / $high}]
    return [expr {($r_high - $r_low) / 2.0 / $r_centre * 1e6}]
}

# MAIN
proc main {} {
    set directory [require_env SIGNOFF_DIR]
    set mos [require_env SIGNOFF_PROCESS]
    set res [string map {typ nom typical nom} [require_env SIGNOFF_RES]]
    set temp [require_env SIGNOFF_TEMP]
    set model [resmodel::load [require_env PDK_ROOT]]
    foreach {group value name} [list mos $mos SIGNOFF_PROCESS res $res SIGNOFF_RES] {
        if {![dict exists $model $group $value]} {
            error "resstring_post: $name '$value' is no corner of the cards"
        }
    }

    # RUN LOG
    # Every line about the strings must read, before anything is printed
    set log [file join $directory run.log]
    set taps [dict create]
    set currents [dict create]
    set voltage ""
    set number 0
    foreach line [read_lines $log] {
        incr number
        if {![string match "string *" $line]} {
            continue
        }
        if {[regexp {^string (\S+) tap (T\d+) (\S+) V$} $line -> cell tap value]} {
            dict set taps $cell $tap [log_number $value $log $number $line]
        } elseif {[regexp {^string (\S+) current at (\S+) C (\S+) A$} $line -> cell at value]} {
            dict set currents $cell $at [log_number $value $log $number $line]
        } elseif {[regexp {^string voltage (\S+) V$} $line -> value]} {
            set voltage [log_number $value $log $number $line]
        } else {
            error "resstring_post: $log line $number cannot be read: '$line'"
        }
    }
    if {$voltage eq ""} {
        error "resstring_post: $log gives no string voltage"
    }
    if {$voltage <= 0} {
        error "resstring_post: $log gives a string voltage of $voltage V"
    }

    # STRINGS
    # Every string of the netlist, its ports T0 to Tn, must have its taps and currents
    set netlist [file join $directory cells.spice]
    set subcircuits [read_subcircuits $netlist]
    set strings {}
    dict for {cell subcircuit} $subcircuits {
        set string_taps [lsearch -all -inline -regexp [dict get $subcircuit ports] {^T\d+$}]
        if {"T0" in $string_taps} {
            lappend strings $cell $string_taps
        }
    }
    if {![llength $strings]} {
        error "resstring_post: $netlist holds no string"
    }
    foreach cell [dict keys [dict merge $taps $currents]] {
        if {![dict exists $strings $cell]} {
            error "resstring_post: $log reports $cell, which $netlist does not hold"
        }
    }

    set lines {}
    foreach {cell string_taps} $strings {
        foreach at {26 27 28} {
            if {![dict exists $currents $cell $at]} {
                error "resstring_post: $log has no current of $cell at $at C"
            }
            if {[dict get $currents $cell $at] <= 0} {
                error "resstring_post: $log gives $cell a current of [dict get $currents $cell $at] A at $at C"
            }
        }
        foreach tap [lrange $string_taps 1 end-1] {
            if {![dict exists $taps $cell $tap]} {
                error "resstring_post: $log has no tap $tap of $cell"
            }
        }
        set top [lindex $string_taps 0]
        set bottom [lindex $string_taps end]
        set resistors [string_resistors [dict get $subcircuits $cell] $cell]
        set nodes [concat {*}[lmap resistor $resistors {lrange $resistor 0 1}]]
        foreach tap $string_taps {
            if {$tap ni $nodes} {
                error "resstring_post: $netlist has no resistor of $cell on $tap"
            }
        }
        set reached [reachable $resistors $top]
        foreach tap $string_taps {
            if {$tap ni $reached} {
                error "resstring_post: the resistors of $cell in $netlist do not join $top to $tap"
            }
        }

        # Taps at the corner's temperature
        if {[catch {
            lassign [string_solution $model $resistors $top $bottom $voltage $mos $res $temp card] card_voltages
            lassign [string_solution $model $resistors $top $bottom $voltage $mos $res $temp ngspice] ngspice_voltages
        } message]} {
            error "resstring_post: $cell in $netlist: $message"
        }
        foreach tap [lrange $string_taps 1 end-1] {
            set simulated [dict get $taps $cell $tap]
            set expected [dict get $card_voltages $tap]
            set error_pct [expr {100.0 * ($simulated - $expected) / $expected}]
            set ngspice_pct [expr {100.0 * ($simulated - [dict get $ngspice_voltages $tap]) / [dict get $ngspice_voltages $tap]}]
            lappend lines "string $cell tap $tap simulated $simulated V, cards [format %.6f $expected] V, [format %.4f $ngspice_pct] % from the ngspice view"
            lappend lines "tap_err_pct = [format %.5f $error_pct]"
        }

        # TC at 27 C
        set simulated_tc [tc_from_currents $voltage {*}[lmap at {26 27 28} {dict get $currents $cell $at}]]
        foreach view {card ngspice} {
            set model_currents [lmap at {26.0 27.0 28.0} {
                lindex [string_solution $model $resistors $top $bottom $voltage $mos $res $at $view] 1
            }]
            set tc($view) [tc_from_currents $voltage {*}$model_currents]
        }
        lappend lines "string $cell TC simulated [format %.2f $simulated_tc] ppm/K, cards [format %.2f $tc(card)] ppm/K, ngspice view [format %.2f $tc(ngspice)] ppm/K"
        lappend lines "tc_err_ppm = [format %.3f [expr {$simulated_tc - $tc(card)}]]"
    }
    puts [join $lines \n]
}

# Nodes that the resistors join to a start node
proc reachable {resistors start} {
    set reached [list $start]
    set added 1
    while {$added} {
        set added 0
        foreach resistor $resistors {
            lassign $resistor a b
            foreach {from to} [list $a $b $b $a] {
                if {$from in $reached && $to ni $reached} {
                    lappend reached $to
                    set added 1
                }
            }
        }
    }
    return $reached
}

# A number of the run log, or a stop that names the line
proc log_number {value log number line} {
    if {![string is double -strict $value]} {
        error "resstring_post: $log line $number gives no number: '$line'"
    }
    return $value
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr $message
        exit 1
    }
}
