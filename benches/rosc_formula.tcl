set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root analysis resmodel.tcl]
lappend auto_path [file join $root tcl]
package require glacialtick

namespace eval rosc_formula {
    variable root $::root
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}

    # Device ramp, up to V_GS and back. Ramp fast, since the models hold their
    # charge quasi-statically.
    variable ramp_time 10e-9
    variable time_step 10e-12

    # Signoff's corner names in the cards
    variable corner_names {typ nom typical nom nom nom low low high high}
}

# A number that a double holds, neither infinite nor NaN. Tcl reads 1e400
# as Inf, so a pattern alone is not enough.
proc rosc_formula::finite {value} {
    variable number
    return [expr {[regexp $number $value] && abs($value) < Inf}]
}

# ENVIRONMENT
proc rosc_formula::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "rosc_formula: $name is not set"
    }
    return $::env($name)
}

# Resistor or capacitor corner. Take typ when the variable is missing, as
# signoff does for a corner that names none.
proc rosc_formula::corner {name} {
    variable corner_names
    set value typ
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        set value $::env($name)
    }
    if {![dict exists $corner_names $value]} {
        error "rosc_formula: $name '$value' is no corner of the cards"
    }
    return [dict get $corner_names $value]
}

# Bias current of parameters.tcl
proc rosc_formula::bias_current {} {
    variable root
    set path [file join $root blocks gt_rosc parameters.tcl]
    if {![file readable $path]} {
        error "rosc_formula: $path is missing"
    }
    namespace eval ::rosc_formula::loaded [list source $path]
    if {![info exists ::rosc_formula::loaded::gt_rosc] || ![dict exists $::rosc_formula::loaded::gt_rosc bias_current]} {
        error "rosc_formula: $path gives no bias_current"
    }
    set current [dict get $::rosc_formula::loaded::gt_rosc bias_current]
    if {![finite $current] || $current <= 0} {
        error "rosc_formula: $path gives a bias_current of '$current'"
    }
    return $current
}

# NETLIST
# Subcircuits and their numbered elements
proc rosc_formula::read_netlist {path} {
    if {![file readable $path]} {
        error "rosc_formula: netlist $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    set index 0
    foreach line [split $text \n] {
        incr index
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "rosc_formula: $path line $index continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $index $line]
    }

    set cells [dict create]
    set current ""
    foreach entry $lines {
        lassign $entry index line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "rosc_formula: $path line $index opens a subcircuit inside $current, which has no .ends"
            }
            set current [lindex $words 1]
            if {$current eq "" || [dict exists $cells $current]} {
                error "rosc_formula: $path line $index cannot be read: '$line'"
            }
            set ports [lmap word [lrange $words 2 end] {expr {[string match *=* $word] ? [continue] : $word}}]
            dict set cells $current [dict create ports $ports elements {}]
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error "rosc_formula: $path line $index ends no subcircuit"
            }
            set current ""
        } elseif {$current ne "" && [string index $first 0] ne "."} {
            dict with cells $current {
                lappend elements [list $index $words]
            }
        }
    }
    if {$current ne ""} {
        error "rosc_formula: $path ends inside subcircuit $current"
    }
    return [dict create path $path cells $cells]
}

# Subcircuit by name
proc rosc_formula::cell {netlist name} {
    if {![dict exists $netlist cells $name]} {
        error "rosc_formula: [dict get $netlist path] has no subcircuit $name"
    }
    return [dict get $netlist cells $name]
}

# One X line, parsed
proc rosc_formula::instance {netlist cell entry} {
    lassign $entry index words
    set where "[dict get $netlist path] line $index"
    set positions {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[string match *=* $word]} {
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
                error "rosc_formula: $where: [lindex $words 0] of $cell has a parameter '$word' that cannot be read"
            }
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters]} {
            error "rosc_formula: $where: [lindex $words 0] of $cell has '$word' after its parameters"
        } else {
            lappend positions $word
        }
    }
    if {[llength $positions] < 2} {
        error "rosc_formula: $where: [lindex $words 0] of $cell cannot be read"
    }
    set model [lindex $positions end]
    set nodes [lrange $positions 0 end-1]
    if {[dict exists $netlist cells $model]} {
        set ports [dict get $netlist cells $model ports]
        if {[llength $ports] != [llength $nodes]} {
            error "rosc_formula: $where: [lindex $words 0] of $cell has [llength $nodes] nodes, $model has [llength $ports] ports"
        }
    } elseif {![regexp {^(sky130_fd_pr__|gt_card_)} $model]} {
        error "rosc_formula: [dict get $netlist path] has no subcircuit $model, which [lindex $words 0] of $cell instantiates"
    }
    return [dict create name [lindex $words 0] nodes $nodes model $model parameters $parameters where $where]
}

# Length or width in um
proc rosc_formula::size {instance cell key} {
    set name [dict get $instance name]
    if {![dict exists $instance parameters $key]} {
        error "rosc_formula: [dict get $instance where]: $name of $cell has no $key"
    }
    set value [dict get $instance parameters $key]
    if {![finite $value] || $value <= 0} {
        error "rosc_formula: [dict get $instance where]: $name of $cell has $key '$value', not a length in um"
    }
    return $value
}

# Parameters allowed
proc rosc_formula::only_parameters {instance cell keys} {
    foreach key [dict keys [dict get $instance parameters]] {
        if {$key ni $keys} {
            error "rosc_formula: [dict get $instance where]: [dict get $instance name] of $cell has $key, which the formula does not read"
        }
    }
}

# Top-cell instance and its nets
proc rosc_formula::placed {netlist model {name ""}} {
    set found {}
    foreach entry [dict get [cell $netlist gt_rosc] elements] {
        set words [lindex $entry 1]
        if {[string match -nocase x* [lindex $words 0]] && $model in $words} {
            set instance [instance $netlist gt_rosc $entry]
            if {[dict get $instance model] eq $model && ($name eq "" || [string equal -nocase [dict get $instance name] $name])} {
                lappend found $instance
            }
        }
    }
    set what [expr {$name eq "" ? "an instance of $model" : "$name, an instance of $model"}]
    if {[llength $found] != 1} {
        error "rosc_formula: gt_rosc in [dict get $netlist path] holds [expr {[llength $found] ? "more than one" : "no"}] $what"
    }
    set instance [lindex $found 0]
    dict set instance nets [dict create]
    foreach port [dict get [cell $netlist $model] ports] node [dict get $instance nodes] {
        dict set instance nets $port $node
    }
    return $instance
}

# Bits of a code bus
proc rosc_formula::bus_width {netlist bus} {
    set width 0
    foreach port [dict get [cell $netlist gt_rosc] ports] {
        if {[regexp "^$bus\\\[(\\d+)\\\]\$" $port -> bit]} {
            set width [expr {max($width, $bit + 1)}]
        }
    }
    if {!$width} {
        error "rosc_formula: gt_rosc in [dict get $netlist path] has no $bus port"
    }
    return $width
}

# Code within its bus
proc rosc_formula::check_code {netlist bus code} {
    set width [bus_width $netlist $bus]
    if {$code >= (1 << $width)} {
        error "rosc_formula: $bus $code does not fit the $width bits of gt_rosc in [dict get $netlist path]"
    }
}

# Switch state at a code
proc rosc_formula::switch_on {netlist cell placed switch bus code} {
    set gate [lindex [dict get $switch nodes] 1]
    set net ""
    if {[dict exists $placed nets $gate]} {
        set net [dict get $placed nets $gate]
    }
    if {[regexp "^$bus\\\[(\\d+)\\\]\$" $net -> bit]} {
        return [expr {($code >> $bit) & 1}]
    }
    if {[regexp "^${bus}_N\\\[(\\d+)\\\]\$" $net -> bit]} {
        return [expr {!(($code >> $bit) & 1)}]
    }
    if {$net in {VDD VSS}} {
        return [expr {$net eq "VDD"}]
    }
    error "rosc_formula: [dict get $switch where]: switch [dict get $switch name] of $cell has its gate on '$gate', which the top ties to no $bus bit"
}

# NETS
# Representative net of a group that switches join
proc rosc_formula::find {groups net} {
    while {[dict exists $groups $net] && [dict get $groups $net] ne $net} {
        set net [dict get $groups $net]
    }
    return $net
}

# Two nets joined
proc rosc_formula::join_nets {groups a b} {
    set a [find $groups $a]
    set b [find $groups $b]
    if {$a ne $b} {
        dict set groups $a $b
    }
    return $groups
}

# RESISTOR
# Units from X to VSS at a TC code
proc rosc_formula::resistor_path {netlist tctrim} {
    set path [dict get $netlist path]
    set cell gt_rosc_resistor
    check_code $netlist TCTRIM $tctrim
    set placed [placed $netlist $cell]
    set ends [dict create]
    dict for {port net} [dict get $placed nets] {
        if {$net in {X VSS}} {
            dict set ends $net $port
        }
    }
    if {[dict size $ends] != 2} {
        error "rosc_formula: [dict get $placed where]: [dict get $placed name] does not join X to VSS"
    }

    # Units and switches
    set resistors {}
    set groups [dict create]
    foreach entry [dict get [cell $netlist $cell] elements] {
        if {![string match -nocase x* [lindex $entry 1 0]]} {
            error "rosc_formula: $path line [lindex $entry 0]: $cell holds '[lindex $entry 1 0]', which the formula does not read"
        }
        set instance [instance $netlist $cell $entry]
        set model [dict get $instance model]
        set name [dict get $instance name]
        if {[regexp {^(?:sky130_fd_pr__|gt_card_)res_(xhigh_po|high_po)_(\d+)p(\d+)$} $model -> device whole fraction]} {
            only_parameters $instance $cell l
            if {[llength [dict get $instance nodes]] != 3} {
                error "rosc_formula: [dict get $instance where]: $name of $cell has [llength [dict get $instance nodes]] nodes, not three"
            }
            lassign [dict get $instance nodes] a b
            lappend resistors [list $name $a $b [dict get {high_po hpo xhigh_po xpo} $device] "$whole.$fraction" \
                [size $instance $cell l]]
        } elseif {[regexp {^sky130_fd_pr__nfet_} $model] && [llength [dict get $instance nodes]] == 4} {
            if {[switch_on $netlist $cell $placed $instance TCTRIM $tctrim]} {
                lassign [dict get $instance nodes] drain - source
                set groups [join_nets $groups $drain $source]
            }
        } else {
            error "rosc_formula: [dict get $instance where]: $name of $cell is '$model', neither a high_po or xhigh_po unit nor a switch"
        }
    }

    # Join units in series into one branch and drop a branch that closes on
    # itself, so that a bypassed half of several units drops out whole
    set start [find $groups [dict get $ends X]]
    set end [find $groups [dict get $ends VSS]]
    set branches [lmap resistor $resistors {
        lassign $resistor name a b kind w l
        list [find $groups $a] [find $groups $b] [list [list $name $kind $w $l]]
    }]
    set changed 1
    while {$changed} {
        set changed 0
        set branches [lmap branch $branches {expr {[lindex $branch 0] eq [lindex $branch 1] ? [continue] : $branch}}]
        set touching [dict create]
        set index 0
        foreach branch $branches {
            dict lappend touching [lindex $branch 0] $index
            dict lappend touching [lindex $branch 1] $index
            incr index
        }
        dict for {net indices} $touching {
            if {$net eq $start || $net eq $end || [llength $indices] != 2} {
                continue
            }
            lassign $indices first second
            lassign [lindex $branches $first] a b units
            lassign [lindex $branches $second] c d more
            lset branches $first [list [expr {$a eq $net ? $b : $a}] [expr {$c eq $net ? $d : $c}] [concat $units $more]]
            set branches [lreplace $branches $second $second]
            set changed 1
            break
        }
    }
    if {[llength $branches] != 1 || [lsort [lrange [lindex $branches 0] 0 1]] ne [lsort [list $start $end]]} {
        error "rosc_formula: the resistors of $cell in $path do not form one path from X to VSS at TCTRIM $tctrim"
    }
    return [lindex $branches 0 2]
}

# R in ohms
proc rosc_formula::resistance {model chain mos res temperature view} {
    set total 0.0
    foreach unit $chain {
        lassign $unit name kind w l
        if {[catch {resmodel::resistance $model $kind $w $l $mos $res $temperature $view} value]} {
            error "rosc_formula: $name: $value"
        }
        set total [expr {$total + $value}]
    }
    return $total
}

# CAPACITOR
# MIM card at a capacitor corner. Read its area term and refuse any other
# term, so that our value stays ngspice's.
proc rosc_formula::mim_card {pdk_root corner} {
    set base [file join [resmodel::kit_folder $pdk_root] continuous]
    set path [file join $base models_capacitors.spice]
    set text [resmodel::read_text $path]
    set block [resmodel::subcircuit_text $text sky130_fd_pr__cap_mim_m3_1 $path]
    foreach pattern {
        {\mwc = \{w\+sw_cap_mim_dw\*1e6\}}
        {\mlc = \{l\+sw_cap_mim_dw\*1e6\}}
        {\mcarea = \{sw_cap_mim_ca\*wc\*lc\*\(1\+mismatch_factor\*MC_MM_SWITCH\*[^\n]*\)\}[ \t]*\n}
    } {
        if {![regexp -- $pattern $block]} {
            error "rosc_formula: cannot read the MIM card's area term in $path"
        }
    }
    set elements [lmap line [lsearch -all -inline -regexp [split $block \n] {^[cC]\w*\s}] {regsub -all {\s+} $line " "}]
    if {$elements ne [list "c1 c0 c1 c = {carea}"]} {
        error "rosc_formula: the MIM card in $path holds '[join $elements {, }]', of which the formula reads only carea"
    }
    set path [file join $base parameters_cap_$corner.spice]
    set text [resmodel::read_text $path]
    return [dict create ca [resmodel::corner_param $text sw_cap_mim_ca $path] \
        dw [expr {[resmodel::corner_param $text sw_cap_mim_dw $path] * 1e6}]]
}

# Ramp node and its MIM units
proc rosc_formula::ramp_units {netlist ctrim} {
    set path [dict get $netlist path]
    set cell gt_rosc_capacitor
    check_code $netlist CTRIM $ctrim
    set placed [placed $netlist $cell XC1]
    if {![dict exists $placed nets TOP]} {
        error "rosc_formula: $cell in $path has no port TOP, so ramp 1 has no ramp node"
    }
    set ramp [dict get $placed nets TOP]
    set ground ""
    dict for {port net} [dict get $placed nets] {
        if {$net eq "VSS"} {
            set ground $port
        }
    }
    if {$ground eq "" || $ramp eq "VSS"} {
        error "rosc_formula: [dict get $placed where]: XC1 does not join a ramp node to VSS"
    }

    set units {}
    set groups [dict create]
    foreach entry [dict get [cell $netlist $cell] elements] {
        if {![string match -nocase x* [lindex $entry 1 0]]} {
            error "rosc_formula: $path line [lindex $entry 0]: $cell holds '[lindex $entry 1 0]', which the formula does not read"
        }
        set instance [instance $netlist $cell $entry]
        set model [dict get $instance model]
        set nodes [dict get $instance nodes]
        if {$model eq "sky130_fd_pr__cap_mim_m3_1" && [llength $nodes] == 2} {
            only_parameters $instance $cell {w l}
            lappend units [list [dict get $instance name] {*}$nodes [size $instance $cell w] [size $instance $cell l]]
        } elseif {[regexp {^sky130_fd_pr__nfet_} $model] && [llength $nodes] == 4} {
            if {[switch_on $netlist $cell $placed $instance CTRIM $ctrim]} {
                set groups [join_nets $groups [lindex $nodes 0] [lindex $nodes 2]]
            }
        } else {
            error "rosc_formula: [dict get $instance where]: [dict get $instance name] of $cell is '$model', neither a MIM unit nor a switch"
        }
    }
    set top [find $groups TOP]
    set bottom [find $groups $ground]
    if {$top eq $bottom} {
        error "rosc_formula: the switches of $cell in $path short TOP to VSS at CTRIM $ctrim"
    }
    set connected {}
    foreach unit $units {
        lassign $unit name a b w l
        if {[lsort [list [find $groups $a] [find $groups $b]]] eq [lsort [list $top $bottom]]} {
            lappend connected [list $name $w $l]
        }
    }
    return [list $ramp $connected]
}

# MIM capacitance in F
proc rosc_formula::mim_capacitance {card units} {
    set total 0.0
    foreach unit $units {
        lassign $unit name w l
        set total [expr {$total + [dict get $card ca] * ($w + [dict get $card dw]) * ($l + [dict get $card dw])}]
    }
    return $total
}

# SPICE value with suffix
proc rosc_formula::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} $text -> value suffix]} {
        return ""
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    set result [expr {$value * $scale}]
    if {![finite $result]} {
        return ""
    }
    return $result
}

# RAMP NODE
# Two instances are units of one device when they are named STEM_1, STEM_2
# and so on, as blocks/gt_rosc/netlist.tcl writes them, and agree in nodes,
# model and sizes
proc rosc_formula::same_device {first second} {
    set stems [lmap instance [list $first $second] {
        if {![regexp {^(.+)_\d+$} [dict get $instance name] -> stem]} {
            return 0
        }
        string toupper $stem
    }]
    return [expr {[lindex $stems 0] eq [lindex $stems 1] && [dict get $first nodes] eq [dict get $second nodes]
        && [dict get $first model] eq [dict get $second model] && [dict get $first parameters] eq [dict get $second parameters]}]
}

# Wiring and devices on ramp 1, each role as the units of one device. Stop
# on any other device there, which the formula would miss.
proc rosc_formula::ramp_devices {netlist ramp} {
    set path [dict get $netlist path]
    set wiring 0.0
    set devices [dict create]
    foreach entry [dict get [cell $netlist gt_rosc] elements] {
        lassign $entry index words
        set name [lindex $words 0]
        if {$ramp ni [lrange $words 1 end]} {
            continue
        }
        if {[string match -nocase c* $name]} {
            set value [spice_value [lindex $words 3]]
            if {[llength $words] != 4 || $value eq ""} {
                error "rosc_formula: $path line $index: capacitor $name cannot be read"
            }
            if {[lindex $words 1] ne [lindex $words 2]} {
                set wiring [expr {$wiring + $value}]
            }
            continue
        }
        if {![string match -nocase x* $name]} {
            error "rosc_formula: $path line $index: $name on the ramp node $ramp is a device that the formula does not count"
        }
        set instance [instance $netlist gt_rosc $entry]
        if {[string equal -nocase $name XC1]} {
            continue
        }
        set model [dict get $instance model]
        set nodes [dict get $instance nodes]
        if {![regexp {^sky130_fd_pr__([np])fet_} $model -> type] || [llength $nodes] != 4} {
            error "rosc_formula: $path line $index: $name on the ramp node $ramp is '$model', which the formula does not count"
        }
        lassign $nodes drain gate source body
        set on_gate [expr {$gate eq $ramp}]
        set on_channel [expr {$ramp in [list $drain $source]}]
        if {$body eq $ramp || $on_gate == $on_channel} {
            error "rosc_formula: $path line $index: $name sits on the ramp node $ramp in a way that the formula does not count"
        }
        if {$on_gate && $type eq "p"} {
            error "rosc_formula: $path line $index: $name is a p-channel device with its gate on the ramp node $ramp"
        }
        set role [expr {$on_gate ? "converter" : ($type eq "n" ? "reset" : "mirror")}]
        if {[dict exists $devices $role] && ![same_device [lindex [dict get $devices $role] 0] $instance]} {
            error "rosc_formula: $path line $index: $name is a second $role on the ramp node $ramp"
        }
        dict lappend devices $role $instance
    }
    foreach role {converter reset mirror} {
        if {![dict exists $devices $role]} {
            error "rosc_formula: the ramp node $ramp of gt_rosc in $path has no $role"
        }
    }
    return [list $wiring $devices]
}

# DEVICE RUN
# Terminals off the ramp sit where they are while ramp 1 rises. The reset
# switch is off, the clamp holds the converter's drain about one V_GS up, and
# the cascode carries I_B with its source and n-well at VG, one V_SG below
# VDD, and its gate at VC, one V_SG further down.
proc rosc_formula::device_deck {header ramp devices bias supply temperature} {
    variable ramp_time
    variable time_step
    set defaults {
        converter {drain level_vgs gate ramp source 0 body 0}
        reset {drain 0 gate 0 source 0 body 0}
        mirror {drain level_vg gate level_vc source level_vg body level_vg}
    }
    set lines [list "* gt_rosc ramp devices, written by benches/rosc_formula.tcl" ".include \"$header\"" \
        "vsupply vdd 0 $supply"]

    # Replicas at I_B, buffered, each the whole device with all its units
    foreach {name nodes role} {replica_n "replica_n replica_n 0 0" converter replica_p "replica_p replica_p vdd vdd" mirror} {
        foreach unit [glacialtick::unit_names x$name [llength [dict get $devices $role]]] instance [dict get $devices $role] {
            lappend lines "$unit $nodes [dict get $instance model] [parameter_text $instance]"
        }
    }
    lappend lines "ireplica_n vdd replica_n $bias" "ireplica_p replica_p 0 $bias" \
        "evgs level_vgs 0 replica_n 0 1" "evg level_vg 0 replica_p 0 1" "evc level_vc vdd replica_p vdd 2"

    # Ramp and sense source
    lappend lines "vshape shape 0 pwl(0 0 $ramp_time 1 [expr {2 * $ramp_time}] 0)" \
        "bramp drive 0 v = v(replica_n) * v(shape)" "vsense drive ramp 0"
    foreach role {converter reset mirror} {
        set units [dict get $devices $role]
        foreach unit [glacialtick::unit_names x$role [llength $units]] instance $units {
            set nodes {}
            foreach terminal {drain gate source body} net [dict get $instance nodes] {
                if {$net eq $ramp} {
                    lappend nodes ramp
                } elseif {$net in {VSS VDD}} {
                    lappend nodes [expr {$net eq "VSS" ? 0 : "vdd"}]
                } else {
                    lappend nodes [dict get $defaults $role $terminal]
                }
            }
            lappend lines "$unit [join $nodes] [dict get $instance model] [parameter_text $instance]"
        }
    }

    # Charges up and down. Their difference cancels every steady current.
    lappend lines ".control" "set num_threads=1" "option temp=$temperature" \
        "tran $time_step [expr {2 * $ramp_time}] 0 $time_step" \
        "meas tran vgs find v(replica_n) at=$ramp_time" \
        "meas tran charge_up integ i(vsense) from=0 to=$ramp_time" \
        "meas tran charge_down integ i(vsense) from=$ramp_time to=[expr {2 * $ramp_time}]"
    foreach name {vgs charge_up charge_down} {
        lappend lines "echo \"formula $name \$&$name\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Instance parameters as text
proc rosc_formula::parameter_text {instance} {
    return [join [lmap {key value} [dict get $instance parameters] {string cat $key = $value}]]
}

# Device run in a folder
proc rosc_formula::device_capacitance {folder text temperature} {
    set deck [file join $folder formula_devices.sp]
    set log [file join $folder formula_devices.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    file delete $log

    # Run in the folder, since BSIM4 writes its parameter check where it runs
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck >& $log}]
    cd $here
    set capacitance [read_devices_log $log $temperature]
    if {$status} {
        error "rosc_formula: ngspice failed on $deck, see $log"
    }
    return $capacitance
}

# Average capacitance from the log. Stop on any error line, since the deck
# expects none.
proc rosc_formula::read_devices_log {log temperature} {
    if {![file readable $log]} {
        error "rosc_formula: ngspice left no log $log"
    }
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel

    set values [dict create]
    set temperatures {}
    set index 0
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\M|error:)|simulation\(s\) aborted|Timestep too small|no such command|Undefined parameter|Unable to open|failed!|Too (few|many) parameters}
    foreach line $lines {
        incr index
        set line [string trim $line]
        if {[regexp $pattern $line]} {
            error "rosc_formula: ngspice stopped short in $log line $index: '$line'"
        }
        if {[regexp {^formula (\w+) (\S+)$} $line -> name value]} {
            if {![finite $value]} {
                error "rosc_formula: $log line $index gives $name no finite number: '$line'"
            }
            dict set values $name $value
        }
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> used]} {
            lappend temperatures $used
        }
    }
    foreach name {vgs charge_up charge_down} {
        if {![dict exists $values $name]} {
            error "rosc_formula: $log gives no $name"
        }
    }
    foreach used $temperatures {
        if {abs($used - $temperature) > 1e-6} {
            error "rosc_formula: $log runs at $used C, not $temperature C"
        }
    }
    if {![llength $temperatures]} {
        error "rosc_formula: $log gives no temperature"
    }
    dict with values {}
    if {$vgs <= 0} {
        error "rosc_formula: $log gives V_GS $vgs V"
    }
    set capacitance [expr {($charge_up - $charge_down) / 2.0 / $vgs}]
    if {![finite $capacitance] || $capacitance <= 0} {
        error "rosc_formula: $log gives the ramp devices $capacitance F"
    }
    return $capacitance
}

# COMPARISON
# Formula against simulation
proc rosc_formula::compare {view tctrim ctrim frequency temperature path} {
    # Inputs, before any figure
    set header [setting SIGNOFF_HEADER]
    if {![file readable $header]} {
        error "rosc_formula: SIGNOFF_HEADER $header is missing"
    }
    set mos [setting SIGNOFF_PROCESS]
    set res [corner SIGNOFF_RES]
    set cap [corner SIGNOFF_CAP]
    set supply [setting SIGNOFF_VDD]
    if {![finite $supply] || $supply <= 0} {
        error "rosc_formula: SIGNOFF_VDD '$supply' is no supply"
    }
    set pdk_root [setting PDK_ROOT]
    if {[catch {
        set model [resmodel::load $pdk_root]
        set card [mim_card $pdk_root $cap]
    } message]} {
        error "rosc_formula: $message"
    }
    if {![dict exists $model mos $mos]} {
        error "rosc_formula: SIGNOFF_PROCESS '$mos' is no corner of the cards"
    }
    set bias [bias_current]
    set netlist [read_netlist $path]

    # R
    set resistance [resistance $model [resistor_path $netlist $tctrim] $mos $res $temperature $view]
    check_positive R $resistance

    # C
    lassign [ramp_units $netlist $ctrim] ramp units
    set mim [mim_capacitance $card $units]
    lassign [ramp_devices $netlist $ramp] wiring devices

    # Scratch folder outside signoff. Keep it when the run fails, for its log.
    set scratch ""
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
        if {![file isdirectory $folder]} {
            error "rosc_formula: SIGNOFF_DIR $folder is no folder"
        }
    } else {
        set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] rosc_formula_[pid]]
        file mkdir $folder
        set scratch $folder
    }
    set intrinsic [device_capacitance $folder [device_deck $header $ramp $devices $bias $supply $temperature] $temperature]
    if {$scratch ne ""} {
        file delete -force $scratch
    }

    # f and its error
    set capacitance [expr {$mim + $wiring + $intrinsic}]
    check_positive C $capacitance
    set formula [expr {1.0 / (2.0 * $resistance * $capacitance)}]
    check_positive "the formula's frequency" $formula
    set lines {}
    foreach {name form value} [list \
            formula_r_mohm %.6f [expr {$resistance / 1e6}] \
            formula_c_pf %.6f [expr {$capacitance * 1e12}] \
            formula_mim_pf %.6f [expr {$mim * 1e12}] \
            formula_wiring_pf %.6f [expr {$wiring * 1e12}] \
            formula_devices_pf %.6f [expr {$intrinsic * 1e12}] \
            formula_khz %.5f [expr {$formula / 1e3}] \
            formula_err_pct %.4f [expr {100.0 * ($frequency / $formula - 1.0)}]] {
        if {![finite $value]} {
            error "rosc_formula: $name comes out as $value"
        }
        lappend lines "$name = [format $form $value]"
    }
    return $lines
}

# A quantity of the formula, finite and above 0
proc rosc_formula::check_positive {name value} {
    if {![finite $value] || $value <= 0} {
        error "rosc_formula: $name comes out as $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh benches/rosc_formula.tcl --view ngspice|card --tctrim N --ctrim N --frequency HZ \[--temperature C\] NETLIST"
    set settings [dict create --temperature 27]
    set options [lrange $argv 0 end-1]
    if {[llength $argv] % 2 == 0} {
        puts stderr $usage
        exit 2
    }
    foreach {option value} $options {
        set good [switch -- $option {
            --view {expr {$value in {ngspice card}}}
            --tctrim - --ctrim {regexp {^(0|[1-9]\d{0,4})$} $value}
            --frequency {expr {[rosc_formula::finite $value] && $value > 0}}
            --temperature {rosc_formula::finite $value}
            default {expr 0}
        }]
        if {!$good} {
            puts stderr "rosc_formula: $option takes no '$value'"
            puts stderr $usage
            exit 2
        }
        dict set settings $option $value
    }
    if {[llength [dict keys $settings --*]] != 5} {
        puts stderr $usage
        exit 2
    }
    if {[catch {rosc_formula::compare {*}[lmap option {--view --tctrim --ctrim --frequency --temperature} {
        dict get $settings $option
    }] [lindex $argv end]} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
