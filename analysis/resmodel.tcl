# The card view follows the model cards as written. The ngspice view is what
# ngspice 45 makes of the same cards. It takes tnom but not tref, so rpdiff is
# referred to the circuit's 27 C. It turns the xhigh_po body, whose r holds
# v(t1,t2), into a behavioural resistor that drops the model's tc1 and tc2.
namespace eval resmodel {
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    variable circuit_tnom 27.0
}

# READING
proc resmodel::read_text {path} {
    if {![file exists $path]} {
        error "resmodel: model file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# One number captured by a pattern whose (N) marks stand for numbers
proc resmodel::match {text pattern what path} {
    variable number
    set expression [string map [list (N) "($number)"] $pattern]
    set found [regexp -inline -- $expression $text]
    if {$found eq {}} {
        error "resmodel: cannot read $what in $path"
    }
    return [lrange $found 1 end]
}

# .param NAME = {BASE+corner_factor*STEP}, taken with corner_factor 1
proc resmodel::corner_param {text name path} {
    lassign [match $text "\\.param\\s+$name\\s*=\\s*\\{(N)\\+corner_factor\\*(N)\\}" $name $path] base step
    return [expr {$base + $step}]
}

proc resmodel::load {pdk_root} {
    set base [file join $pdk_root sky130A libs.tech combined continuous]
    set path [file join $base models_resistors.spice]
    set text [read_text $path]
    set model [dict create]

    # p+ diffusion
    dict set model pd tc1 [lindex [match $text {\.param\s+tc1rsp\s*=\s*(N)\s} tc1rsp $path] 0]
    dict set model pd tc2 [lindex [match $text {\.param\s+tc2rsp\s*=\s*(N)\s} tc2rsp $path] 0]
    lassign [match $text {pfom_dw\s*=\s*(N)u\s} pfom_dw $path] pfom_dw
    dict set model pd pfom_dw [expr {$pfom_dw * 1e-6}]
    lassign [match $text {\.model rpdiff r tc1 = \{tc1rsp\} tc2 = \{tc2rsp\} rsh = \{sw_rdp\} dw = \{"-sw_activecd-pfom_dw/2"\} tref = (N)\s} "the rpdiff model" $path] tref
    dict set model pd tref $tref
    match $text {r0 t1 t2 rpdiff w = \{w\} l = \{l\}()} "the res_generic_pd body" $path

    # xhigh_po
    lassign [match $text {leff = \{l-(N)\}} "xhigh_po leff" $path] length_delta
    lassign [match $text {weff = \{w-(N)\+2\*sw_polycd\}} "xhigh_po weff" $path] width_delta
    lassign [match $text {rhead0 = \{(N)/\(weff-(N)\*max\((N)-w,0\)\+(N)\)\}} "xhigh_po rhead0" $path] \
        head_numerator crowding crowding_width head_width
    lassign [match $text {rbody0 = \{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-(N)\*max\((N)-w,0\)\)\}} "xhigh_po rbody0" $path] \
        body_crowding body_crowding_width
    if {$body_crowding != $crowding || $body_crowding_width != $crowding_width} {
        error "resmodel: xhigh_po head and body narrow-width terms differ in $path"
    }
    match $text {rhead = \{rhead0\*sw_poly_head_res\*()} "xhigh_po rhead" $path
    lassign [match $text {\.model resbody r tc1 = \{(N)-(N)\*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2 = (N) tnom = (N)\s} "the resbody model" $path] \
        body_tc1 body_tc1_rs body_tc2 body_tnom
    lassign [match $text {\.model reshead r tc1 = (N) tc2 = (N) tnom = (N)\s} "the reshead model" $path] \
        head_tc1 head_tc2 head_tnom
    dict set model xpo [dict create length_delta $length_delta width_delta $width_delta \
        head_numerator $head_numerator crowding $crowding crowding_width $crowding_width \
        head_width $head_width body_tc1 $body_tc1 body_tc1_rs [expr {-$body_tc1_rs}] \
        body_tc2 $body_tc2 body_tnom $body_tnom head_tc1 $head_tc1 head_tc2 $head_tc2 \
        head_tnom $head_tnom]

    # CORNERS
    foreach corner {nom low high} {
        set path [file join $base parameters_res_$corner.spice]
        set text [read_text $path]
        dict set model res $corner [dict create \
            rsh_pd [corner_param $text sw_rdp $path] \
            rsh_xpo [corner_param $text sw_sky130_fd_pr__res_xhigh_po_rs $path] \
            head_factor [corner_param $text sw_poly_head_res $path]]
    }
    foreach corner {tt ss ff sf fs} {
        set path [file join $base parameters_fet_$corner.spice]
        set text [read_text $path]
        dict set model mos $corner [dict create \
            activecd [corner_param $text sw_activecd $path] \
            polycd [corner_param $text sw_polycd $path]]
    }
    return $model
}

# RESISTANCE
# Zero-bias value in ohms of one unit, w and l in um as the instance gives them
proc resmodel::resistance {model kind w l mos res temp {view card}} {
    if {$view ni {card ngspice}} {
        error "resmodel: view must be card or ngspice, got '$view'"
    }
    variable circuit_tnom
    foreach {key value} [list mos $mos res $res] {
        set group [expr {$key eq "mos" ? "mos" : "res"}]
        if {![dict exists $model $group $value]} {
            error "resmodel: no $key corner '$value'"
        }
    }
    if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
        error "resmodel: w '$w' and l '$l' must be positive numbers in um"
    }
    set corner [dict get $model res $res]
    switch -- $kind {
        pd {
            set card [dict get $model pd]
            set dw [expr {-[dict get $model mos $mos activecd] - [dict get $card pfom_dw] / 2.0}]
            set width [expr {$w - 2.0 * $dw * 1e6}]
            set nominal [expr {[dict get $corner rsh_pd] * $l / $width}]
            set reference [expr {$view eq "card" ? [dict get $card tref] : $circuit_tnom}]
            set delta [expr {$temp - $reference}]
            return [expr {$nominal * (1.0 + [dict get $card tc1] * $delta + [dict get $card tc2] * $delta * $delta)}]
        }
        xpo {
            set card [dict get $model xpo]
            set rs [dict get $corner rsh_xpo]
            set leff [expr {$l - [dict get $card length_delta]}]
            set weff [expr {$w - [dict get $card width_delta] + 2.0 * [dict get $model mos $mos polycd]}]
            set narrow [expr {$weff - [dict get $card crowding] * max([dict get $card crowding_width] - $w, 0.0)}]
            set head [expr {[dict get $card head_numerator] / ($narrow + [dict get $card head_width]) * [dict get $corner head_factor]}]
            set body [expr {$rs * $leff / $narrow}]
            set body_delta [expr {$temp - [dict get $card body_tnom]}]
            set head_delta [expr {$temp - [dict get $card head_tnom]}]
            set body_tc1 [expr {[dict get $card body_tc1] + [dict get $card body_tc1_rs] * $rs}]
            if {$view eq "card"} {
                set body [expr {$body * (1.0 + $body_tc1 * $body_delta + [dict get $card body_tc2] * $body_delta * $body_delta)}]
            }
            set head [expr {$head * (1.0 + [dict get $card head_tc1] * $head_delta + [dict get $card head_tc2] * $head_delta * $head_delta)}]
            return [expr {$body + 2.0 * $head}]
        }
        default {
            error "resmodel: kind must be pd or xpo, got '$kind'"
        }
    }
}

# First-order TC at 27 C in ppm/K, from the exact values one kelvin either side
proc resmodel::tc_ppm {model kind w l mos res {view card}} {
    set low [resistance $model $kind $w $l $mos $res 26.0 $view]
    set high [resistance $model $kind $w $l $mos $res 28.0 $view]
    set centre [resistance $model $kind $w $l $mos $res 27.0 $view]
    return [expr {($high - $low) / 2.0 / $centre * 1e6}]
}
