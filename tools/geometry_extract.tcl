# Magic exits 0 after an uncaught script error, so every failure ends in exit 1
if {[catch {
    set root [pwd]
    set sweep_file [file join $root cells sweep.tcl]
    set source_directory [file join $root build cells]
    set directory [file join $root build geometry]
    foreach {variable name} {GLACIALTICK_SWEEP sweep_file GLACIALTICK_CELLS source_directory GLACIALTICK_GEOMETRY directory} {
        if {[info exists env($variable)]} {
            set $name [file normalize $env($variable)]
        }
    }
    source $sweep_file
    file mkdir $directory
    drc off
    foreach {cell primitive parameters} $sweep {
        load [file join $source_directory $cell] -silent
        flatten ${cell}_flat
        load ${cell}_flat
        save [file join $directory ${cell}_flat]
        cd $directory
        extract no all
        extract all
        cd $root
    }
} message]} {
    puts stderr "tools/geometry_extract.tcl: $message"
    exit 1
}
quit -noprompt
