# MOS UNIT ARRAYS
# Rows of equal units that share the source S, for the pair and the mirror.
# Each row carries its tracks of first metal above it, one a net, which the
# local interconnect straps of the row reach from below. Rows join on upright
# second-metal columns at the right, and the bulk tracks join the ring on the
# left only, so that the ring's first metal keeps a single hole.

namespace eval glacialtick {
    variable devices {
        nfet_01v8     {diff ndiff gate nmos contact ndc ring ptap l_min 150}
        pfet_01v8     {diff pdiff gate pmos contact pdc ring nwell l_min 150}
        pfet_01v8_lvt {diff pdiff gate pmoslvt contact pdc ring nwell l_min 350}
    }
    variable track_height 290
    variable track_pitch 460
    variable ring_clearance 340
}

# Gate length that spaces the gate strap and its mcon from the diffusion straps
proc glacialtick::strap_gate_length {} {
    set spacing [expr {max([rule li_spacing], [rule mcon_spacing])}]
    return [expr {2 * ($spacing - [rule licon_gate_spacing]) + [rule licon_size]}]
}

proc glacialtick::device_info {device} {
    variable devices
    if {![dict exists $devices $device]} {
        error "unknown device type '$device', use one of [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $device]
}

# Contact and spacing values of an island of device, in nm: the end of an
# island past its outer gate and the gap between two gates of one island
proc glacialtick::island_rules {device} {
    set info [device_info $device]
    set licon [rule licon_size]
    set enclosure [rule licon_diff_enclosure]
    set gate_spacing [rule licon_gate_spacing]
    return [dict create info $info licon $licon enclosure $enclosure gate_spacing $gate_spacing \
        end [expr {$enclosure + $licon + $gate_spacing}] middle [expr {2 * $gate_spacing + $licon}] \
        pc_spacing [rule [expr {[dict get $info diff] eq "pdiff" ? "polycont_pdiff_spacing" : "polycont_diff_spacing"}]] \
        li_margin [rule li_licon_enclosure_one]]
}

# One row of islands from x 0 and diffusion bottom y0
proc glacialtick::mos_row {device w l islands y0} {
    set rules [island_rules $device]
    dict with rules {}
    set y1 $y0
    set y2 [expr {$y0 + $w}]
    set pc_y1 [expr {$y2 + $pc_spacing}]
    set pc_y2 [expr {$pc_y1 + $licon}]

    set shapes {}
    set straps {}
    set gates {}
    set x 0
    foreach island $islands {
        set island_gates [dict get $island gates]
        set nodes [dict get $island nodes]
        set count [llength $island_gates]
        set width [expr {2 * $end + $count * $l + ($count - 1) * $middle}]
        lappend shapes [list [dict get $info diff] $x $y1 [expr {$x + $width}] $y2]

        # Diffusion columns
        set column_x [expr {$x + $enclosure}]
        foreach net $nodes index [lsearch -all $nodes *] {
            set cuts [cut_array [dict get $info contact] $column_x [expr {$y1 + $enclosure}] \
                [expr {$column_x + $licon}] [expr {$y2 - $enclosure}] $licon [expr {2 * $licon}] 0]
            lappend shapes {*}$cuts
            set lowest [lindex [lsort -integer -index 2 $cuts] 0 2]
            lappend straps [list $net $column_x [expr {$column_x + $licon}] [expr {$lowest - $li_margin}]]
            if {$index < $count} {
                set gate_x [expr {$column_x + $licon + $gate_spacing}]
                set next_column_x [expr {$gate_x + $l + $gate_spacing}]
                set net [lindex $island_gates $index]
                lappend shapes [list poly $gate_x [expr {$y1 - [rule poly_gate_extension]}] \
                    [expr {$gate_x + $l}] [expr {$pc_y2 + [rule licon_poly_enclosure]}]]
                lappend shapes [list [dict get $info gate] $gate_x $y1 [expr {$gate_x + $l}] $y2]
                set pc_x [expr {$gate_x + [snap_down [expr {($l - $licon) / 2.0}]]}]
                lappend shapes [list pc $pc_x $pc_y1 [expr {$pc_x + $licon}] $pc_y2]
                lappend straps [list $net $pc_x [expr {$pc_x + $licon}] [expr {$pc_y1 - $li_margin}]]
                lappend gates [list $net $gate_x $y1 [expr {$gate_x + $l}] $y2]
                set column_x $next_column_x
            }
        }
        set x [expr {$x + $width + [rule diff_spacing]}]
    }
    set track_y [expr {$pc_y2 + 250}]
    return [dict create shapes $shapes straps $straps gates $gates track_y $track_y]
}

# Tracks above a row, and the straps that reach them
proc glacialtick::row_tracks {row nets} {
    variable track_height
    variable track_pitch
    set straps [dict get $row straps]
    set mcon [rule mcon_size]
    set end [rule met1_mcon_enclosure_one]
    set x1 [expr {[tcl::mathfunc::min {*}[lmap strap $straps {lindex $strap 1}]] - $end}]
    set x2 [expr {[tcl::mathfunc::max {*}[lmap strap $straps {lindex $strap 2}]] + $end}]
    set shapes {}
    set tracks {}
    set y [dict get $row track_y]
    foreach net $nets {
        dict set tracks $net [list $x1 $y $x2 [expr {$y + $track_height}]]
        set y [expr {$y + $track_pitch}]
    }
    foreach strap $straps {
        lassign $strap net sx1 sx2 sy1
        if {![dict exists $tracks $net]} {
            error "row has a strap on net $net that has no track"
        }
        set centre [expr {[lindex [dict get $tracks $net] 1] + $track_height / 2}]
        set top [expr {$centre + $mcon / 2}]
        lappend shapes [list li $sx1 $sy1 $sx2 $top]
        lappend shapes [list mcon $sx1 [expr {$top - $mcon}] $sx2 $top]
    }
    set top [expr {$y - $track_pitch + $track_height}]
    return [dict create shapes $shapes tracks $tracks top $top]
}

# Checked sizes in nm of a unit of device
proc glacialtick::unit_size {what device w l} {
    set info [device_info $device]
    set w_nm [nm $w "$what w"]
    set l_nm [nm $l "$what l"]
    if {$w_nm < [rule gate_width_min]} {
        error "$what: w of $w um is below the 0.42 um minimum"
    }
    set l_min [expr {max([dict get $info l_min], [strap_gate_length])}]
    if {$l_nm < $l_min} {
        error "$what: l of $l um is below [expr {$l_min / 1000.0}] um, which the gate strap needs"
    }
    return [list $w_nm $l_nm]
}

# Tracks in order: sources, drains, gates, bulk
proc glacialtick::array_tracks {terminals} {
    set nets {}
    foreach key {source drain gate} {
        dict for {symbol unit} $terminals {
            set net [unit_terminal $unit $key]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    lappend nets B
    return $nets
}

# A unit's net, where the source is S unless the unit names its own
proc glacialtick::unit_terminal {unit key} {
    if {$key eq "source" && ![dict exists $unit source]} {
        return S
    }
    return [dict get $unit $key]
}

# Layout and schematic of a pattern of units. terminals maps each unit symbol
# to its gate and drain nets, ports lists the cell's ports in order.
proc glacialtick::array_layout {parameters pattern terminals ports} {
    variable track_height
    variable track_pitch
    variable ring_clearance
    set what [dict get $parameters what]
    set device [dict get $parameters type]
    set info [device_info $device]
    lassign [unit_size $what $device [dict get $parameters w] [dict get $parameters l]] w l
    set ring_width [nm [dict get $parameters ring_width] "$what ring_width"]
    set style [dict get $parameters style]
    set track_nets [array_tracks $terminals]

    # ROWS
    set shapes {}
    set rows {}
    set gates {}
    set y0 0
    foreach row $pattern {
        set geometry [mos_row $device $w $l [row_islands $row $style $terminals] $y0]
        lappend gates {*}[dict get $geometry gates]
        set tracks [row_tracks $geometry $track_nets]
        lappend shapes {*}[dict get $geometry shapes] {*}[dict get $tracks shapes]
        lappend rows [dict get $tracks tracks]
        set y0 [expr {[dict get $tracks top] + 400}]
    }

    # ROW JOINS
    set joined [lrange $track_nets 0 end-1]
    if {[llength $rows] > 1} {
        set via [rule via1_size]
        set overhang [rule met1_via1_enclosure_one]
        set column_x [expr {[lindex [dict get [lindex $rows 0] [lindex $track_nets 0]] 2] + 300}]
        foreach net $joined {
            set centres {}
            foreach tracks $rows {
                lassign [dict get $tracks $net] tx1 ty1 tx2 ty2
                set centre [expr {$ty1 + $track_height / 2}]
                lappend centres $centre
                lappend shapes [list v1 $column_x [expr {$centre - $via / 2}] \
                    [expr {$column_x + $via}] [expr {$centre + $via / 2}]]
                lappend shapes [list m1 $tx2 $ty1 [expr {$column_x + $via + $overhang}] $ty2]
            }
            lappend shapes [list m2 $column_x [expr {[lindex $centres 0] - $via / 2 - $overhang}] \
                [expr {$column_x + $via}] [expr {[lindex $centres end] + $via / 2 + $overhang}]]
            set column_x [expr {$column_x + $track_pitch}]
        }
    }
    foreach tracks $rows {
        dict for {net track} $tracks {
            if {$net ne "B"} {
                lappend shapes [list m1 {*}$track]
            }
        }
    }

    # RINGS
    set box [grow_box [shapes_bbox $shapes] $ring_clearance]
    set bulk_ring [dict get $info ring]
    set labels {}
    foreach net $joined {
        lassign [dict get [lindex $rows 0] $net] tx1 ty1 tx2 ty2
        lappend labels [list $net m1 $tx1 $ty1 [expr {$tx1 + $track_height}] $ty2]
    }
    foreach tracks $rows {
        lassign [dict get $tracks B] tx1 ty1 tx2 ty2
        lappend shapes [list m1 [expr {[lindex $box 0] - $ring_width / 2}] $ty1 $tx2 $ty2]
    }
    set rings [bulk_rings $bulk_ring $box $ring_width]
    lappend shapes {*}[dict get $rings shapes]
    lappend labels {*}[dict get $rings labels]
    lappend ports {*}[dict get $rings ports]
    if {[lsort [lmap label $labels {lindex $label 0}]] ne [lsort $ports]} {
        error "$what: labels [lmap label $labels {lindex $label 0}] do not match the ports $ports"
    }
    set labels [lsort -command [list port_order $ports] $labels]

    # SCHEMATIC
    set model sky130_fd_pr__$device
    set sizes [list w [dict get $parameters w] l [dict get $parameters l]]
    set counts [dict create]
    set instances {}
    foreach row $pattern {
        foreach unit [list D {*}$row D] {
            dict incr counts $unit
            if {$unit eq "D"} {
                set nodes {B B B B}
            } else {
                set terminal [dict get $terminals $unit]
                set nodes [list [dict get $terminal drain] [dict get $terminal gate] [unit_terminal $terminal source] B]
            }
            lappend instances [list [instance_name $unit [dict get $counts $unit]] $nodes $model $sizes]
        }
    }
    return [dict create shapes $shapes labels $labels ports $ports instances $instances \
        pattern $pattern box $box gates $gates]
}

# The bulk ring B around box, and for an n-well the substrate tie VSS
# outside it, with their labels and the ports that they add past B
proc glacialtick::bulk_rings {ring box ring_width} {
    set shapes [ring_shapes $ring $box $ring_width fill]
    set labels [list [ring_label B $box $ring_width]]
    set ports {}
    if {$ring eq "nwell"} {
        set outer [grow_box [ring_outer nwell $box $ring_width] 300]
        lappend shapes {*}[ring_shapes ptap $outer $ring_width]
        lappend labels [ring_label VSS $outer $ring_width]
        lappend ports VSS
    }
    return [dict create shapes $shapes labels $labels ports $ports]
}

# XA1 for a lettered unit, XM3_1 for unit 1 of device 3
proc glacialtick::instance_name {symbol count} {
    if {[string is digit -strict $symbol]} {
        return XM${symbol}_$count
    }
    return X$symbol$count
}

proc glacialtick::port_order {ports left right} {
    return [expr {[lsearch $ports [lindex $left 0]] - [lsearch $ports [lindex $right 0]]}]
}
