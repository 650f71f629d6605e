# PAINTING IN MAGIC
# Wires go down before the contacts that join them, so that a contact keeps
# its type where a wire layer is painted across it.

namespace eval glacialtick {
    variable paint_order {
        nwell
        ndiff pdiff psd nsd
        pdiffres
        poly xpolyres ppolyres
        nmos pmos pmoslvt
        li
        ndc pdc psc nsc pc xpc
        m1 mcon
        m2 v1
        m3 v2
        mimcap
        m4 mimcc v3
    }
}

# Magic's internal unit is 5 nm under the kit's magscale 1 2
proc glacialtick::set_box {x1 y1 x2 y2} {
    set unit [rule grid]
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % $unit} {
            error "paint_cell: coordinate $value nm is off the 5 nm grid"
        }
    }
    box values [expr {$x1 / $unit}] [expr {$y1 / $unit}] [expr {$x2 / $unit}] [expr {$y2 / $unit}]
}

proc glacialtick::paint_cell {name layout directory} {
    variable paint_order
    if {[info commands magic::paint] eq "" && [info commands paint] eq ""} {
        error "paint_cell: not running inside Magic"
    }
    set known [dict create]
    foreach layer $paint_order {
        dict set known $layer {}
    }
    foreach shape [dict get $layout shapes] {
        set layer [lindex $shape 0]
        if {![dict exists $known $layer]} {
            error "paint_cell: $name has a shape on unknown layer '$layer'"
        }
        dict lappend known $layer $shape
    }

    # Earlier drawing of the name
    # Magic keeps a cell placed in another cell, so the check after the delete names that case
    if {$name in [cellname list allcells]} {
        cellname delete $name
        if {$name in [cellname list allcells]} {
            error "paint_cell: cell $name is placed in another loaded cell and cannot be redrawn"
        }
    }

    # A fresh cell, so that a .mag of the same name on Magic's path is never read into it
    cellname create $name
    load $name -silent
    snap internal
    foreach layer $paint_order {
        foreach shape [dict get $known $layer] {
            lassign $shape layer x1 y1 x2 y2
            set_box $x1 $y1 $x2 $y2
            paint $layer
        }
    }

    set index 0
    foreach label [dict get $layout labels] {
        lassign $label text layer x1 y1 x2 y2
        set_box $x1 $y1 $x2 $y2
        label $text c $layer
        port make [incr index]
    }
    select clear
    save_cell $name $directory
}

# SAVING
# Magic's "save PATH" renames the cell to PATH and only prints when the
# rename or the write fails, so the cell keeps its name and the file is
# removed first and looked for after.
proc glacialtick::save_cell {name directory} {
    set directory [file normalize $directory]
    set path [file join $directory $name.mag]
    if {[catch {file delete $path} message]} {
        error "paint_cell: cell $name is not saved, $path cannot be replaced: $message"
    }

    cellname filepath $name $directory
    save

    if {![file isfile $path]} {
        error "paint_cell: cell $name is not saved, Magic wrote no $path"
    }
}
