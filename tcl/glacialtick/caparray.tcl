# BINARY MIM ARRAY
# Equal cap_mim_m3_1 units on one grid. The top plates share one sheet of
# fourth metal, the port TOP. Each bottom plate drops through via2 to a stub of
# second metal and a bus of first metal in the gap to its left, one bus a group
# in every gap, and the buses join on second-metal lines below the array. The
# dummy ring ties its plates together and to VSS.

namespace eval glacialtick {
    variable cap_rules {
        plate_enclosure 140 plate_tab 600 via2_top -250 contact_inset 200
        gap_min 2600 bus_pitch 480 bus_width 320 join_pitch 600 via3_top -240 stub_height 380 via3_margin 100
    }
}

proc glacialtick::caparray_parameters {parameters} {
    foreach key {bits base unit} {
        if {![dict exists $parameters $key]} {
            error "caparray: parameter '$key' is missing"
        }
    }
    foreach key [dict keys $parameters] {
        if {$key ni {bits base unit}} {
            error "caparray: unknown parameter '$key'"
        }
    }
    set unit [nm [dict get $parameters unit] "caparray unit"]
    if {$unit < 2000} {
        error "caparray: a unit of [dict get $parameters unit] um is under the 2 um that the cap_mim_m3_1 model takes"
    }
    return $parameters
}

proc glacialtick::caparray_layout {parameters} {
    variable cap_rules
    set parameters [caparray_parameters $parameters]
    dict with cap_rules {}
    set bits [dict get $parameters bits]
    set base [dict get $parameters base]
    set side [nm [dict get $parameters unit] "caparray unit"]
    set pattern [cap_pattern $bits $base]
    set groups {}
    if {$base} {
        lappend groups base
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend groups $bit
    }
    set gap [expr {max($gap_min, [llength $groups] * $bus_pitch + 600)}]
    set pitch [expr {$side + $gap}]
    set rows [expr {[llength $pattern] + 2}]
    set columns [expr {[llength [lindex $pattern 0]] + 2}]

    # UNITS
    set shapes {}
    set units {}
    set via2 [expr {[rule via1_size] + 20}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            if {$row == 0 || $column == 0 || $row == $rows - 1 || $column == $columns - 1} {
                set group dummy
            } else {
                set group [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
            }
            lappend shapes [list mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]]
            lappend shapes [list m3 [expr {$x - $plate_enclosure}] [expr {$y - $plate_tab}] \
                [expr {$x + $side + $plate_enclosure}] [expr {$y + $side + $plate_enclosure}]]
            lappend shapes [list mimcc [expr {$x + $contact_inset}] [expr {$y + $contact_inset}] \
                [expr {$x + $side - $contact_inset}] [expr {$y + $side - $contact_inset}]]
            lappend units [dict create row $row column $column x $x y $y group $group]
        }
    }

    # BOTTOM PLATES
    set bus_x [dict create]
    set index 0
    foreach group $groups {
        dict set bus_x $group [expr {-$gap + 300 + $index * $bus_pitch}]
        incr index
    }
    set join_top [expr {-$plate_tab - 1500}]
    set join_y [dict create]
    set index 0
    foreach group $groups {
        dict set join_y $group [expr {$join_top - $index * $join_pitch}]
        incr index
    }
    set half_bus [expr {$bus_width / 2}]
    set via [rule via1_size]
    foreach unit $units {
        dict with unit {}
        if {$group eq "dummy"} {
            continue
        }
        set v2_y1 [expr {$y + $via2_top - $via2}]
        set v2_y2 [expr {$y + $via2_top}]
        lappend shapes [list v2 $x $v2_y1 [expr {$x + $via2}] $v2_y2]
        set bus [expr {$x + [dict get $bus_x $group]}]
        set centre [expr {($v2_y1 + $v2_y2) / 2}]
        lappend shapes [list m2 [expr {$bus - $half_bus}] [expr {$centre - $stub_height / 2}] \
            [expr {$x + $via2 + 45}] [expr {$centre + $stub_height / 2}]]
        lappend shapes [list v1 [expr {$bus - $via / 2}] [expr {$centre - $via / 2}] \
            [expr {$bus + $via / 2}] [expr {$centre + $via / 2}]]
    }
    set labels {}
    set line_x1 [expr {[dict get $bus_x [lindex $groups 0]] - 400}]
    set line_x2 [expr {($columns - 1) * $pitch + [dict get $bus_x [lindex $groups end]] + 400}]
    foreach group $groups {
        set y [dict get $join_y $group]
        set line_y1 [expr {$y - $half_bus}]
        set line_y2 [expr {$y + $half_bus}]
        lappend shapes [list m2 $line_x1 $line_y1 $line_x2 $line_y2]
        for {set column 1} {$column < $columns} {incr column} {
            set bus [expr {$column * $pitch + [dict get $bus_x $group]}]
            lappend shapes [list m1 [expr {$bus - $half_bus}] $line_y1 [expr {$bus + $half_bus}] \
                [expr {($rows - 1) * $pitch}]]
            lappend shapes [list v1 [expr {$bus - $via / 2}] [expr {$y - $via / 2}] \
                [expr {$bus + $via / 2}] [expr {$y + $via / 2}]]
        }
        set name [expr {$group eq "base" ? "BASE" : "B$group"}]
        lappend labels [list $name m2 $line_x1 $line_y1 [expr {$line_x1 + 400}] $line_y2]
    }

    # TOP PLATES
    set first [expr {$pitch + $contact_inset - 500}]
    set last [expr {($columns - 2) * $pitch + $side - $contact_inset + 500}]
    set last_y [expr {($rows - 2) * $pitch + $side - $contact_inset + 500}]
    lappend shapes [list m4 $first [expr {$pitch + $contact_inset - 500}] $last $last_y]
    lappend labels [list TOP m4 $first [expr {$pitch + $contact_inset - 500}] [expr {$first + 1000}] \
        [expr {$pitch + $contact_inset + 500}]]

    # DUMMY RING
    # Plates joined along the ring, tops on a frame of fourth metal, joined by via3
    foreach unit $units {
        dict with unit {}
        if {$group ne "dummy"} {
            continue
        }
        set contact [list [expr {$x + $contact_inset}] [expr {$y + $contact_inset}] \
            [expr {$x + $side - $contact_inset}] [expr {$y + $side - $contact_inset}]]
        lassign $contact cx1 cy1 cx2 cy2
        set v3 [expr {[rule via1_size] + 60}]
        set v3_y2 [expr {$y + $via3_top}]
        set v3_y1 [expr {$v3_y2 - $v3}]
        set v3_x2 [expr {$x + $side - $via3_margin}]
        lappend shapes [list v3 [expr {$v3_x2 - $v3}] $v3_y1 $v3_x2 $v3_y2]
        lappend shapes [list m4 $cx1 [expr {$v3_y1 - $via3_margin}] [expr {$x + $side}] $cy2]
        if {$row == 0 || $row == $rows - 1} {
            if {$column < $columns - 1} {
                lappend shapes [list m3 [expr {$x + $side}] [expr {$y - $plate_tab}] \
                    [expr {$x + $pitch}] [expr {$y + $side + $plate_enclosure}]]
                lappend shapes [list m4 $cx2 $cy1 [expr {$x + $pitch + $contact_inset}] $cy2]
            }
        }
        if {$column == 0 || $column == $columns - 1} {
            if {$row < $rows - 1} {
                lappend shapes [list m3 [expr {$x - $plate_enclosure}] [expr {$y + $side}] \
                    [expr {$x + $side + $plate_enclosure}] [expr {$y + $pitch}]]
                lappend shapes [list m4 $cx1 $cy2 $cx2 [expr {$y + $pitch + $contact_inset}]]
            }
        }
    }
    lappend labels [list VSS m4 $contact_inset $contact_inset [expr {$side - $contact_inset}] \
        [expr {$side - $contact_inset}]]

    # SCHEMATIC
    set ports [concat TOP [lmap group $groups {expr {$group eq "base" ? "BASE" : "B$group"}}] VSS]
    set instances {}
    set counts [dict create]
    set size [dict get $parameters unit]
    foreach unit $units {
        set group [dict get $unit group]
        set key [expr {$group eq "dummy" ? "D" : "C"}]
        dict incr counts $key
        if {$group eq "dummy"} {
            set nodes {VSS VSS}
        } else {
            set nodes [list TOP [expr {$group eq "base" ? "BASE" : "B$group"}]]
        }
        lappend instances [list X$key[dict get $counts $key] $nodes sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]]
    }
    set labels [lsort -command [list port_order $ports] $labels]
    return [dict create shapes $shapes labels $labels ports $ports instances $instances \
        pattern $pattern groups $groups]
}

proc glacialtick::caparray {name parameters directory} {
    set layout [caparray_layout $parameters]
    write_primitive $name $layout $directory
    return $layout
}
