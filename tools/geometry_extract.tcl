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
        # Stale outputs removed first
        # Magic only prints when a load, save or extraction fails, so each
        # file is looked for after the step that writes it.
        set layout [file join $source_directory $cell.mag]
        set flat [file join $directory ${cell}_flat.mag]
        set extraction [file join $directory ${cell}_flat.ext]
        file delete $flat $extraction
        if {![file isfile $layout]} {
            error "the layout $layout of $cell is missing"
        }

        load [file join $source_directory $cell] -silent
        flatten ${cell}_flat
        load ${cell}_flat
        save [file join $directory ${cell}_flat]
        cd $directory
        extract no all
        extract all
        cd $root

        foreach path [list $flat $extraction] {
            if {![file isfile $path]} {
                error "Magic wrote no $path for $cell"
            }
        }
    }
} message]} {
    puts stderr "tools/geometry_extract.tcl: $message"
    exit 1
}
quit -noprompt
