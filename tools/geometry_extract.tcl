# Magic exits 0 after an uncaught script error, so every failure ends in exit 1
if {[catch {
    set root [pwd]
    source [file join $root cells sweep.tcl]
    set source_directory [file join $root build cells]
    set directory [file join $root build geometry]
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
