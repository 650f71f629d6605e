# Values in nm, from the SKY130 design rules as coded in the drc section of the
# kit's Magic technology file. Magic's via1 type carries its
# metal enclosure, so via1 below is the painted size, not the cut.

namespace eval glacialtick {
    variable rules [dict create \
        grid                  5 \
        diff_width            150 \
        diff_spacing          270 \
        gate_width_min        420 \
        poly_width            150 \
        poly_spacing          210 \
        poly_diff_extension   250 \
        poly_gate_extension   130 \
        poly_tap_spacing      55 \
        licon_size            170 \
        licon_spacing         170 \
        licon_diff_enclosure  60 \
        licon_tap_enclosure   120 \
        licon_poly_enclosure  50 \
        licon_poly_enclosure_one 80 \
        licon_gate_spacing    55 \
        polycont_diff_spacing 190 \
        polycont_pdiff_spacing 235 \
        li_width              170 \
        li_spacing            170 \
        li_licon_enclosure_one 80 \
        mcon_size             170 \
        mcon_spacing          190 \
        met1_width            140 \
        met1_spacing          140 \
        met1_mcon_enclosure   30 \
        met1_mcon_enclosure_one 60 \
        via1_size             260 \
        via1_spacing          60 \
        met1_via1_enclosure_one 30 \
        met2_via1_enclosure_one 30 \
        met2_width            140 \
        met2_spacing          140 \
        nwell_width           840 \
        nwell_spacing         1270 \
        nwell_pdiff_enclosure 180 \
        nwell_ntap_enclosure  180 \
        nwell_ptap_spacing    130 \
        latchup_tap_distance  15000 \
    ]
}

proc glacialtick::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "glacialtick: no design rule named '$name'"
    }
    return [dict get $rules $name]
}
