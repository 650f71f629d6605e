# BINARY MIM ARRAY
# Equal cap_mim_m3_1 units on one grid. The top plates share one sheet of
# fourth metal, the port TOP. Each bottom plate drops through via2 at its
# lower left corner, and each group is routed on its own in the gaps between
# units, second metal upright and first metal across, to a channel below the
# array that holds its port. A switched-off group floats and its step moves
# by about its wiring's capacitance to ground less that to TOP, so the router
# keeps each group's wiring near one pitch a unit. The dummy ring ties its
# plates together and to VSS.

namespace eval glacialtick {
    variable cap_rules {
        plate_enclosure 140 plate_tab 600 via2_top -250 contact_inset 200
        unrelated_metal3 1340 via3_top -240 via3_margin 100
        track_width 140 track_pitch 480 tracks 3 channel_gap 600
        pin_inset 100 pad_end 720 stub_offset 560 row_track_top 800 via2_overhang 45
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

proc glacialtick::cap_port {group} {
    return [expr {$group eq "base" ? "BASE" : "B$group"}]
}

# ROUTING GRID
# Node {g h} is where column gap g (left of active column g) meets row gap h
# (below active row h). Row gap -1 is the channel below the bottom dummy row.
# Unit {r c} reaches the grid at node {c r}, its lower left corner.
proc glacialtick::cap_edges {rows columns} {
    set edges {}
    for {set g 0} {$g <= $columns} {incr g} {
        for {set h -1} {$h < $rows} {incr h} {
            lappend edges [list v $g $h]
        }
    }
    for {set h -1} {$h <= $rows} {incr h} {
        for {set g 0} {$g < $columns} {incr g} {
            lappend edges [list h $g $h]
        }
    }
    return $edges
}

# Nodes at both ends of an edge
proc glacialtick::cap_edge_nodes {edge} {
    lassign $edge direction g h
    if {$direction eq "v"} {
        return [list [list $g $h] [list $g [expr {$h + 1}]]]
    }
    return [list [list $g $h] [list [expr {$g + 1}] $h]]
}

# Shortest paths from every node of a tree, over edges with room left.
# Returns the reached target and the edges back to the tree.
proc glacialtick::cap_nearest {tree targets neighbours usage capacity lengths} {
    set distance [dict create]
    set previous [dict create]
    set frontier {}
    foreach node $tree {
        dict set distance $node 0
        lappend frontier [list 0 $node]
    }
    set done [dict create]
    while {[llength $frontier]} {
        set frontier [lsort -real -index 0 [lsort -index 1 $frontier]]
        set frontier [lassign $frontier head]
        lassign $head cost node
        if {[dict exists $done $node]} {
            continue
        }
        dict set done $node 1
        if {[dict exists $targets $node]} {
            set path {}
            while {[dict exists $previous $node]} {
                lassign [dict get $previous $node] node edge
                lappend path $edge
            }
            return [list [lindex $head 1] $path]
        }
        foreach {edge next} [dict get $neighbours $node] {
            set used [expr {[dict exists $usage $edge] ? [dict get $usage $edge] : 0}]
            if {$used >= [dict get $capacity $edge]} {
                continue
            }
            set next_cost [expr {$cost + [dict get $lengths $edge]}]
            if {![dict exists $distance $next] || $next_cost < [dict get $distance $next]} {
                dict set distance $next $next_cost
                dict set previous $next [list $node $edge]
                lappend frontier [list $next_cost $next]
            }
        }
    }
    return {}
}

# Edges of each group's tree, small groups first. Every group reaches the
# channel, where its port is.
proc glacialtick::cap_route {pattern groups pitch_x pitch_y} {
    variable cap_rules
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    set neighbours [dict create]
    set capacity [dict create]
    set lengths [dict create]
    foreach edge [cap_edges $rows $columns] {
        lassign [cap_edge_nodes $edge] one other
        dict lappend neighbours $one $edge $other
        dict lappend neighbours $other $edge $one
        set channel [expr {[lindex $edge 0] eq "h" && [lindex $edge 2] == -1}]
        dict set capacity $edge [expr {$channel ? [llength $groups] : [dict get $cap_rules tracks] - 1}]
        dict set lengths $edge [expr {[lindex $edge 0] eq "v" ? $pitch_y : $pitch_x}]
    }
    set pins [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            dict lappend pins [lindex $pattern $row $column] [list $column $row]
        }
    }

    set usage [dict create]
    set routes [dict create]
    foreach group $groups {
        set targets [dict create]
        foreach node [lrange [dict get $pins $group] 1 end] {
            dict set targets $node pin
        }
        for {set g 0} {$g <= $columns} {incr g} {
            dict set targets [list $g -1] exit
        }
        set tree [list [lindex [dict get $pins $group] 0]]
        set edges {}
        set exited 0
        while {[dict size $targets]} {
            set found [cap_nearest $tree $targets $neighbours $usage $capacity $lengths]
            if {$found eq ""} {
                error "caparray: no route left for group [cap_port $group]"
            }
            lassign $found reached path
            foreach edge $path {
                dict incr usage $edge
                lappend edges $edge
                lappend tree {*}[cap_edge_nodes $edge]
            }
            set tree [lsort -unique $tree]
            if {[dict get $targets $reached] eq "exit"} {
                set exited 1
                foreach node [dict keys $targets] {
                    if {[dict get $targets $node] eq "exit"} {
                        dict unset targets $node
                    }
                }
            } else {
                dict unset targets $reached
            }
        }
        if {!$exited} {
            error "caparray: group [cap_port $group] found no way out to the channel"
        }
        dict set routes $group $edges
    }
    return $routes
}

# Maximal runs of one group's edges along each gap, as {gap first last},
# first and last being the nodes at the ends
proc glacialtick::cap_runs {edges direction} {
    set spans [dict create]
    foreach edge $edges {
        lassign $edge kind g h
        if {$kind ne $direction} {
            continue
        }
        if {$direction eq "v"} {
            dict lappend spans $g $h
        } else {
            dict lappend spans $h $g
        }
    }
    set runs {}
    dict for {gap starts} $spans {
        set starts [lsort -integer -unique $starts]
        set first [lindex $starts 0]
        set last $first
        foreach start [lrange $starts 1 end] {
            if {$start == $last + 1} {
                set last $start
            } else {
                lappend runs [list $gap $first [expr {$last + 1}]]
                set first $start
                set last $start
            }
        }
        lappend runs [list $gap $first [expr {$last + 1}]]
    }
    return $runs
}

# Track of every run, runs that share a node on different tracks. Returns
# {group gap first last} to track. The channel, row gap -1, has its own limit.
proc glacialtick::cap_tracks {routes direction limit {channel_limit 0}} {
    set runs {}
    dict for {group edges} $routes {
        foreach run [cap_runs $edges $direction] {
            lappend runs [list $group {*}$run]
        }
    }
    set runs [lsort -integer -index 2 [lsort -integer -index 1 $runs]]
    set assigned [dict create]
    set taken [dict create]
    foreach run $runs {
        lassign $run group gap first last
        set track 0
        while {1} {
            set free 1
            if {[dict exists $taken [list $gap $track]]} {
                foreach span [dict get $taken [list $gap $track]] {
                    lassign $span other_first other_last
                    if {$first <= $other_last && $other_first <= $last} {
                        set free 0
                        break
                    }
                }
            }
            if {$free} {
                break
            }
            incr track
        }
        set room [expr {$direction eq "h" && $gap == -1 ? $channel_limit : $limit}]
        if {$track >= $room} {
            error "caparray: gap $gap needs more than $room tracks across [expr {$direction eq "v" ? "rows" : "columns"}] $first to $last"
        }
        dict lappend taken [list $gap $track] [list $first $last]
        dict set assigned $run $track
    }
    return $assigned
}

# Centre of a track in column gap g or row gap h, nm. A column gap lies
# between the plates of columns g - 1 and g, a row gap between the plate of
# row h - 1 and the tab of row h.
proc glacialtick::cap_track_x {gap track side pitch_x} {
    variable cap_rules
    dict with cap_rules {}
    set width [expr {$pitch_x - $side - 2 * $plate_enclosure}]
    set centre [expr {($gap + 1) * $pitch_x - $plate_enclosure - $width / 2}]
    return [expr {$centre + ($track - ($tracks - 1) / 2) * $track_pitch}]
}

proc glacialtick::cap_track_y {gap track pitch_y} {
    variable cap_rules
    dict with cap_rules {}
    if {$gap == -1} {
        return [expr {-$plate_tab - $channel_gap - $track * $track_pitch}]
    }
    return [expr {($gap + 1) * $pitch_y - $row_track_top - ($tracks - 1 - $track) * $track_pitch}]
}

# Via1 with pads of both metals that reach 85 nm past the cut across x
proc glacialtick::cap_via1 {x y} {
    set half [expr {[rule via1_size] / 2}]
    set pad [expr {$half + 30}]
    return [list \
        [list m1 [expr {$x - $pad}] [expr {$y - $half}] [expr {$x + $pad}] [expr {$y + $half}]] \
        [list m2 [expr {$x - $pad}] [expr {$y - $half}] [expr {$x + $pad}] [expr {$y + $half}]] \
        [list v1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
}

# Wires, vias and port labels of every group from its routed tree
proc glacialtick::cap_wiring {routes pattern vertical across side pitch_x pitch_y} {
    variable cap_rules
    dict with cap_rules {}
    set half [expr {$track_width / 2}]
    set via2 [expr {[rule via1_size] + 20}]
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    set channel_tracks 1
    dict for {run track} $across {
        if {[lindex $run 2] == -1} {
            set channel_tracks [expr {max($channel_tracks, $track + 1)}]
        }
    }
    set port_y [expr {[cap_track_y -1 $channel_tracks $pitch_y] - $track_pitch}]

    set shapes {}
    set labels {}
    dict for {group edges} $routes {
        # Runs of this group by node
        set runs [cap_group_runs $group $vertical $across $side $pitch_x $pitch_y]
        set upright [dict create]
        set level [dict create]
        foreach run $runs {
            lassign $run direction gap coordinate nodes
            foreach node $nodes {
                if {$direction eq "v"} {
                    dict set upright $node $coordinate
                } else {
                    dict set level $node $coordinate
                }
            }
        }

        # Pins: an m1 stub to the upright track, or else an m2 stub down to the level track
        set anchors_y [dict create]
        set anchors_x [dict create]
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {[lindex $pattern $row $column] ne $group} {
                    continue
                }
                set x [expr {($column + 1) * $pitch_x}]
                set y [expr {($row + 1) * $pitch_y}]
                set node [list $column $row]
                set pad_y1 [expr {$y + $via2_top - $via2}]
                set pad_y2 [expr {$y + $via2_top}]
                set pad_centre [expr {($pad_y1 + $pad_y2) / 2}]
                set stub_x [expr {$x + $stub_offset}]
                set via2_x [expr {$x + $pin_inset}]
                lappend shapes [list v2 $via2_x $pad_y1 [expr {$via2_x + $via2}] $pad_y2]
                lappend shapes [list m2 [expr {$via2_x - $via2_overhang}] $pad_y1 [expr {$x + $pad_end}] $pad_y2]
                if {[dict exists $upright $node]} {
                    set track_x [dict get $upright $node]
                    lappend shapes [list m1 $track_x [expr {$pad_centre - $half}] $stub_x [expr {$pad_centre + $half}]]
                    lappend shapes {*}[cap_via1 $stub_x $pad_centre] {*}[cap_via1 $track_x $pad_centre]
                    dict lappend anchors_y $node $pad_centre
                } elseif {[dict exists $level $node]} {
                    set track_y [dict get $level $node]
                    lappend shapes [list m2 [expr {$stub_x - $half}] $track_y [expr {$stub_x + $half}] $pad_y2]
                    lappend shapes {*}[cap_via1 $stub_x $track_y]
                    dict lappend anchors_x $node $stub_x
                } else {
                    error "caparray: the unit at row $row, column $column of group [cap_port $group] is not routed"
                }
            }
        }

        # Turns where an upright track meets a level track
        dict for {node x} $upright {
            if {[dict exists $level $node]} {
                set y [dict get $level $node]
                lappend shapes {*}[cap_via1 $x $y]
                dict lappend anchors_y $node $y
                dict lappend anchors_x $node $x
            }
        }

        # Port on the leftmost way down into the channel
        set exits [lsort -integer [lmap edge $edges {expr {[lindex $edge 0] eq "v" && [lindex $edge 2] == -1 ? [lindex $edge 1] : [continue]}}]]
        set port_gap [lindex $exits 0]
        set port_x [dict get $upright [list $port_gap -1]]
        dict lappend anchors_y [list $port_gap -1] $port_y
        lappend labels [list [cap_port $group] m2 [expr {$port_x - $half}] $port_y \
            [expr {$port_x + $half}] [expr {$port_y + $track_pitch}]]

        # Upright and level wires between their outermost anchors
        foreach run $runs {
            lassign $run direction gap coordinate nodes
            set anchors [expr {$direction eq "v" ? $anchors_y : $anchors_x}]
            set values {}
            foreach node $nodes {
                if {[dict exists $anchors $node]} {
                    lappend values {*}[dict get $anchors $node]
                }
            }
            if {[llength $values] < 2} {
                error "caparray: group [cap_port $group] has a dead wire in [expr {$direction eq "v" ? "column" : "row"}] gap $gap"
            }
            set values [lsort -integer $values]
            set low [expr {[lindex $values 0] - $half}]
            set high [expr {[lindex $values end] + $half}]
            if {$direction eq "v"} {
                lappend shapes [list m2 [expr {$coordinate - $half}] $low [expr {$coordinate + $half}] $high]
            } else {
                lappend shapes [list m1 $low [expr {$coordinate - $half}] $high [expr {$coordinate + $half}]]
            }
        }
    }
    return [dict create shapes $shapes labels $labels]
}

# A group's runs as {direction gap coordinate nodes}, the coordinate being
# its track's x for an upright run and y for a level one
proc glacialtick::cap_group_runs {group vertical across side pitch_x pitch_y} {
    set runs {}
    foreach direction {v h} assigned [list $vertical $across] {
        dict for {run track} $assigned {
            lassign $run owner gap first last
            if {$owner ne $group} {
                continue
            }
            set nodes {}
            for {set node $first} {$node <= $last} {incr node} {
                lappend nodes [expr {$direction eq "v" ? [list $gap $node] : [list $node $gap]}]
            }
            if {$direction eq "v"} {
                set coordinate [cap_track_x $gap $track $side $pitch_x]
            } else {
                set coordinate [cap_track_y $gap $track $pitch_y]
            }
            lappend runs [list $direction $gap $coordinate $nodes]
        }
    }
    return $runs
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
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend groups $bit
    }
    if {$base} {
        lappend groups base
    }

    # Unrelated third metal keeps 1.34 um from a capacitor, so the gaps take
    # the plate margin and, below each unit, its via2 tab
    set pitch_x [expr {$side + $plate_enclosure + $unrelated_metal3}]
    set pitch_y [expr {$side + $plate_tab + $unrelated_metal3}]
    set active_rows [llength $pattern]
    set active_columns [llength [lindex $pattern 0]]
    set rows [expr {$active_rows + 2}]
    set columns [expr {$active_columns + 2}]

    # UNITS
    set shapes {}
    set units {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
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
    set routes [cap_route $pattern $groups $pitch_x $pitch_y]
    set vertical [cap_tracks $routes v $tracks]
    set across [cap_tracks $routes h $tracks [llength $groups]]
    set bottom_plates [cap_wiring $routes $pattern $vertical $across $side $pitch_x $pitch_y]
    lappend shapes {*}[dict get $bottom_plates shapes]
    set labels [dict get $bottom_plates labels]

    # TOP PLATES
    set first [expr {$pitch_x + $contact_inset - 500}]
    set first_y [expr {$pitch_y + $contact_inset - 500}]
    set last [expr {($columns - 2) * $pitch_x + $side - $contact_inset + 500}]
    set last_y [expr {($rows - 2) * $pitch_y + $side - $contact_inset + 500}]
    lappend shapes [list m4 $first $first_y $last $last_y]
    lappend labels [list TOP m4 $first $first_y [expr {$first + 1000}] [expr {$first_y + 1000}]]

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
                    [expr {$x + $pitch_x}] [expr {$y + $side + $plate_enclosure}]]
                lappend shapes [list m4 $cx2 $cy1 [expr {$x + $pitch_x + $contact_inset}] $cy2]
            }
        }
        if {$column == 0 || $column == $columns - 1} {
            if {$row < $rows - 1} {
                lappend shapes [list m3 [expr {$x - $plate_enclosure}] [expr {$y + $side}] \
                    [expr {$x + $side + $plate_enclosure}] [expr {$y + $pitch_y}]]
                lappend shapes [list m4 $cx1 $cy2 $cx2 [expr {$y + $pitch_y + $contact_inset}]]
            }
        }
    }
    lappend labels [list VSS m4 $contact_inset $contact_inset [expr {$side - $contact_inset}] \
        [expr {$side - $contact_inset}]]

    # SCHEMATIC
    set ports [concat TOP [expr {$base ? "BASE" : ""}] [lmap group [lrange $groups 0 $bits-1] {cap_port $group}] VSS]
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
            set nodes [list TOP [cap_port $group]]
        }
        lappend instances [list X$key[dict get $counts $key] $nodes sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]]
    }
    set labels [lsort -command [list port_order $ports] $labels]
    return [dict create shapes $shapes labels $labels ports $ports instances $instances \
        pattern $pattern groups $groups routes $routes]
}

proc glacialtick::caparray {name parameters directory} {
    set layout [caparray_layout $parameters]
    write_primitive $name $layout $directory
    return $layout
}
