# The card view follows the model cards as written. The ngspice view is what
# ngspice 45 makes of the same cards. It takes tnom but not tref, so rpdiff is
# referred to the circuit's 27 C. It turns the xhigh_po body, whose r holds
# v(t1,t2), into a behavioural resistor that drops the model's tc1 and tc2.
namespace eval resmodel {
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    variable circuit_tnom 27.0
}

# READING
# A card's text without its comment lines, which ngspice skips too
proc resmodel::read_text {path} {
    if {![file exists $path]} {
        error "resmodel: model file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [regsub -all -line {^[ \t]*\*.*\n} $text ""]
}

# Numbers captured by a pattern whose (N) marks stand for numbers and whose
# (E) marks the end of a line, so that a number split by a space is no match
proc resmodel::match {text pattern what path} {
    variable number
    set expression [string map [list (N) "($number)" (E) {[ \t]*(?=\n|$)}] $pattern]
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

proc resmodel::kit_folder {pdk_root} {
    if {$pdk_root eq ""} {
        error "resmodel: PDK_ROOT is empty, set it to the folder that holds sky130A"
    }
    set folder [file join $pdk_root sky130A libs.tech combined]
    if {![file isdirectory $folder]} {
        error "resmodel: PDK_ROOT $pdk_root holds no sky130A/libs.tech/combined"
    }
    return $folder
}

proc resmodel::load {pdk_root} {
    set base [file join [kit_folder $pdk_root] continuous]
    set path [file join $base models_resistors.spice]
    set text [read_text $path]
    set model [dict create]

    # p+ diffusion
    dict set model pd tc1 [lindex [match $text {\.param\s+tc1rsp\s*=\s*(N)(E)} tc1rsp $path] 0]
    dict set model pd tc2 [lindex [match $text {\.param\s+tc2rsp\s*=\s*(N)(E)} tc2rsp $path] 0]
    lassign [match $text {pfom_dw\s*=\s*(N)u(E)} pfom_dw $path] pfom_dw
    dict set model pd pfom_dw [expr {$pfom_dw * 1e-6}]
    lassign [match $text {\.model rpdiff r tc1 = \{tc1rsp\} tc2 = \{tc2rsp\} rsh = \{sw_rdp\} dw = \{"-sw_activecd-pfom_dw/2"\} tref = (N)(E)} "the rpdiff model" $path] tref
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
    lassign [match $text {\.model resbody r tc1 = \{(N)-(N)\*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2 = (N) tnom = (N)(E)} "the resbody model" $path] \
        body_tc1 body_tc1_rs body_tc2 body_tnom
    lassign [match $text {\.model reshead r tc1 = (N) tc2 = (N) tnom = (N)(E)} "the reshead model" $path] \
        head_tc1 head_tc2 head_tnom
    dict set model xpo [dict create length_delta $length_delta width_delta $width_delta \
        head_numerator $head_numerator crowding $crowding crowding_width $crowding_width \
        head_width $head_width body_tc1 $body_tc1 body_tc1_rs [expr {-$body_tc1_rs}] \
        body_tc2 $body_tc2 body_tnom $body_tnom head_tc1 $head_tc1 head_tc2 $head_tc2 \
        head_tnom $head_tnom]

    # high_po, one head whose sheet has no TC, and a body with the poly width terms
    lassign [match $text {rbody_dw = \{(N)\+sw_polycd\*(N)\}} "high_po rbody_dw" $path] dw polycd_scale
    lassign [match $text {rhead_ps = (N)(E)} "high_po rhead_ps" $path] head_rsh
    lassign [match $text {weff = \{w\+rbody_dw-(N)\*max\((N)-w,0\)\+2\*sw_polycd\}} "high_po weff" $path] \
        crowding crowding_width
    lassign [match $text {leff = \{l\+(N)\}} "high_po leff" $path] length_delta
    lassign [match $text {rhead r0 rb rhead_model w = \{weff\+(N)\} l = 1(E)} "high_po rhead" $path] head_width
    match $text {rbody rb r1 rbody_model w = \{weff\} l = \{leff\}()} "high_po rbody" $path
    match $text {\.model rhead_model r\s*\n\+ rsh = \{rhead_ps\*sw_poly_head_res\*\([^\n]*\)\}\s*\n\s*\n()} \
        "a high_po head model without TC" $path
    lassign [match $text {\.param\s+tc1sky130_fd_pr__res_generic_pobody\s*=\s*(N)(E)} "high_po body tc1" $path] body_tc1
    lassign [match $text {\.param\s+tc2sky130_fd_pr__res_generic_pobody\s*=\s*(N)(E)} "high_po body tc2" $path] body_tc2
    lassign [match $text {\+ rsh = \{sw_sky130_fd_pr__res_high_po_rs\*\([^\n]*\)\}\s*\n\+ tc1 = \{tc1sky130_fd_pr__res_generic_pobody\} tc2 = \{tc2sky130_fd_pr__res_generic_pobody\} tnom = (N)(E)} \
        "the high_po body model" $path] body_tnom
    dict set model hpo [dict create dw $dw polycd_scale $polycd_scale head_rsh $head_rsh \
        crowding $crowding crowding_width $crowding_width length_delta $length_delta head_width $head_width \
        body_tc1 $body_tc1 body_tc2 $body_tc2 body_tnom $body_tnom]

    # CORNERS
    foreach corner {nom low high} {
        set path [file join $base parameters_res_$corner.spice]
        set text [read_text $path]
        dict set model res $corner [dict create \
            rsh_pd [corner_param $text sw_rdp $path] \
            rsh_xpo [corner_param $text sw_sky130_fd_pr__res_xhigh_po_rs $path] \
            rsh_hpo [corner_param $text sw_sky130_fd_pr__res_high_po_rs $path] \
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
        hpo {
            # The card adds sw_polycd in metres to widths in um, as written
            set card [dict get $model hpo]
            set polycd [dict get $model mos $mos polycd]
            set rbody_dw [expr {[dict get $card dw] + $polycd * [dict get $card polycd_scale]}]
            set weff [expr {$w + $rbody_dw - [dict get $card crowding] * max([dict get $card crowding_width] - $w, 0.0) + 2.0 * $polycd}]
            set leff [expr {$l + [dict get $card length_delta]}]
            set head [expr {[dict get $card head_rsh] * [dict get $corner head_factor] / ($weff + [dict get $card head_width])}]
            set delta [expr {$temp - [dict get $card body_tnom]}]
            set body [expr {[dict get $corner rsh_hpo] * $leff / $weff * (1.0 + [dict get $card body_tc1] * $delta + [dict get $card body_tc2] * $delta * $delta)}]
            return [expr {$head + $body}]
        }
        default {
            error "resmodel: kind must be pd, xpo or hpo, got '$kind'"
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

# CARD-VIEW ADJUNCT
# Subcircuits of our own names that ngspice simulates as the cards say: the
# xhigh_po body with its model's tc1, tc2 and tnom written into its value, and
# the p+ diffusion with each diode behind a 0 V source and the body referred
# to the card's tref. A kit name cannot be redefined (finding 17), so the own
# check renames the kit's instances to these.
namespace eval resmodel {
    variable adjunct_names {
        sky130_fd_pr__res_xhigh_po gt_card_res_xhigh_po
        sky130_fd_pr__res_generic_pd gt_card_res_generic_pd
    }
}

# Text of one subcircuit of the cards, from its .subckt line to its .ends line
proc resmodel::subcircuit_text {text name path} {
    set pattern "\\n\\.subckt\\s+$name\\s\[^\\n\]*\\n.*?\\n\\.ends $name\\n"
    if {![regexp -- $pattern $text block]} {
        error "resmodel: cannot read the subcircuit $name in $path"
    }
    return [string range $block 1 end]
}

# Replace one exact piece of a subcircuit's text, which must stand there once
proc resmodel::replace_once {block old new what path} {
    set first [string first $old $block]
    if {$first < 0 || [string first $old $block [expr {$first + 1}]] >= 0} {
        error "resmodel: cannot read $what in $path"
    }
    return [string replace $block $first [expr {$first + [string length $old] - 1}] $new]
}

proc resmodel::adjunct {pdk_root} {
    variable number
    set combined [kit_folder $pdk_root]
    set path [file join $combined continuous models_resistors.spice]
    set text [read_text $path]
    set lines [list "* Card-view model adjunct, generated by analysis/resmodel.tcl from" \
        "* $path, not hand-written." ""]

    # XHIGH_PO
    set block [subcircuit_text $text sky130_fd_pr__res_xhigh_po $path]
    if {![regexp -- {\nrbody t1 t2 resbody r = \{([^\}]*)\}[ \t]*\n} $block element value]} {
        error "resmodel: cannot read the xhigh_po body in $path"
    }
    set value [string map {"\n+" " "} $value]
    lassign [match $block "\\.model resbody r tc1 = \\{(\[^\}\]+)\\} tc2 = (N) tnom = (N)(E)" "the resbody model" $path] \
        tc1 tc2 tnom
    set delta "(temper-$tnom)"
    set body "rbody t1 t2 r = {(1+($tc1)*$delta+($tc2)*$delta*$delta)*($value)}"
    set block [replace_once $block [string range $element 1 end-1] $body "the xhigh_po body" $path]
    set block [replace_once $block "\n.model resbody r tc1 = {$tc1} tc2 = $tc2 tnom = $tnom\n" "\n" "the resbody model" $path]
    set block [replace_once $block ".subckt  sky130_fd_pr__res_xhigh_po " ".subckt gt_card_res_xhigh_po " "the xhigh_po subcircuit line" $path]
    set block [replace_once $block ".ends sky130_fd_pr__res_xhigh_po" ".ends gt_card_res_xhigh_po" "the xhigh_po end" $path]
    lappend lines [string trimright $block] ""

    # Widths as the kit's wrappers give them
    set wrappers_path [file join $combined rescap sky130_fd_pr__model__res.model.spice]
    set wrappers [read_text $wrappers_path]
    set found [regexp -all -inline -- "\\.subckt sky130_fd_pr__res_xhigh_po_(\\w+) r0 r1 sub mult=1 l=1\\nx0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=($number) mult=mult\\n" $wrappers]
    if {![llength $found]} {
        error "resmodel: cannot read the xhigh_po widths in $wrappers_path"
    }
    foreach {all suffix width} $found {
        lappend lines ".subckt gt_card_res_xhigh_po_$suffix r0 r1 sub mult=1 l=1" \
            "x0 r0 r1 sub gt_card_res_xhigh_po l=l w=$width mult=mult" ".ends gt_card_res_xhigh_po_$suffix" ""
    }

    # P+ DIFFUSION
    set block [subcircuit_text $text sky130_fd_pr__res_generic_pd $path]
    set diode {sky130_fd_pr__model__parasitic__diode_pd2nw area = 'w*l*0.5' perim = 'w+l'}
    foreach {terminal index} {t1 0 t2 1} {
        set block [replace_once $block "\nxd$index $terminal b $diode\n" \
            "\nv$index $terminal d$index 0\nxd$index d$index b $diode\n" "the p+ diode on $terminal" $path]
    }
    set block [replace_once $block "\nr0 t1 t2 rpdiff w = {w} l = {l}\n" \
        "\nr0 t1 t2 gt_card_rpdiff w = {w} l = {l}\n" "the res_generic_pd body" $path]
    if {![regexp -- {\n\.model rpdiff r ([^\n]*) tref = (\S+)\n} $text -> parameters tref]} {
        error "resmodel: cannot read the rpdiff model in $path"
    }
    set block [replace_once $block "\n.ends sky130_fd_pr__res_generic_pd" \
        "\n.model gt_card_rpdiff r $parameters tnom = $tref\n.ends gt_card_res_generic_pd" "the res_generic_pd end" $path]
    set block [replace_once $block ".subckt  sky130_fd_pr__res_generic_pd " ".subckt gt_card_res_generic_pd " \
        "the res_generic_pd subcircuit line" $path]
    lappend lines [string trimright $block]
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "adjunct"} {
        puts stderr "usage: tclsh analysis/resmodel.tcl adjunct OUTPUT"
        exit 2
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        puts stderr "resmodel: PDK_ROOT is not set"
        exit 1
    }
    if {[catch {resmodel::adjunct $env(PDK_ROOT)} text]} {
        puts stderr $text
        exit 1
    }
    set output [lindex $argv 1]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}
