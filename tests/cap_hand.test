package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Needs the built cell, so make check builds the cells before the tests
proc extracted_netlist {cell} {
    global root
    if {[catch {exec sh -c "cd $root && signoff extract signoff/prims.toml $cell" 2>@1} output]} {
        error "signoff extract failed: $output"
    }
    set path [file join $root build extracted $cell.spice]
    if {![file exists $path]} {
        error "signoff extract wrote no $path"
    }
    return $path
}

# Area and perimeter terms of the nominal capacitor card, in F:
# ca w l + ca dw (w + l) + ca dw^2, which is ca (w + dw) (l + dw)
proc unit_capacitance {w l} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_nom.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp "\\.param $name = \\{(\\S+)\\+corner_factor\\*0\\.0\\}" $text -> value($name)]} {
            error "cannot read $name in $path"
        }
    }
    set ca $value(sw_cap_mim_ca)
    set dw [expr {$value(sw_cap_mim_dw) * 1e6}]
    return [expr {$ca * $w * $l + $ca * $dw * ($w + $l) + $ca * $dw * $dw}]
}

# Capacitance between every pair of nets of an extracted array, in F, as a
# dict keyed by the sorted pair. The substrate node is tied to ground.
proc capacitance_matrix {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set matrix [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* $line] && [string match *cap_mim_m3_1 [lindex $words 3]]} {
            if {![regexp {w=(\S+)} $line -> w] || ![regexp {l=(\S+)} $line -> l]} {
                error "no size in '$line'"
            }
            set pair [lsort [lrange $words 1 2]]
            set value [unit_capacitance $w $l]
        } elseif {[string match C* $line]} {
            set pair [lsort [lrange $words 1 2]]
            set value [lindex $words 3]
        } else {
            continue
        }
        set pair [lmap net $pair {expr {$net in {untied_substrate 0} ? "VSS" : $net}}]
        if {[lindex $pair 0] ne [lindex $pair 1]} {
            dict set matrix [lsort $pair] [expr {([dict exists $matrix [lsort $pair]] ? [dict get $matrix [lsort $pair]] : 0.0) + $value}]
        }
    }
    return $matrix
}

# Capacitance seen at TOP with the given nets floating and all others grounded.
# Charge balance on the floating nets, solved by Gaussian elimination.
proc top_capacitance {matrix floating} {
    set size [llength $floating]
    set rows {}
    foreach net $floating {
        set row [lrepeat [expr {$size + 1}] 0.0]
        dict for {pair value} $matrix {
            if {$net ni $pair} {
                continue
            }
            set other [lindex $pair [expr {[lindex $pair 0] eq $net}]]
            set index [lsearch -exact $floating $net]
            lset row $index [expr {[lindex $row $index] + $value}]
            set other_index [lsearch -exact $floating $other]
            if {$other_index >= 0} {
                lset row $other_index [expr {[lindex $row $other_index] - $value}]
            } elseif {$other eq "TOP"} {
                lset row $size [expr {[lindex $row $size] + $value}]
            }
        }
        lappend rows $row
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $pivot] / [lindex $rows $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset rows $row $column [expr {[lindex $rows $row $column] - $factor * [lindex $rows $pivot $column]}]
            }
        }
    }
    set voltages [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $voltages $column]}]
        }
        lset voltages $row [expr {$sum / [lindex $rows $row $row]}]
    }
    set total 0.0
    dict for {pair value} $matrix {
        if {"TOP" ni $pair} {
            continue
        }
        set other [lindex $pair [expr {[lindex $pair 0] eq "TOP"}]]
        set index [lsearch -exact $floating $other]
        set voltage [expr {$index >= 0 ? [lindex $voltages $index] : 0.0}]
        set total [expr {$total + $value * (1.0 - $voltage)}]
    }
    return $total
}

# TOP at a code, the groups that it turns off floating
proc code_capacitance {matrix bits code} {
    set floating {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {!(($code >> $bit) & 1)} {
            lappend floating B$bit
        }
    }
    return [top_capacitance $matrix $floating]
}

proc run_ngspice {deck} {
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed: $output"
    }
    return $output
}

# FULL CODE
# Every unit and every wiring capacitor on TOP, all other nets grounded.
# Nine units of 2 fF/um2 times 4.15 um squared give 310.0 fF before the wiring.
test cap-hand-total "the 3-bit array's TOP at full code against the hand value" -body {
    set cell gt_cap_b3_base2_u4
    set path [extracted_netlist $cell]
    set matrix [capacitance_matrix $path]
    set hand [top_capacitance $matrix {}]
    set channel [open $path]
    regexp -line {^\.subckt \S+ (.*)$} [read $channel] -> ports
    close $channel
    set nodes [lmap port $ports {expr {$port eq "TOP" ? "top" : "0"}}]
    set deck [makeFile "* array total
.lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt
.include $path
vtop top 0 dc 0 ac 1
x1 [join $nodes] $cell
.control
ac lin 1 1e6 1e6
let c = abs(imag(i(vtop))) / (2 * pi * 1e6)
echo \"total \$&c\"
.endc
.end" cap_hand.sp]
    set output [run_ngspice $deck]
    removeFile cap_hand.sp
    if {![regexp {total (\S+)} $output -> simulated]} {
        error "ngspice gave no total: $output"
    }
    set hand_ff [expr {$hand * 1e15}]
    list [expr {$hand_ff > 330 && $hand_ff < 340}] [expr {abs($hand / $simulated - 1) < 0.005}]
} -result {1 1}

# STEPS
# Each major transition of the 7-bit array of 3.15 um units, the groups below it
# floating, from the extraction's capacitances, against the bench deck
test cap-hand-steps "every step of the 7-bit base 68 array against its AC run at tt" -body {
    set cell gt_cap_b7_base68_u315
    set bits 7
    set path [extracted_netlist $cell]
    set matrix [capacitance_matrix $path]
    set full [expr {(1 << $bits) - 1}]
    set unit [expr {([code_capacitance $matrix $bits $full] - [code_capacitance $matrix $bits 0]) / $full}]
    set hand {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set below [code_capacitance $matrix $bits [expr {(1 << $bit) - 1}]]
        set above [code_capacitance $matrix $bits [expr {1 << $bit}]]
        lappend hand [expr {($above - $below) / $unit - 1}]
    }

    set sweep_file [makeFile "set sweep {$cell caparray {bits 7 base 68 unit 3.15}}" cap_hand_sweep.tcl]
    set bench [makeFile {} cap_hand_bench.sp]
    exec tclsh [file join $::root benches caparray.tcl] $sweep_file $bench
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel
    set deck [makeFile [join [list [lindex $lines 0] \
        ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt" \
        ".param vdd=1.8" ".include $path" {*}[lrange $lines 1 end]] \n] cap_hand_steps.sp]
    set output [run_ngspice $deck]
    foreach name {cap_hand_sweep.tcl cap_hand_bench.sp cap_hand_steps.sp} {
        removeFile $name
    }
    set simulated [lmap {all value} [regexp -all -inline {dnl_lsb = (\S+)} $output] {set value}]
    if {[llength $simulated] != $bits} {
        error "the AC run printed [llength $simulated] steps, not $bits: $output"
    }
    set worst 0.0
    foreach a $hand b $simulated {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    expr {$worst < 0.01}
} -result 1

cleanupTests
