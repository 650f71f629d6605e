set folder [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $folder]] tcl]
package require glacialtick

set parameters [file join $folder parameters.tcl]
set output [file join $folder gt_rosc.spice]
if {[llength $argv] == 2} {
    lassign $argv parameters output
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh blocks/gt_rosc/netlist.tcl \[PARAMETERS OUTPUT\]"
    exit 2
}

# A kit device of a part, as the core's @PART@ stands for it
proc device_text {part} {
    return "sky130_fd_pr__[dict get $part model] w=[dict get $part w] l=[dict get $part l]"
}

# Bus ports from the highest bit down
proc bus {name bits} {
    set ports {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports "$name\[$bit\]"
    }
    return $ports
}

# CHECKS
# Each stop names the part and the key, and the caller adds the file
proc parameter {part label key} {
    if {[catch {dict size $part}]} {
        error "$label is no list of keys and values"
    }
    if {![dict exists $part $key]} {
        error "$label has no $key"
    }
    return [dict get $part $key]
}

proc size {part label key} {
    set value [parameter $part $label $key]
    if {![regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $value] || $value <= 0} {
        error "$label $key '$value' is no positive size"
    }
    return $value
}

# Written out in decimal digits, because Tcl 8.6 reads a leading zero as octal
proc whole {part label key least} {
    set value [parameter $part $label $key]
    if {![regexp {^(?:0|[1-9]\d*)$} $value] || $value < $least} {
        error "$label $key '$value' is no whole number of $least or more"
    }
    return $value
}

# Units of a part, one where the part gives none
proc units {part} {
    if {![dict exists $part units]} {
        return 1
    }
    return [dict get $part units]
}

# Every device, the string against the core's TC bits, and the array
proc check_parameters {rosc tc_bits} {
    set devices [parameter $rosc gt_rosc devices]
    foreach part {tc_switch cap_switch} {
        parameter $devices devices $part
    }
    foreach part [dict keys $devices] {
        set device [dict get $devices $part]
        set model [parameter $device "device $part" model]
        if {![regexp {^\w+$} $model]} {
            error "device $part model '$model' is no kit device name"
        }
        size $device "device $part" w
        size $device "device $part" l
        if {[dict exists $device units]} {
            whole $device "device $part" units 1
        }

        # A key that no line reads, such as m, would leave the schematic unlike the drawing
        foreach key [dict keys $device] {
            if {$key ni {model w l units}} {
                error "device $part has a key '$key', which the schematic does not read"
            }
        }
    }

    # The string and the array size their switches themselves
    foreach part {tc_switch cap_switch} {
        if {[units [dict get $devices $part]] != 1} {
            error "device $part units '[units [dict get $devices $part]]' is not 1, since the generator sizes each switch from one unit"
        }
    }

    # From X the high_po base and halves, then the xhigh_po halves and base
    set resistor [parameter $rosc gt_rosc resistor]
    set pairs [whole $resistor resistor pairs 1]
    if {$pairs != $tc_bits} {
        error "resistor pairs '$pairs' differs from the $tc_bits TCTRIM bits of core.spice"
    }
    set segments [parameter $resistor resistor segments]
    if {![string is list $segments]} {
        error "resistor segments is no list"
    }
    if {[llength $segments] != 2 * $pairs + 2} {
        error "resistor segments number [llength $segments], not the [expr {2 * $pairs + 2}] of a base, $pairs pairs of halves and a base"
    }
    set position 0
    foreach segment $segments {
        set label "resistor segment [incr position]"
        if {![string is list $segment] || [llength $segment] != 4} {
            error "$label '$segment' is not {kind count w l}"
        }
        lassign $segment kind count w l
        set fields [dict create kind $kind count $count w $w l $l]
        set wanted [expr {$position <= $pairs + 1 ? "hpo" : "xpo"}]
        if {$kind ni {hpo xpo}} {
            error "$label kind '$kind' is neither hpo nor xpo"
        }
        if {$kind ne $wanted} {
            error "$label kind '$kind' stands where the string needs $wanted"
        }
        whole $fields $label count 1
        size $fields $label w
        size $fields $label l
        set widths [dict get $glacialtick::poly_widths $kind]
        set nm [expr {round($w * 1000.0)}]
        if {![dict exists $widths $nm] || abs($w * 1000.0 - $nm) > 1e-6} {
            set names [lmap {width suffix} $widths {expr {$width / 1000.0}}]
            error "$label w '$w' is none of the $kind widths that the kit names, [join [lrange $names 0 end-1] {, }] and [lindex $names end] um"
        }
    }

    set capacitor [parameter $rosc gt_rosc capacitor]
    whole $capacitor capacitor bits 1
    whole $capacitor capacitor base 0
    size $capacitor capacitor unit
}

# RESISTOR
# From X to VSS: the high_po base, the high_po halves of the pairs from the
# largest, their xhigh_po halves from the smallest, the xhigh_po base. A
# switch shorts the half that the bit leaves out of the path.
proc resistor_subckt {rosc} {
    set segments [dict get $rosc resistor segments]
    set pairs [dict get $rosc resistor pairs]
    set switch [dict get $rosc devices tc_switch]
    set instances {}
    set node X
    set count 0
    foreach segment $segments index [lsearch -all $segments *] {
        lassign $segment kind units w l
        set width [dict get $glacialtick::poly_widths $kind [expr {round($w * 1000.0)}]]
        set model [dict get $glacialtick::poly_models $kind]_$width
        set start $node
        for {set unit 0} {$unit < $units} {incr unit} {
            incr count
            set next [expr {$index == [llength $segments] - 1 && $unit == $units - 1 ? "VSS" : "N$count"}]
            lappend instances [list XR$count "$node $next VSS" $model [list l $l]]
            set node $next
        }

        # Pair halves get their bypass switch
        if {$index >= 1 && $index <= 2 * $pairs} {
            set bit [expr {$index <= $pairs ? $pairs - $index : $index - $pairs - 1}]
            set gate [expr {$kind eq "hpo" ? "TCTRIM_N\[$bit\]" : "TCTRIM\[$bit\]"}]
            lappend instances [list XS[string toupper $kind]$bit "$start $gate $node VSS" \
                sky130_fd_pr__[dict get $switch model] [list w [dict get $switch w] l [dict get $switch l]]]
        }
    }
    set ports [concat X VSS [bus TCTRIM $pairs] [bus TCTRIM_N $pairs]]
    return [glacialtick::spice_subckt gt_rosc_resistor $ports $instances blocks/gt_rosc/netlist.tcl]
}

# CAPACITOR
# The base on VSS, and group k of 2^k units on its own bottom plate Bk,
# which a switch of 2^k unit widths ties to VSS when CTRIM[k] is high
proc capacitor_subckt {rosc} {
    set capacitor [dict get $rosc capacitor]
    set bits [dict get $capacitor bits]
    set side [dict get $capacitor unit]
    set switch [dict get $rosc devices cap_switch]
    set instances {}
    set count 0
    for {set unit 0} {$unit < [dict get $capacitor base]} {incr unit} {
        lappend instances [list XC[incr count] "TOP VSS" sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
            lappend instances [list XC[incr count] "TOP B$bit" sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
        }
        set width [expr {(1 << $bit) * [dict get $switch w]}]
        lappend instances [list XS$bit "B$bit CTRIM\[$bit\] VSS VSS" sky130_fd_pr__[dict get $switch model] \
            [list w $width l [dict get $switch l]]]
    }
    set ports [concat TOP VSS [bus CTRIM $bits]]
    return [glacialtick::spice_subckt gt_rosc_capacitor $ports $instances blocks/gt_rosc/netlist.tcl]
}

# CORE
# The hand-written core from its .subckt line on
proc core_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first ".subckt" $text]
    if {$start < 0} {
        error "netlist: $path holds no .subckt line"
    }
    return [string range $text $start end]
}

# TCTRIM bits among the ports, on the .subckt line and its continuations
proc core_tc_bits {core} {
    regexp {^[^\n]*(?:\n\+[^\n]*)*} $core header
    return [llength [lsort -unique [regexp -all -inline {TCTRIM\[\d+\]} $header]]]
}

# Lines joined with their continuations
proc cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end]\n$line"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Every @PART@ filled in. An instance of a part of N units is written as N
# instances NAME_1 to NAME_N on the same nodes, never with m=.
proc core_text {rosc core parameters} {
    set text [string map [list @ctrim_bus@ [join [bus CTRIM [dict get $rosc capacitor bits]]]] $core]
    set lines {}
    foreach card [cards $text] {
        set tokens [regexp -all -inline {@[a-z_]+@} $card]
        if {![llength $tokens]} {
            lappend lines $card
            continue
        }
        set name [lindex [regexp -inline {^\S+} $card] 0]
        if {[llength $tokens] != 1 || ![string match -nocase x* $name]} {
            error "netlist: core.spice line '[lindex [split $card \n] 0]' is no instance of one part"
        }
        set token [lindex $tokens 0]
        set part [string trim $token @]
        if {![dict exists $rosc devices $part]} {
            error "netlist: $parameters has no device '$part' for $token"
        }
        set device [dict get $rosc devices $part]
        set filled [string map [list $token [device_text $device]] $card]
        set rest [string range $filled [string length $name] end]
        foreach unit [glacialtick::unit_names $name [units $device]] {
            lappend lines $unit$rest
        }
    }

    # A unit's name may not meet another instance's
    set seen [dict create]
    foreach card $lines {
        set name [string toupper [lindex [regexp -inline {^\S+} $card] 0]]
        if {[string match X* $name]} {
            if {[dict exists $seen $name]} {
                error "netlist: core.spice names the instance $name twice once the units are written out"
            }
            dict set seen $name 1
        }
    }
    return [join $lines \n]
}

if {[catch {
    if {[catch {source $parameters} problem]} {
        error "netlist: $parameters cannot be read: $problem"
    }
    if {![info exists gt_rosc]} {
        error "netlist: $parameters sets no gt_rosc"
    }
    set core [core_read [file join $folder core.spice]]
    if {[catch {check_parameters $gt_rosc [core_tc_bits $core]} problem]} {
        error "netlist: $parameters: $problem"
    }
    set text [join [list \
        "* gt_rosc, generated by blocks/gt_rosc/netlist.tcl from blocks/gt_rosc/core.spice and parameters.tcl, not hand-written" \
        [resistor_subckt $gt_rosc] [capacitor_subckt $gt_rosc] [core_text $gt_rosc $core $parameters]] \n\n]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    puts stderr $message
    exit 1
}
