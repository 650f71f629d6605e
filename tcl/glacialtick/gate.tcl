# STATIC CMOS GATES
# The nfet network sits in a p-tap ring, VSS, and the pfet network above it
# in an n-well ring, VDD. Each row carries the tracks of its diffusion nets
# below it and those of its gate nets above it, and the nets that both rows
# use join on upright second-metal columns at the right, across both rings.

namespace eval glacialtick {
    # Each device is {drain gate source}, in the order that the sizes follow
    variable gate_kinds {
        inverter {
            inputs A
            n {{Y A VSS}}
            p {{Y A VDD}}
        }
        nor2 {
            inputs {A B}
            n {{Y A VSS} {Y B VSS}}
            p {{N1 A VDD} {Y B N1}}
        }
        nor3 {
            inputs {A B C}
            n {{Y A VSS} {Y B VSS} {Y C VSS}}
            p {{N1 A VDD} {N2 B N1} {Y C N2}}
        }
        andnot {
            inputs {A B}
            n {{AN A VSS} {Y AN VSS} {Y B VSS}}
            p {{AN A VDD} {N1 AN VDD} {Y B N1}}
        }
    }
    variable gate_keys {kind n p}
    variable stack_keys {kind type w l count}
    variable stack_types {nfet_01v8 pfet_01v8}

    # A second pad row clears the first by the poly spacing
    variable pad_step 540

    # P-tap ring to n-well
    variable nwell_gap 300
}

# CHECKS
proc glacialtick::gate_keys_check {what parameters required} {
    check_keys $what $parameters [concat $required ring_width] $required
}

# One {w l} size of a logic device, at least the kit's minimum
proc glacialtick::gate_size {what device size} {
    if {![string is list $size] || [llength $size] != 2} {
        error "$what must be {w l} in um, got '$size'"
    }
    lassign $size w l
    set w_nm [nm $w "$what w"]
    set l_nm [nm $l "$what l"]
    if {$w_nm < [rule gate_width_min]} {
        error "$what: w of $w um is below the kit's 0.42 um minimum"
    }
    set l_min [dict get [device_info $device] l_min]
    if {$l_nm < $l_min} {
        error "$what: l of $l um is below the kit's [expr {$l_min / 1000.0}] um minimum"
    }
    return [list $w_nm $l_nm]
}

# Devices of one network as dicts of name, nodes, model sizes and drawn sizes
proc glacialtick::gate_network {kind side device sizes prefix} {
    variable gate_kinds
    set wiring [dict get $gate_kinds $kind $side]
    if {![string is list $sizes] || [llength $sizes] != [llength $wiring]} {
        set count [llength $wiring]
        error "gate: kind $kind needs $count $side [expr {$count == 1 ? "size," : "sizes, one a device,"}] got '$sizes'"
    }
    set devices {}
    set index 0
    foreach nodes $wiring size $sizes {
        incr index
        lassign [gate_size "gate: $kind $side size $index" $device $size] w l
        lappend devices [dict create name $prefix$index nodes $nodes \
            sizes [list w [lindex $size 0] l [lindex $size 1]] w $w l $l]
    }
    return $devices
}

# ISLANDS
# Devices in order share diffusion where a device's node meets the last one's
# and the widths agree. Otherwise a new island starts.
proc glacialtick::gate_islands {devices} {
    set islands {}
    set island {}
    foreach device $devices next [lrange $devices 1 end] {
        lassign [dict get $device nodes] drain gate source
        if {$island ne {} && [dict get $island w] == [dict get $device w]
            && [lindex [dict get $island nodes] end] in [list $drain $source]} {
            set right [lindex [dict get $island nodes] end]
            set far [expr {$right eq $drain ? $source : $drain}]
            dict lappend island nodes $far
            dict lappend island gates [list $gate [dict get $device l]]
            continue
        }
        if {$island ne {}} {
            lappend islands $island
        }

        # Open on the node that the next device does not need
        set left $source
        set far $drain
        if {$next ne {}} {
            lassign [dict get $next nodes] next_drain next_gate next_source
            if {$source in [list $next_drain $next_source] && $drain ni [list $next_drain $next_source]} {
                set left $drain
                set far $source
            }
        }
        set island [dict create w [dict get $device w] nodes [list $left $far] \
            gates [list [list $gate [dict get $device l]]]]
    }
    lappend islands $island
    return $islands
}

# ROW
# Diffusion straps run down to tracks below the row and gate straps up to
# tracks above it. A gate shorter than the strap length that array.tcl's
# units need has its contact on a pad above the diffusion straps, and pads of
# neighbouring short gates alternate between two heights to keep the poly
# spacing. With inline set every gate is contacted on itself.
proc glacialtick::gate_row {device islands y0 contacted inline} {
    variable pad_step
    set rules [island_rules $device]
    dict with rules {}
    set short [strap_gate_length]

    set shapes {}
    set down {}
    set up {}
    set x 0
    set top $y0
    foreach island $islands {
        set w [dict get $island w]
        set nodes [dict get $island nodes]
        set island_gates [dict get $island gates]
        set lengths [lmap gate $island_gates {lindex $gate 1}]
        set width [expr {2 * $end + [tcl::mathop::+ {*}$lengths] + ([llength $lengths] - 1) * $middle}]
        set y1 $y0
        set y2 [expr {$y0 + $w}]
        lappend shapes [list [dict get $info diff] $x $y1 [expr {$x + $width}] $y2]

        # Pad heights clear the straps, which end li_margin above the top cut
        set inline_y [expr {$y2 + $pc_spacing}]
        set pad_y [expr {max($inline_y, $y2 - $enclosure + 2 * $li_margin + [rule li_spacing])}]

        set column_x [expr {$x + $enclosure}]
        set level 1
        foreach net $nodes gate [concat $island_gates {{}}] {
            # Diffusion column
            if {$net in $contacted} {
                set cuts [cut_array [dict get $info contact] $column_x [expr {$y1 + $enclosure}] \
                    [expr {$column_x + $licon}] [expr {$y2 - $enclosure}] $licon [expr {2 * $licon}] 0]
                lappend shapes {*}$cuts
                set highest [lindex [lsort -integer -index 4 $cuts] end 4]
                lappend down [list $net $column_x [expr {$column_x + $licon}] [expr {$highest + $li_margin}]]
            }
            if {$gate eq {}} {
                break
            }

            # Gate and its contact
            lassign $gate gate_net l
            set gate_x [expr {$column_x + $licon + $gate_spacing}]
            set pc_x [expr {$gate_x + [snap_down [expr {($l - $licon) / 2.0}]]}]
            if {$inline || $l >= $short} {
                set level 1
                set pc_y1 $inline_y
                set poly_top [expr {$pc_y1 + $licon + [rule licon_poly_enclosure]}]
            } else {
                set level [expr {1 - $level}]
                set pc_y1 [expr {$pad_y + $level * $pad_step}]
                set poly_top [expr {$pc_y1 + $licon + [rule licon_poly_enclosure_one]}]
                lappend shapes [list poly [expr {min($gate_x, $pc_x - [rule licon_poly_enclosure])}] \
                    [expr {$pc_y1 - [rule licon_poly_enclosure_one]}] \
                    [expr {max($gate_x + $l, $pc_x + $licon + [rule licon_poly_enclosure])}] $poly_top]
            }
            lappend shapes [list poly $gate_x [expr {$y1 - [rule poly_gate_extension]}] [expr {$gate_x + $l}] $poly_top]
            lappend shapes [list [dict get $info gate] $gate_x $y1 [expr {$gate_x + $l}] $y2]
            lappend shapes [list pc $pc_x $pc_y1 [expr {$pc_x + $licon}] [expr {$pc_y1 + $licon}]]
            lappend up [list $gate_net $pc_x [expr {$pc_x + $licon}] [expr {$pc_y1 - $li_margin}]]
            set top [expr {max($top, $poly_top)}]
            set column_x [expr {$gate_x + $l + $gate_spacing}]
        }
        set x [expr {$x + $width + [rule diff_spacing]}]
    }
    return [dict create shapes $shapes down $down up $up bottom $y0 top $top]
}

# Tracks below the row for the nets of its down straps, above it for its up straps
proc glacialtick::gate_tracks {row} {
    variable track_height
    variable track_pitch
    set mcon [rule mcon_size]
    set end [rule met1_mcon_enclosure_one]
    set straps [concat [dict get $row down] [dict get $row up]]
    set x1 [expr {[tcl::mathfunc::min {*}[lmap strap $straps {lindex $strap 1}]] - $end}]
    set x2 [expr {[tcl::mathfunc::max {*}[lmap strap $straps {lindex $strap 2}]] + $end}]
    set shapes {}
    set tracks {}
    foreach side {down up} {
        set nets {}
        foreach strap [dict get $row $side] {
            if {[lindex $strap 0] ni $nets} {
                lappend nets [lindex $strap 0]
            }
        }
        set y [expr {$side eq "down" ? [dict get $row bottom] - 250 - $track_height : [dict get $row top] + 250}]
        set step [expr {$side eq "down" ? -$track_pitch : $track_pitch}]
        set boxes [dict create]
        foreach net $nets {
            set box [list $x1 $y $x2 [expr {$y + $track_height}]]
            dict set boxes $net $box
            lappend tracks [list $net $box]
            lappend shapes [list m1 {*}$box]
            set y [expr {$y + $step}]
        }
        foreach strap [dict get $row $side] {
            lassign $strap net sx1 sx2 sy
            set centre [expr {[lindex [dict get $boxes $net] 1] + $track_height / 2}]
            if {$side eq "down"} {
                set bottom [expr {$centre - $mcon / 2}]
                lappend shapes [list li $sx1 $bottom $sx2 $sy]
                lappend shapes [list mcon $sx1 $bottom $sx2 [expr {$bottom + $mcon}]]
            } else {
                set top [expr {$centre + $mcon / 2}]
                lappend shapes [list li $sx1 $sy $sx2 $top]
                lappend shapes [list mcon $sx1 [expr {$top - $mcon}] $sx2 $top]
            }
        }
    }
    return [dict create shapes $shapes tracks $tracks]
}

# A row and its tracks
proc glacialtick::gate_region {device islands contacted inline} {
    set row [gate_row $device $islands 0 $contacted $inline]
    set tracks [gate_tracks $row]
    return [dict create shapes [concat [dict get $row shapes] [dict get $tracks shapes]] \
        tracks [dict get $tracks tracks]]
}

# Diffusion nets that need a strap, the ports and those met in more than one column
proc glacialtick::gate_contacted {island_rows ports} {
    set counts [dict create]
    foreach islands $island_rows {
        foreach island $islands {
            foreach net [dict get $island nodes] {
                dict incr counts $net
            }
        }
    }
    set contacted {}
    dict for {net count} $counts {
        if {$count > 1 || $net in $ports} {
            lappend contacted $net
        }
    }
    return $contacted
}

proc glacialtick::region_shift {region dx dy} {
    dict set region shapes [shift_shapes [dict get $region shapes] $dx $dy]
    dict set region tracks [lmap track [dict get $region tracks] {
        list [lindex $track 0] [shift_box [lindex $track 1] $dx $dy]
    }]
    return $region
}

# Label of a port on the left end of its first track
proc glacialtick::track_label {region net} {
    variable track_height
    foreach track [dict get $region tracks] {
        lassign $track name box
        if {$name eq $net} {
            lassign $box x1 y1 x2 y2
            return [list $net m1 $x1 $y1 [expr {$x1 + $track_height}] $y2]
        }
    }
    error "gate: port $net has no track"
}

# First metal from the middle of a ring's left side to each track of net
proc glacialtick::ring_joins {region net box width} {
    set shapes {}
    foreach track [dict get $region tracks] {
        lassign $track name track_box
        if {$name eq $net} {
            lassign $track_box x1 y1 x2 y2
            lappend shapes [list m1 [expr {[lindex $box 0] - $width / 2}] $y1 $x2 $y2]
        }
    }
    return $shapes
}

# LOGIC GATE
proc glacialtick::logic_layout {parameters} {
    variable gate_kinds
    variable gate_keys
    variable track_height
    variable track_pitch
    variable ring_clearance
    variable nwell_gap
    gate_keys_check gate $parameters $gate_keys
    set parameters [dict merge {ring_width 0.5} $parameters]
    set kind [dict get $parameters kind]
    set ring_width [nm [dict get $parameters ring_width] "gate ring_width"]
    set n_devices [gate_network $kind n nfet_01v8 [dict get $parameters n] XN]
    set p_devices [gate_network $kind p pfet_01v8 [dict get $parameters p] XP]
    set ports [concat [dict get $gate_kinds $kind inputs] Y VDD VSS]

    # ROWS
    set n_islands [gate_islands $n_devices]
    set p_islands [gate_islands $p_devices]
    set contacted [gate_contacted [list $n_islands $p_islands] $ports]
    set n_region [gate_region nfet_01v8 $n_islands $contacted 0]
    set p_region [gate_region pfet_01v8 $p_islands $contacted 0]

    # JOIN COLUMNS
    # A net with more than one track gets a column, found by its tracks in both rows
    set counts [dict create]
    foreach track [concat [dict get $n_region tracks] [dict get $p_region tracks]] {
        dict incr counts [lindex $track 0]
    }
    set joined [dict keys [dict filter $counts script {net count} {expr {$count > 1}}]]
    set via [rule via1_size]
    set overhang [rule met1_via1_enclosure_one]
    set right [tcl::mathfunc::max {*}[lmap track [concat [dict get $n_region tracks] [dict get $p_region tracks]] {
        lindex $track 1 2
    }]]
    set columns [dict create]
    set column_x [expr {$right + 300}]
    foreach net $joined {
        dict set columns $net $column_x
        set column_x [expr {$column_x + $track_pitch}]
    }
    foreach name {n_region p_region} {
        set region [set $name]
        foreach track [dict get $region tracks] {
            lassign $track net box
            if {[dict exists $columns $net]} {
                lassign $box tx1 ty1 tx2 ty2
                set cx [dict get $columns $net]
                set centre [expr {$ty1 + $track_height / 2}]
                dict lappend region shapes [list m1 $tx2 $ty1 [expr {$cx + $via + $overhang}] $ty2] \
                    [list v1 $cx [expr {$centre - $via / 2}] [expr {$cx + $via}] [expr {$centre + $via / 2}]]
            }
        }
        set $name $region
    }

    # RINGS
    # Both rings take the wider row's span, so that every column crosses both
    lassign [grow_box [shapes_bbox [dict get $n_region shapes]] $ring_clearance] nx1 ny1 nx2 ny2
    lassign [grow_box [shapes_bbox [dict get $p_region shapes]] $ring_clearance] px1 py1 px2 py2
    set x1 [expr {min($nx1, $px1)}]
    set x2 [expr {max($nx2, $px2)}]
    set n_box [list $x1 $ny1 $x2 $ny2]
    set p_bottom [expr {[lindex [ring_outer ptap $n_box $ring_width] 3] + $nwell_gap \
        + [rule nwell_ntap_enclosure] + $ring_width}]
    set p_region [region_shift $p_region 0 [expr {$p_bottom - $py1}]]
    set p_box [list $x1 $p_bottom $x2 [expr {$py2 + $p_bottom - $py1}]]
    set shapes [concat [dict get $n_region shapes] [dict get $p_region shapes]]
    lappend shapes {*}[ring_shapes ptap $n_box $ring_width] \
        {*}[ring_shapes nwell $p_box $ring_width fill] \
        {*}[ring_joins $n_region VSS $n_box $ring_width] \
        {*}[ring_joins $p_region VDD $p_box $ring_width]
    dict for {net cx} $columns {
        set centres {}
        foreach track [concat [dict get $n_region tracks] [dict get $p_region tracks]] {
            lassign $track name box
            if {$name eq $net} {
                lappend centres [expr {[lindex $box 1] + $track_height / 2}]
            }
        }
        set centres [lsort -integer $centres]
        lappend shapes [list m2 $cx [expr {[lindex $centres 0] - $via / 2 - $overhang}] \
            [expr {$cx + $via}] [expr {[lindex $centres end] + $via / 2 + $overhang}]]
    }

    # LABELS
    set labels {}
    foreach net [lrange $ports 0 end-2] {
        lappend labels [track_label $n_region $net]
    }
    lappend labels [ring_label VDD $p_box $ring_width] [ring_label VSS $n_box $ring_width]

    # SCHEMATIC
    set instances {}
    foreach {devices bulk model} [list $n_devices VSS nfet_01v8 $p_devices VDD pfet_01v8] {
        foreach device $devices {
            lappend instances [list [dict get $device name] [concat [dict get $device nodes] $bulk] \
                sky130_fd_pr__$model [dict get $device sizes]]
        }
    }
    return [dict create shapes $shapes labels $labels ports $ports instances $instances \
        islands [dict create n $n_islands p $p_islands] box [shapes_bbox $shapes]]
}

# STACK
# A series stack contacts each gate on itself as array.tcl's units do, so it
# keeps their strap length
proc glacialtick::stack_layout {parameters} {
    variable stack_keys
    variable stack_types
    variable ring_clearance
    gate_keys_check stack $parameters $stack_keys
    set parameters [dict merge {ring_width 0.5} $parameters]
    set device [dict get $parameters type]
    if {$device ni $stack_types} {
        error "stack: type must be [join $stack_types { or }], got '$device'"
    }
    set count [dict get $parameters count]
    if {![regexp {^[1-9][0-9]*$} $count]} {
        error "stack: count must be a positive whole number, got '$count'"
    }
    lassign [unit_size stack $device [dict get $parameters w] [dict get $parameters l]] w l
    set ring_width [nm [dict get $parameters ring_width] "stack ring_width"]

    # Nodes from the source end, N1 next to S
    set nodes [list S]
    for {set index 1} {$index < $count} {incr index} {
        lappend nodes N$index
    }
    lappend nodes D
    set island [dict create w $w nodes $nodes gates [lrepeat $count [list G $l]]]
    set region [gate_region $device [list $island] {S D} 1]

    # RINGS
    set box [grow_box [shapes_bbox [dict get $region shapes]] $ring_clearance]
    set rings [bulk_rings [dict get [device_info $device] ring] $box $ring_width]
    set shapes [concat [dict get $region shapes] [dict get $rings shapes]]
    set ports [concat {D G S B} [dict get $rings ports]]
    set labels [concat [lmap net {D G S} {track_label $region $net}] [dict get $rings labels]]

    # SCHEMATIC
    set instances {}
    set sizes [list w [dict get $parameters w] l [dict get $parameters l]]
    for {set index 1} {$index <= $count} {incr index} {
        set source [lindex $nodes $index-1]
        set drain [lindex $nodes $index]
        lappend instances [list XM$index [list $drain G $source B] sky130_fd_pr__$device $sizes]
    }
    return [dict create shapes $shapes labels $labels ports $ports instances $instances \
        islands [list $island] box [shapes_bbox $shapes]]
}

proc glacialtick::gate_layout {parameters} {
    variable gate_kinds
    if {![dict exists $parameters kind]} {
        error "gate: parameter 'kind' is missing"
    }
    set kind [dict get $parameters kind]
    if {$kind eq "stack"} {
        return [stack_layout $parameters]
    }
    if {![dict exists $gate_kinds $kind]} {
        error "gate: kind must be one of [join [concat [dict keys $gate_kinds] stack] {, }], got '$kind'"
    }
    return [logic_layout $parameters]
}

proc glacialtick::gate {name parameters directory} {
    set layout [gate_layout $parameters]
    write_primitive $name $layout $directory
    return $layout
}
