# SHAPES
# A layout is a dict of shapes ({layer x1 y1 x2 y2}, nm) and labels
# ({text layer x1 y1 x2 y2}, in port order). Magic layer names throughout.

# Micrometres to nm on the 5 nm grid
proc glacialtick::nm {micrometres what} {
    if {![string is double -strict $micrometres]} {
        error "$what must be a number in um, got '$micrometres'"
    }
    set value [expr {round($micrometres * 1000.0)}]
    if {abs($value - $micrometres * 1000.0) > 1e-6 || $value % [rule grid]} {
        error "$what of $micrometres um is not on the 5 nm grid"
    }
    return $value
}

proc glacialtick::snap_down {value} {
    set grid [rule grid]
    return [expr {int(floor(double($value) / $grid)) * $grid}]
}

# Square cuts of one size filling a box at a pitch, centred on the grid
proc glacialtick::cut_array {layer x1 y1 x2 y2 size pitch margin} {
    set shapes {}
    set columns [cut_count [expr {$x2 - $x1}] $size $pitch $margin]
    set rows [cut_count [expr {$y2 - $y1}] $size $pitch $margin]
    if {$columns < 1 || $rows < 1} {
        error "no $layer cut of $size nm fits in $x1 $y1 $x2 $y2 with $margin nm margin"
    }
    set start_x [snap_down [expr {$x1 + ($x2 - $x1 - ($columns - 1) * $pitch - $size) / 2.0}]]
    set start_y [snap_down [expr {$y1 + ($y2 - $y1 - ($rows - 1) * $pitch - $size) / 2.0}]]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x [expr {$start_x + $column * $pitch}]
            set y [expr {$start_y + $row * $pitch}]
            lappend shapes [list $layer $x $y [expr {$x + $size}] [expr {$y + $size}]]
        }
    }
    return $shapes
}

proc glacialtick::cut_count {length size pitch margin} {
    set room [expr {$length - 2 * $margin - $size}]
    if {$room < 0} {
        return 0
    }
    return [expr {$room / $pitch + 1}]
}

# Bounding box of shapes
proc glacialtick::shapes_bbox {shapes} {
    set box {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$box eq {}} {
            set box [list $x1 $y1 $x2 $y2]
        } else {
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
    }
    if {$box eq {}} {
        error "no shapes to bound"
    }
    return $box
}

proc glacialtick::grow_box {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
        [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# Four sides of a frame between an inner box and the box grown by width
proc glacialtick::frame {layer box width} {
    lassign $box x1 y1 x2 y2
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    return [list \
        [list $layer $ox1 $oy1 $ox2 $y1] \
        [list $layer $ox1 $y2 $ox2 $oy2] \
        [list $layer $ox1 $y1 $x1 $y2] \
        [list $layer $x2 $y1 $ox2 $y2]]
}

proc glacialtick::shift_box {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc glacialtick::shift_shapes {shapes dx dy} {
    return [lmap shape $shapes {list [lindex $shape 0] {*}[shift_box [lrange $shape 1 4] $dx $dy]}]
}

# Every required key present and no key outside allowed
proc glacialtick::check_keys {what parameters allowed required} {
    foreach key $required {
        if {![dict exists $parameters $key]} {
            error "$what: parameter '$key' is missing"
        }
    }
    foreach key [dict keys $parameters] {
        if {$key ni $allowed} {
            error "$what: unknown parameter '$key'"
        }
    }
}
