# GUARD RINGS
# ptap is tap diffusion in the p-substrate; nwell is n-tap in an n-well that
# lies under the ring alone or, with well fill, under its contents too. Tap,
# local interconnect and first metal are each one closed frame, contacted all
# round at one pitch.

namespace eval glacialtick {
    variable ring_layers {
        ptap  {tap psd contact psc}
        nwell {tap nsd contact nsc}
    }
}

proc glacialtick::ring_width_min {kind} {
    set contacted [expr {[rule licon_size] + 2 * [rule licon_tap_enclosure]}]
    if {$kind eq "nwell"} {
        set well [expr {[rule nwell_width] - 2 * [rule nwell_ntap_enclosure]}]
        return [expr {max($contacted, $well)}]
    }
    return $contacted
}

# Shapes of a ring whose inner edge is box, in nm
proc glacialtick::ring_shapes {kind box width {well ring}} {
    variable ring_layers
    if {![dict exists $ring_layers $kind]} {
        error "guardring: kind must be ptap or nwell, got '$kind'"
    }
    if {$well ni {ring fill}} {
        error "guardring: well must be ring or fill, got '$well'"
    }
    set minimum [ring_width_min $kind]
    if {$width < $minimum} {
        error "guardring: a $kind ring needs a width of [expr {$minimum / 1000.0}] um or more, got [expr {$width / 1000.0}] um"
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "guardring: empty box $box"
    }
    set tap [dict get $ring_layers $kind tap]
    set contact [dict get $ring_layers $kind contact]

    set shapes {}
    foreach layer [list $tap li m1] {
        lappend shapes {*}[frame $layer $box $width]
    }

    # Contacts and mcons stacked, one pitch for both
    set size [rule licon_size]
    set pitch [expr {$size + max([rule licon_spacing], [rule mcon_spacing]) + 20}]
    set margin [rule licon_tap_enclosure]
    # Upright sides run between the others, so their margin clears the corners
    foreach side [frame $tap $box $width] {
        lassign $side layer sx1 sy1 sx2 sy2
        foreach cut [cut_array $contact $sx1 $sy1 $sx2 $sy2 $size $pitch $margin] {
            lappend shapes $cut [lreplace $cut 0 0 mcon]
        }
    }

    if {$kind eq "nwell"} {
        set enclosure [rule nwell_ntap_enclosure]
        set outer [grow_box $box [expr {$width + $enclosure}]]
        if {$well eq "fill"} {
            lappend shapes [list nwell {*}$outer]
        } else {
            set hole [grow_box $box -$enclosure]
            lassign $hole hx1 hy1 hx2 hy2
            if {$hx2 - $hx1 < [rule nwell_spacing] || $hy2 - $hy1 < [rule nwell_spacing]} {
                error "guardring: an n-well ring around [expr {($x2 - $x1) / 1000.0}] by [expr {($y2 - $y1) / 1000.0}] um leaves its well closer to itself than the n-well spacing, use well fill or a larger box"
            }
            lappend shapes {*}[frame nwell $hole [expr {$width + 2 * $enclosure}]]
        }
    }
    return $shapes
}

# Outer edge of a ring, including its well
proc glacialtick::ring_outer {kind box width} {
    set outer [grow_box $box $width]
    if {$kind eq "nwell"} {
        set outer [grow_box $outer [rule nwell_ntap_enclosure]]
    }
    return $outer
}

# Bottom side of the ring's first metal, where its port label goes
proc glacialtick::ring_label {text box width} {
    lassign $box x1 y1 x2 y2
    return [list $text m1 [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1]
}

# STANDALONE RING
# LVS needs a device, so the box holds one MOS unit whose body is the ring
proc glacialtick::guardring_layout {parameters} {
    set parameters [dict merge {width 0.5 well fill} $parameters]
    foreach key {kind box unit} {
        if {![dict exists $parameters $key]} {
            error "guardring: parameter '$key' is missing"
        }
    }
    foreach key [dict keys $parameters] {
        if {$key ni {kind box width well unit}} {
            error "guardring: unknown parameter '$key'"
        }
    }
    set size [dict get $parameters box]
    if {[llength $size] != 2} {
        error "guardring: box must be {width height} in um, got '$size'"
    }
    lassign $size box_width box_height
    set box [list 0 0 [nm $box_width "guardring box width"] [nm $box_height "guardring box height"]]
    set width [nm [dict get $parameters width] "guardring width"]
    set kind [dict get $parameters kind]
    set well [dict get $parameters well]

    # Unit at the centre of the box
    set unit [dict get $parameters unit]
    foreach key {type w l} {
        if {![dict exists $unit $key]} {
            error "guardring: unit parameter '$key' is missing"
        }
    }
    set device [dict get $unit type]
    set info [device_info $device]
    set body [dict get $info ring]
    if {$body ne $kind || ($kind eq "nwell" && $well ne "fill")} {
        error "guardring: a $device unit needs [expr {$body eq "nwell" ? "an nwell ring with well fill" : "a ptap ring"}] as its body"
    }
    lassign [unit_size "guardring unit" $device [dict get $unit w] [dict get $unit l]] w l
    set island [dict create gates G nodes {S D}]
    set geometry [mos_row $device $w $l [list $island] 0]
    set tracks [row_tracks $geometry {S D G}]
    set shapes [concat [dict get $geometry shapes] [dict get $tracks shapes]]
    dict for {net track} [dict get $tracks tracks] {
        lappend shapes [list m1 {*}$track]
    }
    set clearance [rule diff_spacing]
    lassign [grow_box [shapes_bbox $shapes] $clearance] ux1 uy1 ux2 uy2
    lassign $box x1 y1 x2 y2
    if {$ux2 - $ux1 > $x2 - $x1 || $uy2 - $uy1 > $y2 - $y1} {
        error "guardring: the $device unit needs a box of [expr {($ux2 - $ux1) / 1000.0}] by [expr {($uy2 - $uy1) / 1000.0}] um, got $box_width by $box_height"
    }
    set dx [snap_down [expr {($x1 + $x2 - $ux1 - $ux2) / 2.0}]]
    set dy [snap_down [expr {($y1 + $y2 - $uy1 - $uy2) / 2.0}]]
    set shapes [shift_shapes $shapes $dx $dy]
    set labels {}
    dict for {net track} [dict get $tracks tracks] {
        lassign $track tx1 ty1 tx2 ty2
        lappend labels [list $net m1 {*}[shift_box [list $tx1 $ty1 [expr {$tx1 + 290}] $ty2] $dx $dy]]
    }
    lappend shapes {*}[ring_shapes $kind $box $width $well]
    lappend labels [ring_label B $box $width]
    set ports {D G S B}
    set labels [lsort -command [list port_order $ports] $labels]
    set instances [list [list X1 {D G S B} sky130_fd_pr__$device \
        [list w [dict get $unit w] l [dict get $unit l]]]]
    return [dict create shapes $shapes labels $labels ports $ports instances $instances box $box]
}

proc glacialtick::guardring {name parameters directory} {
    set layout [guardring_layout $parameters]
    write_primitive $name $layout $directory
    return $layout
}

# Layout and subcircuit of one primitive cell
proc glacialtick::write_primitive {name layout directory} {
    set text [spice_subckt $name [dict get $layout ports] [dict get $layout instances] glacialtick]
    paint_cell $name $layout $directory
    spice_write [file join $directory $name.spice] $text
}
