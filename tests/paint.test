package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Run a script of draws in one Magic session whose working folder is folder,
# returning the error that stopped it, or nothing
proc draw {folder script} {
    set path [file join $folder draw.tcl]
    set channel [open $path w]
    puts $channel "if {\[catch {
    lappend auto_path [list [file join $::root tcl]]
    package require glacialtick
    $script
} message\]} {
    set channel \[open draw.failed w\]
    puts -nonewline \$channel \$message
    close \$channel
}
quit -noprompt"
    close $channel
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc' draw.tcl < /dev/null > draw.log 2>&1"

    set message ""
    set failed [file join $folder draw.failed]
    if {[file exists $failed]} {
        set channel [open $failed]
        set message [read $channel]
        close $channel
    }
    file delete $path [file join $folder draw.log] $failed
    return $message
}

proc pair_draw {folder w} {
    return "glacialtick::pair gt_redrawn {type nfet_01v8 w $w l 1 units 2 rows 1} [list $folder]"
}

proc draw_pair {folder w} {
    set message [draw $folder [pair_draw $folder $w]]
    if {$message ne ""} {
        error $message
    }
}

# A layout's text without the timestamp that Magic writes
proc layout_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all -line {^timestamp .*$} $text {} text
    return $text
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

# REDRAW IN ONE SESSION
# Magic's "save PATH" renamed the first drawing to its path, so the second
# could not take the name and was not saved, and the call still returned
test paint-redraw-session "a cell drawn twice in one session equals a fresh draw" -setup {
    set fresh [makeDirectory paint_session_fresh]
    set folder [makeDirectory paint_session]
} -body {
    draw_pair $fresh 2
    set message [draw $folder "[pair_draw $folder 3]\n    [pair_draw $folder 2]"]
    list $message [expr {[layout_text [file join $folder gt_redrawn.mag]] eq [layout_text [file join $fresh gt_redrawn.mag]]}]
} -cleanup {
    removeDirectory paint_session_fresh
    removeDirectory paint_session
} -result {{} 1}

test paint-placed "a cell that another loaded cell places is not redrawn" -setup {
    set folder [makeDirectory paint_placed]
} -body {
    draw $folder "[pair_draw $folder 2]
    cellname create gt_parent
    load gt_parent -silent
    box values 0 0 0 0
    getcell gt_redrawn
    [pair_draw $folder 3]"
} -cleanup {
    removeDirectory paint_placed
} -result {paint_cell: cell gt_redrawn is placed in another loaded cell and cannot be redrawn}

# UNSAVED LAYOUT
test paint-unsaved "a generator whose layout is not written stops and names the cell and file" -setup {
    set folder [makeDirectory paint_unsaved]
} -body {
    draw $folder [pair_draw [file join $folder absent] 2]
} -cleanup {
    removeDirectory paint_unsaved
} -match glob -result {paint_cell: cell gt_redrawn is not saved, Magic wrote no */paint_unsaved/absent/gt_redrawn.mag}

# A folder in the layout's place stands for a file that cannot be replaced,
# since the tests run as any user and permissions do not hold for root
test paint-unreplaced "a layout that cannot be replaced stops the generator before its netlist" -setup {
    set folder [makeDirectory paint_unreplaced]
    file mkdir [file join $folder gt_redrawn.mag]
    close [open [file join $folder gt_redrawn.mag keep] w]
} -body {
    list [draw $folder [pair_draw $folder 2]] [file exists [file join $folder gt_redrawn.spice]]
} -cleanup {
    removeDirectory paint_unreplaced
} -match glob -result {{paint_cell: cell gt_redrawn is not saved, */paint_unreplaced/gt_redrawn.mag cannot be replaced: *} 0}

cleanupTests
