package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root analysis resmodel.tcl]

# Scratch folder named outright, because tcltest's default temporary
# directory is the working directory when the file runs alone
set netlist_scratch [file join $root build tests netlist]
file delete -force $netlist_scratch
file mkdir $netlist_scratch
set netlist_generator [file join $root blocks gt_rosc netlist.tcl]

proc netlist_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc netlist_write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Parameters dict of a file
proc netlist_parameters {path} {
    source $path
    return $gt_rosc
}

# Exit status and stderr
proc netlist_run {generator args} {
    if {[catch {exec tclsh $generator {*}$args} message options]} {
        return [list [lindex [dict get $options -errorcode] end] $message]
    }
    return [list 0 $message]
}

# READING THE DECK
# Cards, continuations joined
proc netlist_cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    return $cards
}

# Subcircuit ports and elements
proc netlist_subcircuits {text} {
    set subcircuits [dict create]
    set name ""
    foreach card [netlist_cards $text] {
        set words [regexp -all -inline {\S+} $card]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                set name [lindex $words 1]
                dict set subcircuits $name [dict create ports [lrange $words 2 end] elements {} cards {}]
            }
            .ends {
                set name ""
            }
            default {
                set parameters {}
                set terminals {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                        lappend parameters $key $value
                    } else {
                        lappend terminals $word
                    }
                }
                set element [dict create name [lindex $words 0] nodes [lrange $terminals 0 end-1] \
                    model [lindex $terminals end] parameters $parameters]
                if {$name eq ""} {
                    error "netlist test: card '$card' stands outside a subcircuit"
                }
                dict with subcircuits $name {
                    lappend elements $element
                    lappend cards $card
                }
            }
        }
    }
    return $subcircuits
}

# FRESH RUN
set netlist_parameters [netlist_parameters [file join $root blocks gt_rosc parameters.tcl]]
set netlist_output [file join $netlist_scratch gt_rosc.spice]
exec tclsh $netlist_generator [file join $root blocks gt_rosc parameters.tcl] $netlist_output
set netlist_text [netlist_read $netlist_output]
set netlist_deck [netlist_subcircuits $netlist_text]

test netlist-committed "the committed gt_rosc.spice is what the generator writes from the committed parameters" -body {
    expr {$netlist_text eq [netlist_read [file join $root blocks gt_rosc gt_rosc.spice]]}
} -result 1

test netlist-no-token "no @token@ is left in the output" -body {
    regexp -all -inline {@[A-Za-z0-9_]*@} $netlist_text
} -result {}

test netlist-no-multiplier "no instance carries m=" -body {
    set found {}
    dict for {name subcircuit} $netlist_deck {
        foreach card [dict get $subcircuit cards] {
            if {[regexp -nocase {\sm\s*=} $card]} {
                lappend found $card
            }
        }
    }
    set found
} -result {}

# UNITS
# Each instance of core.spice by name, with its nodes and part
proc netlist_core_parts {} {
    set channel [open [file join $::root blocks gt_rosc core.spice]]
    set text [read $channel]
    close $channel
    set parts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(X\w+)\s+(.*?)\s+@([a-z_]+)@\s*$} $line -> name nodes part]} {
            dict set parts $name [list [regexp -all -inline {\S+} $nodes] $part]
        }
    }
    return $parts
}

# Instances of gt_rosc by name
proc netlist_instances {deck} {
    set instances [dict create]
    foreach element [dict get $deck gt_rosc elements] {
        dict set instances [dict get $element name] $element
    }
    return $instances
}

# Each part of N units stands as NAME_1 to NAME_N on the core's nodes at the
# unit's size, and a part of one unit under its own name
proc netlist_unit_misses {deck rosc} {
    set instances [netlist_instances $deck]
    set misses {}
    dict for {name entry} [netlist_core_parts] {
        lassign $entry nodes part
        set device [dict get $rosc devices $part]
        set count [expr {[dict exists $device units] ? [dict get $device units] : 1}]
        set names [expr {$count == 1 ? [list $name] : [lmap unit [lsearch -all [lrepeat $count x] x] {string cat $name _ [incr unit]}]}]
        if {$count > 1 && [dict exists $instances $name]} {
            lappend misses "$name stands whole beside its units"
        }
        foreach unit $names {
            if {![dict exists $instances $unit]} {
                lappend misses "$unit is missing"
                continue
            }
            set element [dict get $instances $unit]
            if {[dict get $element nodes] ne $nodes || [dict get $element model] ne "sky130_fd_pr__[dict get $device model]"
                    || [dict get $element parameters] ne [list w [dict get $device w] l [dict get $device l]]} {
                lappend misses "$unit is '[dict get $element nodes] [dict get $element model] [dict get $element parameters]'"
            }
        }
        if {[dict exists $instances ${name}_[expr {$count + 1}]]} {
            lappend misses "${name}_[expr {$count + 1}] is one unit too many"
        }
    }
    return $misses
}

test netlist-units "every core instance stands as the units of its part, each on the core's nodes at the unit's size" -body {
    netlist_unit_misses $netlist_deck $netlist_parameters
} -result {}

test netlist-units-drawn "MN1 stands as four units, MP0 as two, MNSS as sixteen and MN7 alone" -body {
    set instances [netlist_instances $netlist_deck]
    lmap stem {XMN1 XMP0 XMNSS XMNI1 XMN7} {
        llength [lsearch -all -regexp [dict keys $instances] "^${stem}(_\\d+)?\$"]
    }
} -result {4 2 16 4 1}

# RESISTOR
# Unit kind and width
proc netlist_unit {model} {
    if {![regexp {^sky130_fd_pr__res_(x?)high_po_(\d+)p(\d+)$} $model -> extra whole fraction]} {
        return {}
    }
    return [list [expr {$extra eq "x" ? "xpo" : "hpo"}] $whole.$fraction]
}

# Units from X to VSS
proc netlist_chain {elements} {
    set leaving [dict create]
    foreach element $elements {
        if {[netlist_unit [dict get $element model]] eq {}} {
            continue
        }
        set node [lindex [dict get $element nodes] 0]
        if {[dict exists $leaving $node]} {
            error "netlist test: two units leave node $node"
        }
        dict set leaving $node $element
    }

    # Each unit is taken off as it is passed, so a loop ends at a missing node
    set node X
    set nodes [list X]
    set units {}
    while {$node ne "VSS"} {
        if {![dict exists $leaving $node]} {
            error "netlist test: no unit leaves node $node"
        }
        set unit [dict get $leaving $node]
        dict unset leaving $node
        lappend units $unit
        set node [lindex [dict get $unit nodes] 1]
        lappend nodes $node
    }
    if {[dict size $leaving]} {
        error "netlist test: units off the path from X to VSS leave [dict keys $leaving]"
    }
    return [list $units $nodes]
}

proc netlist_switches {elements} {
    lmap element $elements {
        if {![string match sky130_fd_pr__?fet_* [dict get $element model]]} {
            continue
        }
        set element
    }
}

# Pair halves and their switches
proc netlist_halves {deck rosc} {
    set elements [dict get $deck gt_rosc_resistor elements]
    lassign [netlist_chain $elements] units nodes
    set switches [netlist_switches $elements]
    set segments [dict get $rosc resistor segments]
    set pairs [dict get $rosc resistor pairs]
    set halves {}
    set position [lindex $segments 0 1]
    foreach segment [lrange $segments 1 [expr {2 * $pairs}]] {
        set count [lindex $segment 1]
        set ends [lsort [list [lindex $nodes $position] [lindex $nodes [expr {$position + $count}]]]]
        set kinds [lsort -unique [lmap unit [lrange $units $position [expr {$position + $count - 1}]] {
            lindex [netlist_unit [dict get $unit model]] 0
        }]]
        set across [lmap switch $switches {
            lassign [dict get $switch nodes] drain gate source
            if {[lsort [list $drain $source]] ne $ends} {
                continue
            }
            set switch
        }]
        lappend halves [dict create kinds $kinds units $count switches $across]
        incr position $count
    }
    return $halves
}

# Unit counts by kind
proc netlist_unit_key {kind w l} {
    return [list $kind [format %.3f $w] [format %.3f $l]]
}

proc netlist_segment_units {rosc} {
    set counts [dict create]
    foreach segment [dict get $rosc resistor segments] {
        lassign $segment kind count w l
        dict incr counts [netlist_unit_key $kind $w $l] $count
    }
    return [lsort -stride 2 $counts]
}

test netlist-resistor-units "the string holds the units of each kind and length that the segments give" -body {
    set counts [dict create]
    foreach element [dict get $netlist_deck gt_rosc_resistor elements] {
        set unit [netlist_unit [dict get $element model]]
        if {$unit ne {}} {
            dict incr counts [netlist_unit_key {*}$unit [dict get $element parameters l]]
        }
    }
    lsort -stride 2 $counts
} -result [netlist_segment_units $netlist_parameters]

test netlist-resistor-path "the units run as one path from X to VSS" -body {
    lassign [netlist_chain [dict get $netlist_deck gt_rosc_resistor elements]] units nodes
    list [lindex $nodes 0] [lindex $nodes end] [llength $units]
} -result [list X VSS [tcl::mathop::+ {*}[lmap segment [dict get $netlist_parameters resistor segments] {lindex $segment 1}]]]

# Switch gate, body and device
proc netlist_switch_terms {switches} {
    lmap switch $switches {
        list [lindex [dict get $switch nodes] 1] [lindex [dict get $switch nodes] 3] \
            [dict get $switch model] [dict get $switch parameters]
    }
}

# Switch device from parameters
proc netlist_switch_device {part} {
    set device [dict get $::netlist_parameters devices $part]
    return [list sky130_fd_pr__[dict get $device model] [list w [dict get $device w] l [dict get $device l]]]
}

# Largest high_po half, bit 5
test netlist-resistor-hpo-half "the largest high_po half has one switch across it, gated by TCTRIM_N\[5\]" -body {
    set half [lindex [netlist_halves $netlist_deck $netlist_parameters] 0]
    list [dict get $half kinds] [dict get $half units] [netlist_switch_terms [dict get $half switches]]
} -result [list hpo [lindex [dict get $netlist_parameters resistor segments] 1 1] \
    [list [list TCTRIM_N\[5\] VSS {*}[netlist_switch_device tc_switch]]]]

# Smallest xhigh_po half, bit 0
test netlist-resistor-xpo-half "the smallest xhigh_po half has one switch across it, gated by TCTRIM\[0\]" -body {
    set half [lindex [netlist_halves $netlist_deck $netlist_parameters] 6]
    list [dict get $half kinds] [dict get $half units] [netlist_switch_terms [dict get $half switches]]
} -result [list xpo [lindex [dict get $netlist_parameters resistor segments] 7 1] \
    [list [list TCTRIM\[0\] VSS {*}[netlist_switch_device tc_switch]]]]

test netlist-resistor-switches "every pair half has exactly one switch, and there are no others" -body {
    set halves [lmap half [netlist_halves $netlist_deck $netlist_parameters] {
        string cat [dict get $half kinds] " " [join [lmap switch [dict get $half switches] {lindex [dict get $switch nodes] 1}]]
    }]
    list $halves [llength [netlist_switches [dict get $netlist_deck gt_rosc_resistor elements]]]
} -result {{{hpo TCTRIM_N[5]} {hpo TCTRIM_N[4]} {hpo TCTRIM_N[3]} {hpo TCTRIM_N[2]} {hpo TCTRIM_N[1]} {hpo TCTRIM_N[0]} {xpo TCTRIM[0]} {xpo TCTRIM[1]} {xpo TCTRIM[2]} {xpo TCTRIM[3]} {xpo TCTRIM[4]} {xpo TCTRIM[5]}} 12}

# CAPACITOR
test netlist-capacitor-units "the base sits on VSS and group k holds 2^k units on Bk" -body {
    set capacitor [dict get $netlist_parameters capacitor]
    set side [dict get $capacitor unit]
    set plates [dict create]
    set odd {}
    foreach element [dict get $netlist_deck gt_rosc_capacitor elements] {
        if {[dict get $element model] ne "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        lassign [dict get $element nodes] top bottom
        dict incr plates $bottom
        if {$top ne "TOP" || [dict get $element parameters] ne [list w $side l $side]} {
            lappend odd [dict get $element name]
        }
    }

    # Plate counts against parameters
    set wrong $odd
    set expected [dict create VSS [dict get $capacitor base]]
    for {set bit 0} {$bit < [dict get $capacitor bits]} {incr bit} {
        dict set expected B$bit [expr {1 << $bit}]
    }
    foreach plate [lsort -unique [concat [dict keys $plates] [dict keys $expected]]] {
        set found [expr {[dict exists $plates $plate] ? [dict get $plates $plate] : 0}]
        set wanted [expr {[dict exists $expected $plate] ? [dict get $expected $plate] : 0}]
        if {$found != $wanted} {
            lappend wrong "$plate holds $found units, not $wanted"
        }
    }
    set wrong
} -result {}

test netlist-capacitor-switches "switch k ties Bk to VSS under CTRIM\[k\] and is 2^k cap_switch widths wide" -body {
    set bits [dict get $netlist_parameters capacitor bits]
    set unit [dict get $netlist_parameters devices cap_switch]
    set switches [netlist_switches [dict get $netlist_deck gt_rosc_capacitor elements]]
    set wrong {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set found [lmap switch $switches {
            if {[lindex [dict get $switch nodes] 0] ne "B$bit"} {
                continue
            }
            set switch
        }]
        if {[llength $found] != 1} {
            lappend wrong "B$bit has [llength $found] switches"
            continue
        }
        set switch [lindex $found 0]
        set width [expr {(1 << $bit) * [dict get $unit w]}]
        if {[lrange [dict get $switch nodes] 1 end] ne [list CTRIM\[$bit\] VSS VSS]
                || abs([dict get $switch parameters w] / $width - 1) > 1e-9
                || [dict get $switch parameters l] != [dict get $unit l]
                || [dict get $switch model] ne "sky130_fd_pr__[dict get $unit model]"} {
            lappend wrong "switch of B$bit: [dict get $switch nodes] [dict get $switch parameters], wanted w $width"
        }
    }
    list $wrong [llength $switches]
} -result [list {} [dict get $netlist_parameters capacitor bits]]

# PORTS
proc netlist_bus {name bits} {
    set ports {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports "$name\[$bit\]"
    }
    return $ports
}

test netlist-ports "gt_rosc has VDD VSS CLK, CTRIM from the highest bit down and TCTRIM\[5\] to TCTRIM\[0\]" -body {
    dict get $netlist_deck gt_rosc ports
} -result [list VDD VSS CLK {*}[netlist_bus CTRIM [dict get $netlist_parameters capacitor bits]] \
    {*}{TCTRIM[5] TCTRIM[4] TCTRIM[3] TCTRIM[2] TCTRIM[1] TCTRIM[0]}]

# BAD INPUT
# A copy of the generator folder two levels below a root with a tcl link,
# as netlist.tcl looks for the package there; core.spice gets the given text
proc netlist_mirror {name core} {
    set mirror [file join $::netlist_scratch $name]
    set folder [file join $mirror blocks gt_rosc]
    file mkdir $folder
    file link -symbolic [file join $mirror tcl] [file join $::root tcl]
    foreach file {netlist.tcl parameters.tcl} {
        file copy [file join $::root blocks gt_rosc $file] $folder
    }
    netlist_write [file join $folder core.spice] $core
    return $folder
}

test netlist-missing-device "parameters without a device that core.spice uses fail and name the part" -setup {
    set rosc $netlist_parameters
    dict unset rosc devices converter
    set parameters [netlist_write [file join $netlist_scratch no_converter.tcl] [list set gt_rosc $rosc]]
    set output [file join $netlist_scratch no_converter.spice]
} -body {
    list {*}[netlist_run $netlist_generator $parameters $output] [file exists $output]
} -match glob -result {1 {netlist: */no_converter.tcl has no device 'converter' for @converter@} 0}

# The untouched template first, so that the failure is the template's and not the copy's
test netlist-no-subckt "a template without a .subckt line fails" -setup {
    set core [netlist_read [file join $root blocks gt_rosc core.spice]]
    set whole [netlist_mirror whole $core]
    set broken [netlist_mirror no_subckt [regsub -all -line {^\.subckt.*\n} $core ""]]
} -body {
    set before [lindex [netlist_run [file join $whole netlist.tcl] [file join $whole parameters.tcl] [file join $whole out.spice]] 0]
    set output [file join $broken out.spice]
    list $before {*}[netlist_run [file join $broken netlist.tcl] [file join $broken parameters.tcl] $output] [file exists $output]
} -match glob -result {0 1 {netlist: */no_subckt/blocks/gt_rosc/core.spice holds no .subckt line} 0}

test netlist-unit-name-taken "a core instance named as another's unit fails" -setup {
    set core [netlist_read [file join $root blocks gt_rosc core.spice]]
    set taken [netlist_mirror unit_name_taken [string map {"XMNC VC X VSS VSS @converter@" "XMN1_2 VC X VSS VSS @reset@"} $core]]
} -body {
    set output [file join $taken out.spice]
    list {*}[netlist_run [file join $taken netlist.tcl] [file join $taken parameters.tcl] $output] [file exists $output]
} -result {1 {netlist: core.spice names the instance XMN1_2 twice once the units are written out} 0}

test netlist-token-outside "a part token on a line that is no instance fails" -setup {
    set core [netlist_read [file join $root blocks gt_rosc core.spice]]
    set outside [netlist_mirror token_outside [string map {"* BIAS CORE" "* BIAS CORE @converter@"} $core]]
} -body {
    set output [file join $outside out.spice]
    list {*}[netlist_run [file join $outside netlist.tcl] [file join $outside parameters.tcl] $output] [file exists $output]
} -result {1 {netlist: core.spice line '* BIAS CORE @converter@' is no instance of one part} 0}

test netlist-garbled-parameters "a parameters file that is not Tcl fails" -setup {
    set parameters [netlist_write [file join $netlist_scratch garbled.tcl] "set gt_rosc \{\n    devices \{converter \{model nfet_01v8 w 2 l 4\}\n"]
    set output [file join $netlist_scratch garbled.spice]
} -body {
    list {*}[netlist_run $netlist_generator $parameters $output] [file exists $output]
} -match glob -result {1 {netlist: */garbled.tcl cannot be read: missing close-brace} 0}

test netlist-usage "one argument instead of two exits 2" -body {
    netlist_run $netlist_generator [file join $root blocks gt_rosc parameters.tcl]
} -result {2 {usage: tclsh blocks/gt_rosc/netlist.tcl [PARAMETERS OUTPUT]}}

test netlist-no-dict "a parameters file that sets no gt_rosc fails and names the file" -setup {
    set parameters [netlist_write [file join $netlist_scratch unset.tcl] "set rosc {}"]
    set output [file join $netlist_scratch unset.spice]
} -body {
    list {*}[netlist_run $netlist_generator $parameters $output] [file exists $output]
} -match glob -result {1 {netlist: */unset.tcl sets no gt_rosc} 0}

# SIZES AND COUNTS
# The committed parameters with one change, run through the generator.
# Returns the exit status, the message and whether a schematic was written.
proc netlist_variant {name change} {
    set rosc [apply [list rosc "$change\nreturn \$rosc"] $::netlist_parameters]
    set parameters [netlist_write [file join $::netlist_scratch $name.tcl] [list set gt_rosc $rosc]]
    set output [file join $::netlist_scratch $name.spice]
    return [list {*}[netlist_run $::netlist_generator $parameters $output] [file exists $output]]
}

# One field of segment INDEX, from 0 at X
proc netlist_segment {rosc index field value} {
    set segments [dict get $rosc resistor segments]
    lset segments $index [lsearch -exact {kind count w l} $field] $value
    dict set rosc resistor segments $segments
    return $rosc
}

# Each value just past its limit, a missing key and a garbled value
foreach {name change message} {
    device-w-zero       {dict set rosc devices converter w 0}        {device converter w '0' is no positive size}
    device-w-negative   {dict set rosc devices converter w -2}       {device converter w '-2' is no positive size}
    device-w-garbled    {dict set rosc devices converter w wide}     {device converter w 'wide' is no positive size}
    device-w-missing    {dict unset rosc devices converter w}        {device converter has no w}
    device-l-zero       {dict set rosc devices reset l 0}            {device reset l '0' is no positive size}
    device-l-negative   {dict set rosc devices reset l -0.15}        {device reset l '-0.15' is no positive size}
    device-model-missing {dict unset rosc devices mirror model}      {device mirror has no model}
    device-model-garbled {dict set rosc devices mirror model {pfet 01v8}} {device mirror model 'pfet 01v8' is no kit device name}
    tc-switch-missing   {dict unset rosc devices tc_switch}          {devices has no tc_switch}
    cap-switch-missing  {dict unset rosc devices cap_switch}         {devices has no cap_switch}
    pairs-zero          {dict set rosc resistor pairs 0}             {resistor pairs '0' is no whole number of 1 or more}
    pairs-negative      {dict set rosc resistor pairs -6}            {resistor pairs '-6' is no whole number of 1 or more}
    pairs-fraction      {dict set rosc resistor pairs 5.5}           {resistor pairs '5.5' is no whole number of 1 or more}
    pairs-core          {dict set rosc resistor pairs 5}             {resistor pairs '5' differs from the 6 TCTRIM bits of core.spice}
    segments-missing    {dict unset rosc resistor segments}          {resistor has no segments}
    segments-short      {dict set rosc resistor segments [lrange [dict get $rosc resistor segments] 0 end-1]}
                        {resistor segments number 13, not the 14 of a base, 6 pairs of halves and a base}
    segment-fields      {dict set rosc resistor segments [lreplace [dict get $rosc resistor segments] 1 1 {hpo 32 0.35}]}
                        {resistor segment 2 'hpo 32 0.35' is not {kind count w l}}
    count-zero          {set rosc [netlist_segment $rosc 1 count 0]}     {resistor segment 2 count '0' is no whole number of 1 or more}
    count-negative      {set rosc [netlist_segment $rosc 1 count -32]}   {resistor segment 2 count '-32' is no whole number of 1 or more}
    count-fraction      {set rosc [netlist_segment $rosc 1 count 31.5]}  {resistor segment 2 count '31.5' is no whole number of 1 or more}
    count-octal         {set rosc [netlist_segment $rosc 1 count 032]}   {resistor segment 2 count '032' is no whole number of 1 or more}
    w-zero              {set rosc [netlist_segment $rosc 1 w 0]}         {resistor segment 2 w '0' is no positive size}
    w-negative          {set rosc [netlist_segment $rosc 1 w -2]}        {resistor segment 2 w '-2' is no positive size}
    w-garbled           {set rosc [netlist_segment $rosc 1 w wide]}      {resistor segment 2 w 'wide' is no positive size}
    w-unnamed           {set rosc [netlist_segment $rosc 1 w 0.34]}
                        {resistor segment 2 w '0.34' is none of the hpo widths that the kit names, 0.35, 0.69, 1.41, 2.85 and 5.73 um}
    w-xpo-narrow        {set rosc [netlist_segment $rosc 7 w 0.35]}
                        {resistor segment 8 w '0.35' is none of the xpo widths that the kit names, 0.69, 1.41, 2.85 and 5.73 um}
    l-zero              {set rosc [netlist_segment $rosc 13 l 0]}        {resistor segment 14 l '0' is no positive size}
    l-negative          {set rosc [netlist_segment $rosc 13 l -86.58]}   {resistor segment 14 l '-86.58' is no positive size}
    kind-unknown        {set rosc [netlist_segment $rosc 2 kind zpo]}    {resistor segment 3 kind 'zpo' is neither hpo nor xpo}
    kind-misplaced      {set rosc [netlist_segment $rosc 6 kind xpo]}    {resistor segment 7 kind 'xpo' stands where the string needs hpo}
    bits-zero           {dict set rosc capacitor bits 0}             {capacitor bits '0' is no whole number of 1 or more}
    bits-negative       {dict set rosc capacitor bits -8}            {capacitor bits '-8' is no whole number of 1 or more}
    bits-fraction       {dict set rosc capacitor bits 7.5}           {capacitor bits '7.5' is no whole number of 1 or more}
    base-negative       {dict set rosc capacitor base -1}            {capacitor base '-1' is no whole number of 0 or more}
    base-far            {dict set rosc capacitor base -10}           {capacitor base '-10' is no whole number of 0 or more}
    base-fraction       {dict set rosc capacitor base 9.5}           {capacitor base '9.5' is no whole number of 0 or more}
    unit-zero           {dict set rosc capacitor unit 0}             {capacitor unit '0' is no positive size}
    unit-negative       {dict set rosc capacitor unit -2.7}          {capacitor unit '-2.7' is no positive size}
    unit-garbled        {dict set rosc capacitor unit wide}          {capacitor unit 'wide' is no positive size}
    unit-missing        {dict unset rosc capacitor unit}             {capacitor has no unit}
    capacitor-missing   {dict unset rosc capacitor}                  {gt_rosc has no capacitor}
    capacitor-garbled   {dict set rosc capacitor {bits 8 base}}      {capacitor is no list of keys and values}
    units-zero          {dict set rosc devices converter units 0}    {device converter units '0' is no whole number of 1 or more}
    units-negative      {dict set rosc devices converter units -4}   {device converter units '-4' is no whole number of 1 or more}
    units-fraction      {dict set rosc devices converter units 3.5}  {device converter units '3.5' is no whole number of 1 or more}
    units-octal         {dict set rosc devices converter units 04}   {device converter units '04' is no whole number of 1 or more}
    units-garbled       {dict set rosc devices converter units four} {device converter units 'four' is no whole number of 1 or more}
    units-empty         {dict set rosc devices converter units {}}   {device converter units '' is no whole number of 1 or more}
    units-dangling      {dict set rosc devices converter {model nfet_01v8 w 0.5 l 4 units}}
                        {device converter is no list of keys and values}
    device-multiplier   {dict set rosc devices mirror m 2}           {device mirror has a key 'm', which the schematic does not read}
    switch-units        {dict set rosc devices cap_switch units 2}   {device cap_switch units '2' is not 1, since the generator sizes each switch from one unit}
} {
    test netlist-bad-$name "parameters with the change $name fail with the file, the part and the key, and write nothing" -body {
        netlist_variant bad_$name $change
    } -match glob -result [list 1 "netlist: */bad_$name.tcl: $message" 0]
}

# Each value just inside its limit
foreach {name change} {
    device-w-small  {dict set rosc devices converter w 0.01}
    count-one       {set rosc [netlist_segment $rosc 1 count 1]}
    w-other         {set rosc [netlist_segment $rosc 1 w 0.69]}
    l-small         {set rosc [netlist_segment $rosc 13 l 0.01]}
    bits-one        {dict set rosc capacitor bits 1}
    base-zero       {dict set rosc capacitor base 0}
    unit-small      {dict set rosc capacitor unit 0.01}
    units-one       {dict set rosc devices converter units 1}
    units-absent    {dict unset rosc devices converter units}
    switch-one      {dict set rosc devices tc_switch units 1}
} {
    test netlist-inside-$name "parameters with the change $name write a schematic" -body {
        netlist_variant inside_$name $change
    } -result {0 {} 1}
}

test netlist-units-changed "a converter of three units writes three instances of each converter device" -body {
    netlist_variant units_three {dict set rosc devices converter units 3}
    set deck [netlist_subcircuits [netlist_read [file join $netlist_scratch units_three.spice]]]
    set rosc [dict replace $netlist_parameters devices [dict replace [dict get $netlist_parameters devices] \
        converter [dict replace [dict get $netlist_parameters devices converter] units 3]]]
    list [netlist_unit_misses $deck $rosc] [lsort [lsearch -all -inline -regexp [dict keys [netlist_instances $deck]] {^XMN3_}]]
} -result {{} {XMN3_1 XMN3_2 XMN3_3}}

test netlist-inside-width "an hpo half of 0.69 um takes the kit's 0p69 model" -body {
    netlist_variant inside_width {set rosc [netlist_segment $rosc 1 w 0.69]}
    set deck [netlist_subcircuits [netlist_read [file join $netlist_scratch inside_width.spice]]]
    lsort -unique [lmap element [dict get $deck gt_rosc_resistor elements] {
        expr {[string match *_0p69 [dict get $element model]] ? [dict get $element model] : [continue]}
    }]
} -result {sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_xhigh_po_0p69}

# HAND CHECK
# Path resistance at one code
proc netlist_path_resistance {deck model code} {
    set elements [dict get $deck gt_rosc_resistor elements]
    lassign [netlist_chain $elements] units nodes
    set bypassed [lrepeat [llength $units] 0]
    foreach switch [netlist_switches $elements] {
        lassign [dict get $switch nodes] drain gate source
        if {![regexp {^TCTRIM(_N)?\[(\d+)\]$} $gate -> inverted bit]} {
            error "netlist test: switch [dict get $switch name] has gate $gate"
        }
        set high [expr {($code >> $bit) & 1}]
        if {$high == ($inverted ne "")} {
            continue
        }
        set ends [lsort -integer [list [lsearch -exact $nodes $drain] [lsearch -exact $nodes $source]]]
        for {set index [lindex $ends 0]} {$index < [lindex $ends 1]} {incr index} {
            lset bypassed $index 1
        }
    }

    set total 0.0
    foreach unit $units shorted $bypassed {
        if {$shorted} {
            continue
        }
        lassign [netlist_unit [dict get $unit model]] kind w
        set total [expr {$total + [resmodel::resistance $model $kind $w [dict get $unit parameters l] tt nom 27 card]}]
    }
    return $total
}

# Code 0 keeps the high_po base, every xhigh_po half and the xhigh_po base,
# 14 + 63 + 3 units, 5,408,535 ohm; code 63 swaps the xhigh_po halves for the
# high_po halves, 5,408,488 ohm. R in parameters.tcl is 5,408,535 ohm.
test netlist-path-resistance "codes 0 and 63 give the analysis's R within 0.05%" -body {
    set netlist_model [resmodel::load $env(PDK_ROOT)]
    set target [dict get $netlist_parameters resistance]
    lmap code {0 63} {
        expr {abs([netlist_path_resistance $netlist_deck $netlist_model $code] / $target - 1) < 5e-4}
    }
} -result {1 1}

file delete -force $netlist_scratch
cleanupTests
