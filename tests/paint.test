package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Draw one pair into Magic's working folder, which is also the output folder
proc draw_pair {folder w} {
    set script [file join $folder draw.tcl]
    set channel [open $script w]
    puts $channel "if {\[catch {
    lappend auto_path [list [file join $::root tcl]]
    package require glacialtick
    glacialtick::pair gt_redrawn {type nfet_01v8 w $w l 1 units 2 rows 1} [list $folder]
} message\]} {
    puts stderr \$message
    exit 1
}
quit -noprompt"
    close $channel
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc' draw.tcl < /dev/null > draw.log 2>&1"
    file delete $script [file join $folder draw.log]
}

proc rect_count {path} {
    set channel [open $path]
    set count [llength [regexp -all -inline -line {^rect } [read $channel]]]
    close $channel
    return $count
}

# Every file of a folder with its contents, the cell's own files left out
proc others {folder} {
    set listing {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        if {[file tail $path] in {gt_redrawn.mag gt_redrawn.spice}} {
            continue
        }
        set channel [open $path]
        lappend listing [file tail $path] [read $channel]
        close $channel
    }
    return $listing
}

# A pair drawn at w 3 and then at w 2 under the same name once merged into
# 1,440 rectangles, where a fresh w 2 draw has 1,026
test paint-redraw "a cell drawn over its own .mag starts empty and changes nothing else" -setup {
    set fresh [makeDirectory paint_fresh]
    set folder [makeDirectory paint_redraw]
    set channel [open [file join $folder notes.txt] w]
    puts $channel "a file of the user's"
    close $channel
} -body {
    draw_pair $fresh 2
    draw_pair $folder 3
    set before [others $folder]
    draw_pair $folder 2
    list [expr {[rect_count [file join $folder gt_redrawn.mag]] == [rect_count [file join $fresh gt_redrawn.mag]]}] \
        [expr {[others $folder] eq $before}]
} -cleanup {
    removeDirectory paint_fresh
    removeDirectory paint_redraw
} -result {1 1}

cleanupTests
