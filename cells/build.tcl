# Magic exits 0 after an uncaught script error, so every failure ends in exit 1
if {[catch {
    set root [pwd]
    lappend auto_path [file join $root tcl]
    package require glacialtick

    # Another sweep and folder for cells of one's own
    set sweep_file [file join $root cells sweep.tcl]
    set directory [file join $root build cells]
    if {[info exists env(GLACIALTICK_SWEEP)]} {
        set sweep_file [file normalize $env(GLACIALTICK_SWEEP)]
    }
    if {[info exists env(GLACIALTICK_CELLS)]} {
        set directory [file normalize $env(GLACIALTICK_CELLS)]
    }
    source $sweep_file

    file mkdir $directory
    drc off
    foreach {name primitive parameters} $sweep {
        glacialtick::$primitive $name $parameters $directory
        puts "built $name"
    }
} message]} {
    puts stderr "cells/build.tcl: $message"
    exit 1
}
quit -noprompt
