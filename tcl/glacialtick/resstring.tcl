# RESISTOR STRING
# Units stand upright left to right in string order, joined head to head in a
# serpentine. p+ diffusion units (pd) share one n-well ring, the well port NW.
# xhigh_po (xpo) and high_po (hpo) units sit on the substrate. Each kind's
# group has a dummy at both ends, and a p-tap ring, the port VSS, closes
# around the whole string.

namespace eval glacialtick {
    # Unit geometry in nm from the kit's resistor generator and rules
    variable resistor_units {
        xpo {head 2160 body_delta -160 gap 600 mcon_side 80 mcon_outer 90 mcon_inner 85
             metal_side 30 metal_end 60 body_layer xpolyres head_layer xpc bulk VSS}
        hpo {head 2160 body_delta -160 gap 600 mcon_side 80 mcon_outer 90 mcon_inner 85
             metal_side 30 metal_end 60 body_layer ppolyres head_layer xpc bulk VSS}
        pd  {head 515 body_delta 0 gap 600 contact_outer 60 contact_side 60 li_side 80
             body_layer pdiffres head_layer pdiff bulk NW}
    }
    # Poly units come in the widths that the kit names
    variable poly_widths {
        xpo {690 0p69 1410 1p41 2850 2p85 5730 5p73}
        hpo {350 0p35 690 0p69 1410 1p41 2850 2p85 5730 5p73}
    }
    variable poly_models {xpo sky130_fd_pr__res_xhigh_po hpo sky130_fd_pr__res_high_po}
    variable group_gap 2400
}

proc glacialtick::resstring_parameters {parameters} {
    set parameters [dict merge {ring_width 0.5} $parameters]
    if {![dict exists $parameters segments]} {
        error "resstring: parameter 'segments' is missing"
    }
    foreach key [dict keys $parameters] {
        if {$key ni {segments ring_width}} {
            error "resstring: unknown parameter '$key'"
        }
    }
    set segments {}
    foreach segment [dict get $parameters segments] {
        if {[llength $segment] != 4} {
            error "resstring: segment '$segment' is not {kind count w l}"
        }
        lassign $segment kind count w l
        if {$kind ni {pd xpo hpo}} {
            error "resstring: segment kind must be pd, xpo or hpo, got '$kind'"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "resstring: segment '$segment' needs a positive unit count"
        }
        set w_nm [nm $w "resstring w"]
        set l_nm [nm $l "resstring l"]
        if {$kind in {xpo hpo}} {
            variable poly_widths
            set widths [dict get $poly_widths $kind]
            if {![dict exists $widths $w_nm]} {
                set names [lmap {nm suffix} $widths {expr {$nm / 1000.0}}]
                error "resstring: $kind units come in [join [lrange $names 0 end-1] {, }] and [lindex $names end] um, got $w um"
            }
            if {$l_nm < 500} {
                error "resstring: an $kind unit needs l of 0.5 um or more, got $l um"
            }
        } elseif {$w_nm < 420 || $l_nm < 2100} {
            error "resstring: a p+ diffusion unit needs w of 0.42 um and l of 2.1 um or more, got $w by $l um"
        }
        lappend segments [list $kind $count $w_nm $l_nm $w $l]
    }
    if {![llength $segments]} {
        error "resstring: no segments"
    }

    # One group a kind, in string order
    set kinds {}
    foreach segment $segments {
        set kind [lindex $segment 0]
        if {[lindex $kinds end] ne $kind} {
            if {$kind in $kinds} {
                error "resstring: the $kind segments must be contiguous"
            }
            lappend kinds $kind
        }
    }
    dict set parameters segments $segments
    dict set parameters kinds $kinds
    return $parameters
}

# Head and body rectangles of one unit at x, bottom at y 0
proc glacialtick::resistor_unit {kind w l x} {
    variable resistor_units
    set unit [dict get $resistor_units $kind]
    set head [dict get $unit head]
    set body [expr {$l + [dict get $unit body_delta]}]
    set top [expr {2 * $head + $body}]
    set x2 [expr {$x + $w}]
    set shapes {}
    set heads {}
    foreach {y1 y2} [list 0 $head [expr {$head + $body}] $top] end {bottom top} {
        lappend shapes [list [dict get $unit head_layer] $x $y1 $x2 $y2]
        if {$kind in {xpo hpo}} {
            set side [dict get $unit mcon_side]
            if {$end eq "bottom"} {
                set my1 [expr {$y1 + [dict get $unit mcon_outer]}]
                set my2 [expr {$y2 - [dict get $unit mcon_inner]}]
            } else {
                set my1 [expr {$y1 + [dict get $unit mcon_inner]}]
                set my2 [expr {$y2 - [dict get $unit mcon_outer]}]
            }
            set mcon [list [expr {$x + $side}] $my1 [expr {$x2 - $side}] $my2]
            lappend shapes [list mcon {*}$mcon]
            set metal [list [expr {[lindex $mcon 0] - [dict get $unit metal_side]}] \
                [expr {$my1 - [dict get $unit metal_end]}] \
                [expr {[lindex $mcon 2] + [dict get $unit metal_side]}] \
                [expr {$my2 + [dict get $unit metal_end]}]]
        } else {
            set licon [rule licon_size]
            set side [dict get $unit contact_side]
            if {$end eq "bottom"} {
                set cy1 [expr {$y1 + [dict get $unit contact_outer]}]
            } else {
                set cy1 [expr {$y2 - [dict get $unit contact_outer] - $licon}]
            }
            set contact [list [expr {$x + $side}] $cy1 [expr {$x2 - $side}] [expr {$cy1 + $licon}]]
            lappend shapes [list pdc {*}$contact] [list mcon {*}$contact]
            set li_side [dict get $unit li_side]
            lappend shapes [list li [expr {[lindex $contact 0] - $li_side}] $cy1 [lindex $contact 0] [lindex $contact 3]]
            lappend shapes [list li [lindex $contact 2] $cy1 [expr {[lindex $contact 2] + $li_side}] [lindex $contact 3]]
            set metal [list $x $y1 $x2 $y2]
        }
        lappend shapes [list m1 {*}$metal]
        dict set heads $end $metal
    }
    lappend shapes [list [dict get $unit body_layer] $x $head $x2 [expr {$head + $body}]]
    return [dict create shapes $shapes heads $heads top $top]
}

# First-metal strap between two heads at one end, in two pieces where they differ in height
proc glacialtick::head_strap {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set shapes [list [list m1 $ax1 $ay1 $bx2 $ay2]]
    if {$by1 != $ay1 || $by2 != $ay2} {
        lappend shapes [list m1 $bx1 [expr {min($ay1, $by1)}] $bx2 [expr {max($ay2, $by2)}]]
    }
    return $shapes
}

proc glacialtick::box_centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [snap_down [expr {($x1 + $x2) / 2.0}]] [snap_down [expr {($y1 + $y2) / 2.0}]]]
}

proc glacialtick::resstring_layout {parameters} {
    variable resistor_units
    variable group_gap
    set parameters [resstring_parameters $parameters]
    set segments [dict get $parameters segments]
    set ring_width [nm [dict get $parameters ring_width] "resstring ring_width"]

    # PLACEMENT
    # Each group: a dummy like its first unit, the units, a dummy like its last
    set units {}
    set x 0
    foreach kind [dict get $parameters kinds] {
        set members [lmap segment $segments {expr {[lindex $segment 0] eq $kind ? $segment : [continue]}}]
        set group {}
        lappend group [list dummy {*}[lrange [lindex $members 0] 2 5]]
        set index [lsearch -exact $segments [lindex $members 0]]
        foreach segment $members {
            lassign $segment segment_kind count w l w_um l_um
            for {set unit 0} {$unit < $count} {incr unit} {
                lappend group [list [expr {$unit == $count - 1 ? "tap$index" : "unit"}] $w $l $w_um $l_um]
            }
            incr index
        }
        lappend group [list dummy {*}[lrange [lindex $members end] 2 5]]
        set gap [dict get $resistor_units $kind gap]
        foreach member $group {
            lassign $member role w l w_um l_um
            lappend units [dict create kind $kind role $role w $w l $l w_um $w_um l_um $l_um \
                geometry [resistor_unit $kind $w $l $x]]
            set x [expr {$x + $w + $gap}]
        }
        set x [expr {$x - $gap + $group_gap}]
    }

    set shapes {}
    foreach unit $units {
        lappend shapes {*}[dict get $unit geometry shapes]
    }

    # RINGS
    set boxes [dict create]
    set pd_units [lmap unit $units {expr {[dict get $unit kind] eq "pd" ? $unit : [continue]}}]
    set ring_shapes_list {}
    if {[llength $pd_units]} {
        set pd_shapes [concat {*}[lmap unit $pd_units {dict get $unit geometry shapes}]]
        set well_box [grow_box [shapes_bbox $pd_shapes] 500]
        dict set boxes NW $well_box
        lappend ring_shapes_list {*}[ring_shapes nwell $well_box $ring_width fill]
        set content [concat $shapes [list [list nwell {*}[ring_outer nwell $well_box $ring_width]]]]
    } else {
        set content $shapes
    }
    set outer_box [grow_box [shapes_bbox $content] 600]
    dict set boxes VSS $outer_box

    # STRING WIRING
    set real [lmap unit $units {expr {[dict get $unit role] eq "dummy" ? [continue] : $unit}}]
    set end bottom
    set previous {}
    set tap 0
    set labels [list [list T0 m1 {*}[dict get [lindex $real 0] geometry heads bottom]]]
    set node T0
    set instances {}
    set counts {R 0 D 0}
    foreach unit $real {
        set entry [dict get $unit geometry heads $end]
        if {$previous ne {}} {
            set exit_box [dict get $previous geometry heads $end]
            if {[dict get $previous kind] eq [dict get $unit kind]} {
                lappend shapes {*}[head_strap $exit_box $entry]
            } else {
                # Across the n-well ring on second metal
                set via [rule via1_size]
                set half [expr {$via / 2}]
                lassign [box_centre $exit_box] ax ay
                lassign [box_centre $entry] bx by
                set wide [expr {$half + [rule met2_via1_enclosure_one]}]
                foreach {x y} [list $ax $ay $bx $by] {
                    # First metal past the via upright, since a 0.35 um head is narrower than the via
                    lappend shapes [list m1 [expr {$x - $half}] [expr {$y - $wide}] [expr {$x + $half}] [expr {$y + $wide}]]
                    lappend shapes [list v1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
                }
                lappend shapes [list m2 [expr {min($ax, $bx) - $wide}] [expr {$ay - $half}] [expr {max($ax, $bx) + $wide}] [expr {$ay + $half}]]
                lappend shapes [list m2 [expr {$bx - $half}] [expr {min($ay, $by) - $wide}] [expr {$bx + $half}] [expr {max($ay, $by) + $wide}]]
            }
        }
        set end [expr {$end eq "bottom" ? "top" : "bottom"}]
        set role [dict get $unit role]
        if {[string match tap* $role]} {
            incr tap
            set next T$tap
            lappend labels [list $next m1 {*}[dict get $unit geometry heads $end]]
        } else {
            set next n[llength $instances]
        }
        dict incr counts R
        lappend instances [resistor_instance XR[dict get $counts R] $unit [list $node $next]]
        set node $next
        set previous $unit
    }

    # Dummies tied head by head to the nearer side of their ring, which keeps
    # their bodies out from under the ring's metal
    foreach unit $units {
        if {[dict get $unit role] ne "dummy"} {
            continue
        }
        set bulk [dict get $resistor_units [dict get $unit kind] bulk]
        lassign [dict get $boxes $bulk] rx1 ry1 rx2 ry2
        lassign [dict get $unit geometry heads bottom] hx1 hy1 hx2 hy2
        lassign [dict get $unit geometry heads top] tx1 ty1 tx2 ty2
        lappend shapes [list m1 $hx1 [expr {$ry1 - $ring_width / 2}] $hx2 $hy2]
        lappend shapes [list m1 $tx1 $ty1 $tx2 [expr {$ry2 + $ring_width / 2}]]
        dict incr counts D
        lappend instances [resistor_instance XD[dict get $counts D] $unit [list $bulk $bulk]]
    }

    lappend shapes {*}$ring_shapes_list
    lappend shapes {*}[ring_shapes ptap $outer_box $ring_width]
    set ports [lmap label $labels {lindex $label 0}]
    if {[dict exists $boxes NW]} {
        lappend labels [ring_label NW [dict get $boxes NW] $ring_width]
        lappend ports NW
    }
    lappend labels [ring_label VSS $outer_box $ring_width]
    lappend ports VSS
    return [dict create shapes $shapes labels $labels ports $ports instances $instances \
        units [lmap unit $units {dict remove $unit geometry}]]
}

proc glacialtick::resistor_instance {name unit nodes} {
    variable resistor_units
    variable poly_widths
    variable poly_models
    set kind [dict get $unit kind]
    set bulk [dict get $resistor_units $kind bulk]
    if {$kind eq "pd"} {
        return [list $name [list {*}$nodes $bulk] sky130_fd_pr__res_generic_pd \
            [list w [dict get $unit w_um] l [dict get $unit l_um]]]
    }
    set suffix [dict get $poly_widths $kind [dict get $unit w]]
    return [list $name [list {*}$nodes $bulk] [dict get $poly_models $kind]_$suffix [list l [dict get $unit l_um]]]
}

proc glacialtick::resstring {name parameters directory} {
    set layout [resstring_layout $parameters]
    write_primitive $name $layout $directory
    return $layout
}
