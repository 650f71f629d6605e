namespace eval glacialtick {
    variable root [file dirname [file normalize [info script]]]
}

foreach part {rules pattern spice shapes paint guardring array pair mirror row switch moscap gate resstring caparray} {
    source [file join $glacialtick::root $part.tcl]
}
unset part

package provide glacialtick 0.1
