package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cell gt_cap_b3_base2_u4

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

# ca (w + dw) (l + dw) from the nominal capacitor card, in F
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
    set dw [expr {$value(sw_cap_mim_dw) * 1e6}]
    return [expr {$value(sw_cap_mim_ca) * ($w + $dw) * ($l + $dw)}]
}

# Hand value: every unit on TOP and every wiring capacitor that touches TOP,
# all other nets grounded. The untied substrate node is grounded here too.
# Nine units of 2 fF/um2 times 4.15 um squared give 310.0 fF before the wiring.
test cap-hand-total "the 3-bit array's TOP at full code against the hand value" -body {
    set path [extracted_netlist $cell]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set hand 0.0
    set ports {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt* $line]} {
            set ports [lrange $words 2 end]
        } elseif {[string match X* $line] && [lindex $words 1] eq "TOP" && [string match *cap_mim_m3_1 [lindex $words 3]]} {
            regexp {w=(\S+)} $line -> w
            regexp {l=(\S+)} $line -> l
            set hand [expr {$hand + [unit_capacitance $w $l]}]
        } elseif {[string match C* $line] && "TOP" in [lrange $words 1 2]} {
            set hand [expr {$hand + [lindex $words 3]}]
        }
    }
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
    set status [catch {exec ngspice -b $deck 2>@1} output]
    removeFile cap_hand.sp
    if {$status || ![regexp {total (\S+)} $output -> simulated]} {
        error "ngspice gave no total: $output"
    }
    set hand_ff [expr {$hand * 1e15}]
    list [expr {$hand_ff > 330 && $hand_ff < 340}] [expr {abs($hand / $simulated - 1) < 0.005}]
} -result {1 1}

cleanupTests
