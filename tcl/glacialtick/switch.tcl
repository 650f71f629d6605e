# SWITCH
# One device drawn as fingers on one diffusion island, sources and drains
# alternating. A gate of 0.15 um leaves no room for a poly contact between
# two diffusion columns, so the fingers join on a poly bar below the island
# and are contacted there.

namespace eval glacialtick {
    variable finger_devices {nfet_01v8 pfet_01v8}
    variable finger_width_max 2000
}

# Checked parameters with the defaults merged in
proc glacialtick::finger_parameters {what parameters allowed required defaults} {
    variable finger_devices
    set parameters [dict merge $defaults $parameters]
    check_keys $what $parameters $allowed $required
    set device [dict get $parameters type]
    if {$device ni $finger_devices} {
        error "$what: type must be [join $finger_devices { or }], got '$device'"
    }
    dict set parameters what $what
    return $parameters
}

# Finger count for a total width. Without a count, the fewest fingers
# of at most 2 um that divide the width on the grid.
proc glacialtick::finger_count {what w fingers} {
    variable finger_width_max
    set grid [rule grid]
    set minimum [rule gate_width_min]
    set w_nm [nm $w "$what w"]
    if {$w_nm < $minimum} {
        error "$what: w of $w um is below the 0.42 um minimum"
    }
    if {$fingers ne ""} {
        if {![regexp {^[1-9][0-9]*$} $fingers]} {
            error "$what: fingers must be a positive whole number, got '$fingers'"
        }
        if {$w_nm % ($fingers * $grid)} {
            error "$what: w of $w um does not divide into $fingers equal fingers on the 5 nm grid"
        }
        if {$w_nm / $fingers < $minimum} {
            error "$what: $fingers fingers of [expr {$w_nm / $fingers / 1000.0}] um are below the 0.42 um minimum"
        }
        return $fingers
    }
    set count [expr {($w_nm + $finger_width_max - 1) / $finger_width_max}]
    for {} {$w_nm >= $count * $minimum} {incr count} {
        if {$w_nm % ($count * $grid) == 0} {
            return $count
        }
    }
    error "$what: w of $w um divides into no equal fingers of 0.42 to 2 um on the 5 nm grid, so fingers must be given"
}

# Checked gate length in nm
proc glacialtick::finger_length {what device l} {
    set l_nm [nm $l "$what l"]
    set l_min [dict get [device_info $device] l_min]
    if {$l_nm < $l_min} {
        error "$what: l of $l um is below the [expr {$l_min / 1000.0}] um minimum of $device"
    }
    return $l_nm
}

# FINGERED ISLAND
# nodes are the diffusion nets from the left, one more than the fingers.
# Diffusion bottom at y 0, x from 0.
proc glacialtick::finger_island {device w l nodes} {
    set info [device_info $device]
    set licon [rule licon_size]
    set enclosure [rule licon_diff_enclosure]
    set gate_spacing [rule licon_gate_spacing]
    set li_margin [rule li_licon_enclosure_one]
    set count [expr {[llength $nodes] - 1}]
    set middle [expr {2 * $gate_spacing + $licon}]
    set width [expr {2 * ($enclosure + $licon + $gate_spacing) + $count * $l + ($count - 1) * $middle}]

    # Diffusion columns and gates
    set shapes [list [list [dict get $info diff] 0 0 $width $w]]
    set straps {}
    set gates {}
    set column_x $enclosure
    foreach net $nodes index [lsearch -all $nodes *] {
        set cuts [cut_array [dict get $info contact] $column_x $enclosure \
            [expr {$column_x + $licon}] [expr {$w - $enclosure}] $licon [expr {2 * $licon}] 0]
        lappend shapes {*}$cuts
        set lowest [lindex [lsort -integer -index 2 $cuts] 0 2]
        lappend straps [list $net $column_x [expr {$column_x + $licon}] [expr {$lowest - $li_margin}]]
        if {$index < $count} {
            set gate_x [expr {$column_x + $licon + $gate_spacing}]
            lappend gates [list $gate_x 0 [expr {$gate_x + $l}] $w]
            set column_x [expr {$gate_x + $l + $gate_spacing}]
        }
    }

    # Poly bar below the island
    # The contacts keep the poly contact spacing to the diffusion and the
    # local interconnect spacing to the lowest strap, whichever is further.
    set pc_spacing [rule [expr {[dict get $info diff] eq "pdiff" ? "polycont_pdiff_spacing" : "polycont_diff_spacing"}]]
    set strap_bottom [tcl::mathfunc::min {*}[lmap strap $straps {lindex $strap 3}]]
    set pc_y2 [snap_down [expr {min(-$pc_spacing, $strap_bottom - [rule li_spacing])}]]
    set pc_y1 [expr {$pc_y2 - $licon}]
    set poly_enclosure [rule licon_poly_enclosure]
    set bar_x1 [lindex $gates 0 0]
    set bar_x2 [lindex $gates end 2]
    set bar_min [expr {$licon + 2 * [rule licon_poly_enclosure_one]}]
    if {$bar_x2 - $bar_x1 < $bar_min} {
        set bar_x1 [snap_down [expr {($bar_x1 + $bar_x2 - $bar_min) / 2.0}]]
        set bar_x2 [expr {$bar_x1 + $bar_min}]
    }
    set bar_y1 [expr {$pc_y1 - $poly_enclosure}]
    lappend shapes [list poly $bar_x1 $bar_y1 $bar_x2 [expr {$pc_y2 + $poly_enclosure}]]
    foreach gate $gates {
        lassign $gate gx1 gy1 gx2 gy2
        lappend shapes [list poly $gx1 $bar_y1 $gx2 [expr {$w + [rule poly_gate_extension]}]]
        lappend shapes [list [dict get $info gate] {*}$gate]
    }

    # Gate contacts
    # Each poly contact carries an mcon, so the gate reaches first metal
    # without a strap of its own.
    set margin [rule licon_poly_enclosure_one]
    set pitch [expr {$licon + max([rule licon_spacing], [rule mcon_spacing])}]
    set contacts [cut_array pc [expr {$bar_x1 + $margin}] $pc_y1 [expr {$bar_x2 - $margin}] $pc_y2 $licon $pitch 0]
    foreach contact $contacts {
        lappend shapes $contact [lreplace $contact 0 0 mcon]
    }
    set li_x1 [expr {[lindex $contacts 0 1] - $li_margin}]
    set li_x2 [expr {[lindex $contacts end 3] + $li_margin}]
    lappend shapes [list li $li_x1 $pc_y1 $li_x2 $pc_y2]

    # First track clear of the gate ends
    set track_y [expr {$w + [rule poly_gate_extension] + 170}]
    return [dict create shapes $shapes straps $straps gates $gates track_y $track_y \
        gate_contacts [list $li_x1 $pc_y1 $li_x2 $pc_y2]]
}

# Island, tracks above for the diffusion nets, gate track below, and rings.
# A track on B joins the ring on the left.
proc glacialtick::finger_cell {parameters nodes track_nets ports} {
    variable track_height
    variable ring_clearance
    set what [dict get $parameters what]
    set device [dict get $parameters type]
    set info [device_info $device]
    set fingers [dict get $parameters fingers]
    set l [dict get $parameters l_nm]
    set finger_w [expr {[dict get $parameters w_nm] / $fingers}]
    set ring_width [nm [dict get $parameters ring_width] "$what ring_width"]

    # Island and diffusion tracks
    set island [finger_island $device $finger_w $l $nodes]
    set tracks [row_tracks $island $track_nets]
    set shapes [concat [dict get $island shapes] [dict get $tracks shapes]]
    set labels {}
    dict for {net track} [dict get $tracks tracks] {
        if {$net ne "B"} {
            lappend shapes [list m1 {*}$track]
            lassign $track tx1 ty1 tx2 ty2
            lappend labels [list $net m1 $tx1 $ty1 [expr {$tx1 + $track_height}] $ty2]
        }
    }

    # Gate track
    lassign [dict get $island gate_contacts] cx1 cy1 cx2 cy2
    set end [rule met1_mcon_enclosure_one]
    set first [lindex [dict values [dict get $tracks tracks]] 0]
    set gx1 [expr {min([lindex $first 0], $cx1 - $end)}]
    set gx2 [expr {max([lindex $first 2], $cx2 + $end)}]
    set gy1 [expr {($cy1 + $cy2 - $track_height) / 2}]
    set gate_track [list $gx1 $gy1 $gx2 [expr {$gy1 + $track_height}]]
    lappend shapes [list m1 {*}$gate_track]
    lappend labels [list G m1 $gx1 $gy1 [expr {$gx1 + $track_height}] [lindex $gate_track 3]]

    # Rings
    set box [grow_box [shapes_bbox $shapes] $ring_clearance]
    if {[dict exists $tracks tracks B]} {
        lassign [dict get $tracks tracks B] tx1 ty1 tx2 ty2
        lappend shapes [list m1 [expr {[lindex $box 0] - $ring_width / 2}] $ty1 $tx2 $ty2]
    }
    set rings [bulk_rings [dict get $info ring] $box $ring_width]
    lappend shapes {*}[dict get $rings shapes]
    lappend labels {*}[dict get $rings labels]
    lappend ports {*}[dict get $rings ports]
    set labels [lsort -command [list port_order $ports] $labels]
    return [dict create shapes $shapes labels $labels ports $ports box $box \
        gates [dict get $island gates] fingers $fingers finger_w [expr {$finger_w / 1000.0}]]
}

# Checked sizes in nm and the finger count
proc glacialtick::finger_sizes {parameters} {
    set what [dict get $parameters what]
    dict set parameters w_nm [nm [dict get $parameters w] "$what w"]
    dict set parameters l_nm [finger_length $what [dict get $parameters type] [dict get $parameters l]]
    dict set parameters fingers [finger_count $what [dict get $parameters w] [dict get $parameters fingers]]
    return $parameters
}

# One instance a finger, never m=
proc glacialtick::finger_instances {layout parameters nodes} {
    set model sky130_fd_pr__[dict get $parameters type]
    set sizes [list w [dict get $layout finger_w] l [dict get $parameters l]]
    return [lmap name [unit_names XM [dict get $layout fingers]] {list $name $nodes $model $sizes}]
}

# MOS SWITCH
# Named mos_switch, since a switch proc would hide Tcl's own inside the namespace
proc glacialtick::mos_switch_layout {parameters} {
    set parameters [finger_parameters switch $parameters {type w l fingers ring_width} {w l} \
        {type nfet_01v8 fingers {} ring_width 0.5}]
    set parameters [finger_sizes $parameters]
    set nodes {}
    for {set index 0} {$index <= [dict get $parameters fingers]} {incr index} {
        lappend nodes [expr {$index % 2 ? "D" : "S"}]
    }
    set layout [finger_cell $parameters $nodes {S D} {D G S B}]
    return [dict merge $layout [dict create instances [finger_instances $layout $parameters {D G S B}]]]
}

proc glacialtick::mos_switch {name parameters directory} {
    set layout [mos_switch_layout $parameters]
    write_primitive $name $layout $directory
    return $layout
}
