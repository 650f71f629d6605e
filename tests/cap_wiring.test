package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches cap_wiring.tcl]
set cases [file join $root tests cases cap_wiring]

# Values of the case: B0 has 2 fF to TOP, 0.5 + 1.5 fF to ground and 1 fF to B1;
# B1 has 6 fF to TOP and 1 + 0.25 fF to the other groups. A unit of 4 fF.
test cap-wiring-small "each group's wiring against the hand values" -body {
    lrange [split [wiring_table [file join $cases small.spice] 4] \n] 2 end
} -result {{| B0 | 1 | 2.00 | 2.00 | 1.00 | 0.500 | 0.500 |} {| B1 | 2 | 6.00 | 0.00 | 1.25 | 1.500 | 0.000 |} {| BASE | 1 | 0.00 | 0.00 | 0.25 | 0.000 | 0.000 |}}

test cap-wiring-garbled "a capacitor line with a fifth word fails" -body {
    wiring_table [file join $cases garbled.spice] 4
} -returnCodes error -match glob -result {cap_wiring: * line 10 is no capacitor: 'Cw2 B0 VSS 0.5e-15 0.1e-15'}

test cap-wiring-no-units "a netlist without active units fails" -body {
    wiring_table [file join $cases no_units.spice] 4
} -returnCodes error -match glob -result {cap_wiring: * holds no active MIM unit}

test cap-wiring-missing "a missing netlist fails" -body {
    wiring_table [file join $cases absent.spice] 4
} -returnCodes error -match glob -result {cap_wiring: cannot read *absent.spice}

test cap-wiring-unit "a unit of zero fails" -body {
    wiring_table [file join $cases small.spice] 0
} -returnCodes error -result {cap_wiring: the unit must be a positive capacitance in fF, got '0'}

cleanupTests
