namespace eval geometry {
    variable tap_layers {
        ptap {psubdiff psubdiffcont}
        ntap {nsubdiff nsubdiffcont}
    }
    variable metal1_layers {metal1 viali via1}
    variable li_layers {locali viali psubdiffcont nsubdiffcont ndiffc pdiffc polycont xpolycontact}
    variable gate_layers {nmos pmos pmoslvt}
    # Magic's internal unit under magscale 1 2, the database unit of this check
    variable unit_nm 5
}

# READING
proc geometry::read_lines {path what} {
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Rectangles by layer from a flat .mag
proc geometry::read_mag {path} {
    set lines [read_lines $path "layout"]
    if {[lindex $lines 0] ne "magic"} {
        error "layout $path does not start with 'magic'"
    }
    set layers [dict create]
    set layer ""
    set scale_seen 0
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        if {$number == 1 || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
                break
            }
            set layer $section
            continue
        }
        switch -regexp -matchvar match -- $line {
            {^tech \S+$} - {^timestamp \d+$} {}
            {^magscale (\d+) (\d+)$} {
                if {[lrange $match 1 2] ne {1 2}} {
                    error "layout $path line $number: magscale [lrange $match 1 2] is not the kit's 1 2"
                }
                set scale_seen 1
            }
            {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
                if {$layer eq "" || $layer eq "labels"} {
                    error "layout $path line $number: rect outside a layer section"
                }
                dict lappend layers $layer [lrange $match 1 4]
            }
            {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+ \S.*$} - {^flabel \S+ (s )?-?\d+ -?\d+ -?\d+ -?\d+ } -
            {^port \d+ [nsewc]+$} - {^string \S+ \S} {}
            {^(use|transform|box|array) } {
                error "layout $path line $number: '$line' places a subcell, which a flattened layout has not"
            }
            default {
                error "layout $path line $number: cannot read '$line'"
            }
        }
    }
    if {!$scale_seen} {
        error "layout $path has no magscale line"
    }
    if {!$ended} {
        error "layout $path has no '<< end >>'"
    }
    return $layers
}

# MOS devices from a flat .ext, nets resolved through equiv lines
proc geometry::read_ext {path} {
    set lines [read_lines $path "extraction"]
    set devices {}
    set aliases [dict create]
    set scale_seen 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            error "extraction $path line $number: cannot read '$line'"
        }
        switch -- [lindex $line 0] {
            scale {
                if {[lrange $line 1 end] ne {1000 1 500000}} {
                    error "extraction $path line $number: scale [lrange $line 1 end] is not the kit's 5 nm unit"
                }
                set scale_seen 1
            }
            equiv {
                dict set aliases [lindex $line 2] [lindex $line 1]
            }
            device {
                lappend devices [parse_device $line "extraction $path line $number"]
            }
            node {
                if {[llength $line] < 7 || ![string is double -strict [lindex $line 2]] ||
                        ![string is double -strict [lindex $line 3]] || ![string is integer -strict [lindex $line 4]] ||
                        ![string is integer -strict [lindex $line 5]]} {
                    error "extraction $path line $number: cannot read node '$line'"
                }
            }
            cap {
                if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
                    error "extraction $path line $number: cannot read cap '$line'"
                }
            }
            merge - port - substrate {
                if {[llength $line] < 3} {
                    error "extraction $path line $number: cannot read [lindex $line 0] '$line'"
                }
            }
            use {
                error "extraction $path line $number: '$line' places a subcell, which a flattened extraction has not"
            }
            timestamp - version - tech - style - resistclasses - parameters - killnode - attr - resist - fet - distance {}
            default {
                error "extraction $path line $number: cannot read '$line'"
            }
        }
    }
    if {!$scale_seen} {
        error "extraction $path has no scale line"
    }
    set resolved {}
    foreach device $devices {
        foreach key {gate diffusions substrate} {
            dict set device $key [lmap net [dict get $device $key] {resolve $aliases $net}]
        }
        lappend resolved $device
    }
    return $resolved
}

proc geometry::resolve {aliases net} {
    set seen {}
    while {[dict exists $aliases $net] && $net ni $seen} {
        lappend seen $net
        set net [dict get $aliases $net]
    }
    return $net
}

# device msubckt MODEL x y x+1 y+1 parameters... substrate {gate length attributes} {terminal length attributes}...
proc geometry::parse_device {line where} {
    if {[lindex $line 1] ni {msubckt rsubckt csubckt} || [llength $line] < 7} {
        error "$where: cannot read device '$line'"
    }
    set model [lindex $line 2]
    lassign [lrange $line 3 6] x y
    if {![string is integer -strict $x] || ![string is integer -strict $y]} {
        error "$where: device position '[lrange $line 3 6]' is not a point"
    }
    set rest [lrange $line 7 end]
    while {[llength $rest] && [string match *=* [lindex $rest 0]]} {
        set rest [lrange $rest 1 end]
    }
    set terminals [lrange $rest 1 end]
    if {[lindex $line 1] eq "csubckt"} {
        if {[llength $terminals] != 6} {
            error "$where: device $model at $x $y has not a top and a bottom plate"
        }
        return [dict create model $model x $x y $y class csubckt substrate {} gate {} \
            diffusions [list [lindex $terminals 0] [lindex $terminals 3]]]
    }
    if {[llength $terminals] != 9} {
        error "$where: device $model at $x $y has not a gate or body and two terminals"
    }
    return [dict create model $model x $x y $y class [lindex $line 1] substrate [list [lindex $rest 0]] \
        gate [list [lindex $terminals 0]] \
        diffusions [list [lindex $terminals 3] [lindex $terminals 6]]]
}

# TOPOLOGY
# Rectangles that share an edge or area are one shape, as in Magic

proc geometry::touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$overlap_x >= 0 && $overlap_y >= 0 && ($overlap_x > 0 || $overlap_y > 0)}]
}

# Edge-joined shapes of rects, each a list of its rects
proc geometry::shapes {rects} {
    return [grow $rects [lsearch -all $rects *]]
}

# Rects by the 2 um buckets that they reach, so that a rect meets only its
# neighbours. Rects that touch share a bucket.
proc geometry::buckets {rects} {
    set size 400
    set buckets [dict create]
    set index 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set bx [expr {$x1 / $size}]} {$bx <= $x2 / $size} {incr bx} {
            for {set by [expr {$y1 / $size}]} {$by <= $y2 / $size} {incr by} {
                dict lappend buckets $bx,$by $index
            }
        }
        incr index
    }
    return [list $size $buckets]
}

# Shapes grown from the rects at the seed indexes, each taken once
proc geometry::grow {rects seeds} {
    lassign [buckets $rects] size buckets
    set taken [dict create]
    set found {}
    foreach seed $seeds {
        if {[dict exists $taken $seed]} {
            continue
        }
        dict set taken $seed 1
        set members [list $seed]
        for {set next 0} {$next < [llength $members]} {incr next} {
            set rect [lindex $rects [lindex $members $next]]
            lassign $rect x1 y1 x2 y2
            for {set bx [expr {$x1 / $size}]} {$bx <= $x2 / $size} {incr bx} {
                for {set by [expr {$y1 / $size}]} {$by <= $y2 / $size} {incr by} {
                    if {![dict exists $buckets $bx,$by]} {
                        continue
                    }
                    foreach index [dict get $buckets $bx,$by] {
                        if {![dict exists $taken $index] && [touching $rect [lindex $rects $index]]} {
                            dict set taken $index 1
                            lappend members $index
                        }
                    }
                }
            }
        }
        lappend found [lmap member $members {lindex $rects $member}]
    }
    return $found
}

# Holes of one shape on the grid of its own edges: a dict of the edge lists
# and, for each hole, the set of grid cells it covers
proc geometry::holes {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    array set covered {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -sorted -integer $xs $x1]
        set i2 [lsearch -sorted -integer $xs $x2]
        set j1 [lsearch -sorted -integer $ys $y1]
        set j2 [lsearch -sorted -integer $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                set covered($i,$j) 1
            }
        }
    }

    # Empty cells joined across corners too, the dual of edge-joined metal
    array set region {}
    set holes {}
    set label 0
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {[info exists covered($i,$j)] || [info exists region($i,$j)]} {
                continue
            }
            incr label
            set region($i,$j) $label
            set queue [list [list $i $j]]
            set cells {}
            set outside 0
            while {[llength $queue]} {
                set queue [lassign $queue cell]
                lassign $cell ci cj
                lappend cells $ci,$cj
                if {$ci == 0 || $cj == 0 || $ci == $columns - 1 || $cj == $rows - 1} {
                    set outside 1
                }
                foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                    set ni [expr {$ci + $di}]
                    set nj [expr {$cj + $dj}]
                    if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                        continue
                    }
                    if {[info exists covered($ni,$nj)] || [info exists region($ni,$nj)]} {
                        continue
                    }
                    set region($ni,$nj) $label
                    lappend queue [list $ni $nj]
                }
            }
            if {!$outside} {
                lappend holes $cells
            }
        }
    }
    return [dict create xs $xs ys $ys holes $holes]
}

# Whether a point lies in a hole's cells
proc geometry::in_hole {topology hole x y} {
    set xs [dict get $topology xs]
    set ys [dict get $topology ys]
    set i [lsearch -sorted -real -bisect $xs $x]
    set j [lsearch -sorted -real -bisect $ys $y]
    if {$i < 0 || $j < 0 || $i >= [llength $xs] - 1 || $j >= [llength $ys] - 1} {
        return 0
    }
    return [expr {"$i,$j" in $hole}]
}

proc geometry::layer_rects {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend rects {*}[dict get $layers $name]
        }
    }
    return $rects
}

proc geometry::um {units} {
    variable unit_nm
    return [format %.3f [expr {$units * $unit_nm / 1000.0}]]
}

# DEVICES
# Each extracted MOS device with its gate rectangle from the flat layout
proc geometry::units {layers devices} {
    variable gate_layers
    set gates [layer_rects $layers $gate_layers]
    set result {}
    foreach device $devices {
        if {[dict get $device class] ne "msubckt"} {
            continue
        }
        set x [dict get $device x]
        set y [dict get $device y]
        set found {}
        foreach rect $gates {
            if {[lindex $rect 0] == $x && [lindex $rect 1] == $y} {
                set found $rect
                break
            }
        }
        if {$found eq {}} {
            error "device [dict get $device model] at [um $x] [um $y] um has no gate rectangle in the layout"
        }
        lassign $found x1 y1 x2 y2
        set nets [lsort -unique [concat [dict get $device gate] [dict get $device diffusions]]]
        dict set device rect $found
        dict set device centre [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        dict set device dummy [expr {[llength $nets] == 1}]
        lappend result $device
    }
    return $result
}

# UNITS AND DEVICES
# The source is the diffusion net that every unit shares, and each device is
# named by its unit's other diffusion net
proc geometry::classify {cell units} {
    set active [lmap unit $units {expr {[dict get $unit dummy] ? [continue] : $unit}}]
    if {[llength $active] == 0} {
        error "no unit device besides dummies"
    }
    set common [lsort -unique [dict get [lindex $active 0] diffusions]]
    foreach unit $active {
        set common [lmap net $common {expr {$net in [dict get $unit diffusions] ? $net : [continue]}}]
    }
    if {[llength $common] != 1} {
        error "[llength $common] diffusion nets are common to all units ([join $common {, }]), so the devices cannot be told apart"
    }
    set source [lindex $common 0]
    set groups [dict create]
    foreach unit $active {
        set other [lmap net [lsort -unique [dict get $unit diffusions]] {expr {$net eq $source ? [continue] : $net}}]
        if {[llength $other] != 1} {
            lassign [dict get $unit centre] x y
            error "a unit at [um $x] [um $y] um has both diffusions on $source"
        }
        dict lappend groups [lindex $other 0] $unit
    }
    if {[dict size $groups] != 2} {
        error "units fall into [dict size $groups] devices ([join [dict keys $groups] {, }]) around the source $source, not two"
    }
    return $groups
}

proc geometry::centroid {members} {
    set sum_x 0.0
    set sum_y 0.0
    foreach unit $members {
        lassign [dict get $unit centre] x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    return [list [expr {$sum_x / [llength $members]}] [expr {$sum_y / [llength $members]}]]
}

proc geometry::offset_text {dx dy} {
    variable unit_nm
    return [format "offset %.1f %.1f nm" [expr {$dx * $unit_nm}] [expr {$dy * $unit_nm}]]
}

proc geometry::count_check {cell net members expected} {
    if {[llength $members] != $expected} {
        return [list [list fail "$cell: device $net has [llength $members] units, its parameters call for $expected"]]
    }
    return {}
}

# PAIR
proc geometry::check_pair {cell parameters units} {
    set groups [classify $cell $units]
    set results {}
    set centroids {}
    foreach net [lsort [dict keys $groups]] {
        set members [dict get $groups $net]
        lappend results {*}[count_check $cell $net $members [dict get $parameters units]]
        lappend centroids $net [centroid $members]
    }

    # Centroids within one database unit
    lassign $centroids net_a centre_a net_b centre_b
    set dx [expr {[lindex $centre_a 0] - [lindex $centre_b 0]}]
    set dy [expr {[lindex $centre_a 1] - [lindex $centre_b 1]}]
    set where "centroid of $net_a at [um [lindex $centre_a 0]] [um [lindex $centre_a 1]] um and of $net_b at [um [lindex $centre_b 0]] [um [lindex $centre_b 1]] um, [offset_text $dx $dy]"
    if {abs($dx) < 1 && abs($dy) < 1} {
        lappend results [list pass "$cell: $where"]
    } else {
        lappend results [list fail "$cell: pair off centroid, $where"]
    }
    set dummies [lmap unit $units {expr {[dict get $unit dummy] ? $unit : [continue]}}]
    lappend results {*}[check_dummies $cell [dict get $parameters rows] $units $dummies]
    return $results
}

# MIRROR
# The input is the device whose drain is its gate. Each device's centroid must
# lie at the centre of the units' span. For m and n both odd an input and an
# output unit stand side by side at the centre, half a pitch off it, so a
# device of k units may sit off by half the pitch over k and no more.
proc geometry::check_mirror {cell parameters units} {
    variable unit_nm
    set groups [classify $cell $units]
    set gate_nets [lsort -unique [concat {*}[lmap unit $units {expr {[dict get $unit dummy] ? [continue] : [dict get $unit gate]}}]]]
    if {[llength $gate_nets] != 1 || [lindex $gate_nets 0] ni [dict keys $groups]} {
        return [list [list fail "$cell: the units' gates are on [join $gate_nets {, }], not on the input device's drain"]]
    }
    set input [lindex $gate_nets 0]
    set output [lindex [lmap net [dict keys $groups] {expr {$net eq $input ? [continue] : $net}}] 0]
    set results {}
    lappend results {*}[count_check $cell $input [dict get $groups $input] [dict get $parameters m]]
    lappend results {*}[count_check $cell $output [dict get $groups $output] [dict get $parameters n]]

    set active [concat [dict get $groups $input] [dict get $groups $output]]
    lassign [bbox [lmap unit $active {dict get $unit rect}]] x1 y1 x2 y2
    set centre_x [expr {($x1 + $x2) / 2.0}]
    set centre_y [expr {($y1 + $y2) / 2.0}]
    set exact [expr {!([dict get $parameters m] % 2 && [dict get $parameters n] % 2)}]
    foreach net [list $input $output] {
        set members [dict get $groups $net]
        lassign [centroid $members] x y
        set dx [expr {$x - $centre_x}]
        set dy [expr {$y - $centre_y}]
        set where "centroid of $net at [um $x] [um $y] um against the centre [um $centre_x] [um $centre_y] um, [offset_text $dx $dy]"
        set allowed 0.0
        if {!$exact} {
            set allowed [expr {[row_pitch $units] / 2.0 / [llength $members]}]
            append where [format ", the centre pair of odd m and n allows %.1f nm" [expr {$allowed * $unit_nm}]]
        }
        if {abs($dx) - $allowed < 1 && abs($dy) < 1} {
            lappend results [list pass "$cell: $where"]
        } else {
            lappend results [list fail "$cell: mirror off centroid, $where"]
        }
    }
    set dummies [lmap unit $units {expr {[dict get $unit dummy] ? $unit : [continue]}}]
    lappend results {*}[check_dummies $cell 1 $units $dummies]
    return $results
}

# Mean distance between neighbouring units of a row, dummies included
proc geometry::row_pitch {units} {
    if {[llength $units] < 2} {
        error "a row of [llength $units] units has no pitch"
    }
    set xs [lsort -real [lmap unit $units {lindex [dict get $unit centre] 0}]]
    return [expr {([lindex $xs end] - [lindex $xs 0]) / ([llength $xs] - 1.0)}]
}

# Dummies at both ends of every row, and the centre of a 3 by 3 grid
proc geometry::check_dummies {cell rows units dummies} {
    set expected [expr {2 * $rows + ($rows == 3)}]
    set results {}
    if {[llength $dummies] != $expected} {
        lappend results [list fail "$cell: [llength $dummies] dummies, its parameters call for $expected"]
    }
    set by_row [dict create]
    foreach unit $units {
        dict lappend by_row [lindex [dict get $unit rect] 1] $unit
    }
    if {[dict size $by_row] != $rows} {
        lappend results [list fail "$cell: units stand in [dict size $by_row] rows, its parameters call for $rows"]
        return $results
    }
    set row_index 0
    foreach y [lsort -integer [dict keys $by_row]] {
        set row [lsort -real -command compare_x [dict get $by_row $y]]
        foreach end [list [lindex $row 0] [lindex $row end]] {
            if {![dict get $end dummy]} {
                lappend results [list fail "$cell: row at [um $y] um ends in a unit at [um [lindex [dict get $end centre] 0]] um, not in a dummy"]
            }
        }
        if {$rows == 3 && $row_index == 1} {
            set middle [lindex $row [expr {[llength $row] / 2}]]
            if {![dict get $middle dummy]} {
                lappend results [list fail "$cell: the centre of the 3 by 3 grid holds no dummy"]
            }
        }
        incr row_index
    }
    if {![llength $results]} {
        lappend results [list pass "$cell: [llength $dummies] dummies at the row ends"]
    }
    return $results
}

proc geometry::compare_x {a b} {
    return [expr {[lindex [dict get $a centre] 0] < [lindex [dict get $b centre] 0] ? -1 : 1}]
}

# RESISTOR STRING
# String resistors by kind, each with its body's lower-left point as centre
proc geometry::resistors {devices} {
    set result {}
    foreach device $devices {
        if {[dict get $device class] ne "rsubckt"} {
            continue
        }
        set model [dict get $device model]
        if {[string match *res_generic_pd* $model]} {
            set kind pd
        } elseif {[string match *res_xhigh_po* $model]} {
            set kind xpo
        } elseif {[string match *res_high_po* $model]} {
            set kind hpo
        } else {
            error "resistor $model at [um [dict get $device x]] [um [dict get $device y]] um is no string unit"
        }
        dict set device kind $kind
        dict set device centre [list [expr {[dict get $device x] + 0.5}] [expr {[dict get $device y] + 0.5}]]
        dict set device dummy [expr {[llength [lsort -unique [dict get $device diffusions]]] == 1}]
        lappend result $device
    }
    return $result
}

# Each kind's group ends in a dummy at both sides, with no dummy inside it
proc geometry::check_resstring {cell parameters resistors} {
    set results {}
    set kinds [lsort -unique [lmap segment [dict get $parameters segments] {lindex $segment 0}]]
    foreach kind $kinds {
        set group [lsort -real -command compare_x [lmap unit $resistors {expr {[dict get $unit kind] eq $kind ? $unit : [continue]}}]]
        set expected 2
        foreach segment [dict get $parameters segments] {
            if {[lindex $segment 0] eq $kind} {
                incr expected [lindex $segment 1]
            }
        }
        if {[llength $group] != $expected} {
            lappend results [list fail "$cell: [llength $group] $kind units, its parameters call for $expected with the dummies"]
            continue
        }
        set pattern [join [lmap unit $group {expr {[dict get $unit dummy] ? "D" : "R"}}] ""]
        set inner [string repeat R [expr {$expected - 2}]]
        if {$pattern ne "D${inner}D"} {
            lappend results [list fail "$cell: the $kind group reads $pattern from the left, not D${inner}D"]
        } else {
            lappend results [list pass "$cell: the $kind group of [expr {$expected - 2}] units has a dummy at both ends"]
        }
    }
    foreach unit $resistors {
        if {[dict get $unit kind] ni $kinds} {
            lappend results [list fail "$cell: a [dict get $unit kind] unit that its parameters do not call for"]
        }
    }
    return $results
}

# CAPACITOR ARRAY
# Units on a full grid, dummies exactly on its outer ring, each group's count
# and centroid against the centre of the active units
proc geometry::check_caparray {cell parameters devices} {
    set units [lmap device $devices {expr {[dict get $device class] eq "csubckt" ? $device : [continue]}}]
    if {![llength $units]} {
        error "the extraction holds no MIM unit"
    }
    set xs [lsort -integer -unique [lmap unit $units {dict get $unit x}]]
    set ys [lsort -integer -unique [lmap unit $units {dict get $unit y}]]
    set results {}
    if {[llength $units] != [llength $xs] * [llength $ys]} {
        return [list [list fail "$cell: [llength $units] units on [llength $xs] columns and [llength $ys] rows leave the grid unfilled"]]
    }
    set misplaced 0
    set groups [dict create]
    set tops {}
    foreach unit $units {
        lassign [dict get $unit diffusions] top bottom
        set outer [expr {[dict get $unit x] in [list [lindex $xs 0] [lindex $xs end]] ||
            [dict get $unit y] in [list [lindex $ys 0] [lindex $ys end]]}]
        set dummy [expr {$top eq $bottom}]
        if {$outer != $dummy} {
            incr misplaced
            continue
        }
        if {!$dummy} {
            lappend tops $top
            dict lappend groups $bottom [list [dict get $unit x] [dict get $unit y]]
        }
    }
    if {$misplaced} {
        lappend results [list fail "$cell: $misplaced units break the dummy ring, a dummy inside or a unit on the ring"]
    } else {
        lappend results [list pass "$cell: the dummy ring of [expr {2 * ([llength $xs] + [llength $ys]) - 4}] units is closed"]
    }
    if {[llength [lsort -unique $tops]] != 1} {
        lappend results [list fail "$cell: the active top plates are on [join [lsort -unique $tops] {, }], not one net"]
    }

    set active [concat {*}[dict values $groups]]
    set centre_x [expr {([tcl::mathfunc::min {*}[lmap point $active {lindex $point 0}]] + [tcl::mathfunc::max {*}[lmap point $active {lindex $point 0}]]) / 2.0}]
    set centre_y [expr {([tcl::mathfunc::min {*}[lmap point $active {lindex $point 1}]] + [tcl::mathfunc::max {*}[lmap point $active {lindex $point 1}]]) / 2.0}]
    foreach net [lsort [dict keys $groups]] {
        set points [dict get $groups $net]
        if {[regexp {^B(\d+)$} $net -> bit]} {
            set expected [expr {1 << $bit}]
        } elseif {$net eq "BASE"} {
            set expected [dict get $parameters base]
        } else {
            lappend results [list fail "$cell: a group on $net, which is no bit or base"]
            continue
        }
        if {[llength $points] != $expected} {
            lappend results [list fail "$cell: group $net has [llength $points] units, its parameters call for $expected"]
        }
        set x [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]] / double([llength $points])}]
        set y [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / double([llength $points])}]
        set dx [expr {$x - $centre_x}]
        set dy [expr {$y - $centre_y}]
        set where "centroid of $net against the centre, [offset_text $dx $dy]"
        if {abs($dx) < 1 && abs($dy) < 1} {
            lappend results [list pass "$cell: $where"]
        } else {
            lappend results [list fail "$cell: group off centroid, $where"]
        }
    }
    return $results
}

# RINGS
# Each tap shape is closed, with one hole that holds every device of the
# cell. The generator draws local interconnect and first metal on the same
# frame, so each must be one shape on the tap, closed the same way, and cover
# the whole tap. A strap that lands on a cut frame joins its ends but leaves
# part of the tap bare.
proc geometry::check_rings {cell expected layers units {contents {}}} {
    variable tap_layers
    variable metal1_layers
    variable li_layers
    set results {}
    set frames [list "local interconnect" [layer_rects $layers $li_layers] \
        "first metal" [layer_rects $layers $metal1_layers]]
    foreach kind [lsort [dict keys $tap_layers]] {
        set wanted [expr {[dict exists $expected $kind] ? [dict get $expected $kind] : 0}]
        set taps [shapes [layer_rects $layers [dict get $tap_layers $kind]]]
        if {[llength $taps] != $wanted} {
            lappend results [list fail "$cell: [llength $taps] $kind shapes, its parameters call for $wanted rings"]
            continue
        }
        foreach tap $taps {
            lassign [bbox $tap] x1 y1 x2 y2
            set name "$kind ring at [um $x1] [um $y1] um"
            set held [expr {[dict exists $contents $kind] ? [dict get $contents $kind] : $units}]
            lappend results [check_hole $cell "$name, tap" $tap $held]
            foreach {layer all} $frames {
                set on_tap [shapes_on $all $tap]
                if {[llength $on_tap] != 1} {
                    lappend results [list fail "$cell: $name has [llength $on_tap] $layer shapes on it, not one"]
                    continue
                }
                set bare [subtract $tap [lindex $on_tap 0]]
                if {[llength $bare]} {
                    lassign [bbox $bare] bx1 by1 bx2 by2
                    lappend results [list fail "$cell: $name, $layer leaves the tap bare from [um $bx1] [um $by1] to [um $bx2] [um $by2] um"]
                    continue
                }
                lappend results [check_hole $cell "$name, $layer" [lindex $on_tap 0] $held]
            }
        }
    }
    return $results
}

# The shapes of rects that overlap a shape
proc geometry::shapes_on {rects shape} {
    lassign [buckets $shape] size buckets
    set seeds {}
    set index 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set near {}
        for {set bx [expr {$x1 / $size}]} {$bx <= $x2 / $size} {incr bx} {
            for {set by [expr {$y1 / $size}]} {$by <= $y2 / $size} {incr by} {
                if {[dict exists $buckets $bx,$by]} {
                    lappend near {*}[lmap member [dict get $buckets $bx,$by] {lindex $shape $member}]
                }
            }
        }
        if {[llength $near] && [overlaps [list $rect] $near]} {
            lappend seeds $index
        }
        incr index
    }
    return [grow $rects $seeds]
}

# Parts of the first rectangles that none of the second covers
proc geometry::subtract {rects cover} {
    set left $rects
    foreach c $cover {
        lassign $c cx1 cy1 cx2 cy2
        set next {}
        foreach r $left {
            lassign $r x1 y1 x2 y2
            if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} {
                lappend next $r
                continue
            }
            if {$y1 < $cy1} {
                lappend next [list $x1 $y1 $x2 $cy1]
            }
            if {$y2 > $cy2} {
                lappend next [list $x1 $cy2 $x2 $y2]
            }
            set my1 [expr {max($y1, $cy1)}]
            set my2 [expr {min($y2, $cy2)}]
            if {$x1 < $cx1} {
                lappend next [list $x1 $my1 $cx1 $my2]
            }
            if {$x2 > $cx2} {
                lappend next [list $cx2 $my1 $x2 $my2]
            }
        }
        set left $next
    }
    return $left
}

proc geometry::check_hole {cell name rects units} {
    set topology [holes $rects]
    set count [llength [dict get $topology holes]]
    if {$count != 1} {
        return [list fail "$cell: $name has $count holes, not one"]
    }
    set hole [lindex [dict get $topology holes] 0]
    set outside 0
    foreach unit $units {
        lassign [dict get $unit centre] x y
        if {![in_hole $topology $hole $x $y]} {
            incr outside
        }
    }
    if {$outside} {
        return [list fail "$cell: $name leaves $outside of [llength $units] devices outside its hole"]
    }
    return [list pass "$cell: $name is closed around [llength $units] devices"]
}

proc geometry::bbox {rects} {
    set x1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    return [list $x1 $y1 $x2 $y2]
}

proc geometry::overlaps {first second} {
    foreach a $first {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $second {
            lassign $b bx1 by1 bx2 by2
            if {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)} {
                return 1
            }
        }
    }
    return 0
}

# CELL
proc geometry::expected_rings {primitive parameters} {
    switch -- $primitive {
        pair - mirror {
            set type [expr {[dict exists $parameters type] ? [dict get $parameters type] : "nfet_01v8"}]
            return [expr {[string match pfet* $type] ? {ntap 1 ptap 1} : {ptap 1}}]
        }
        guardring {
            return [expr {[dict get $parameters kind] eq "nwell" ? {ntap 1} : {ptap 1}}]
        }
        caparray {
            return {}
        }
        resstring {
            set kinds [lmap segment [dict get $parameters segments] {lindex $segment 0}]
            return [expr {"pd" in $kinds ? {ntap 1 ptap 1} : {ptap 1}}]
        }
        default {
            error "geometry: no check for primitive '$primitive'"
        }
    }
}

proc geometry::check_cell {cell primitive parameters mag_path ext_path} {
    if {[catch {
        set layers [read_mag $mag_path]
        set devices [read_ext $ext_path]
        set expected [expected_rings $primitive $parameters]
        set results {}
        if {$primitive eq "caparray"} {
            lappend results {*}[check_caparray $cell $parameters $devices]
        } elseif {$primitive eq "resstring"} {
            set resistors [resistors $devices]
            lappend results {*}[check_resstring $cell $parameters $resistors]
            set wells [lmap unit $resistors {expr {[dict get $unit kind] eq "pd" ? $unit : [continue]}}]
            lappend results {*}[check_rings $cell $expected $layers $resistors [dict create ntap $wells]]
        } else {
            set units [units $layers $devices]
            if {[llength $units] == 0} {
                error "the extraction holds no MOS device"
            }
            switch -- $primitive {
                pair {
                    lappend results {*}[check_pair $cell [dict merge {units 2 rows 1} $parameters] $units]
                }
                mirror {
                    lappend results {*}[check_mirror $cell $parameters $units]
                }
            }
            lappend results {*}[check_rings $cell $expected $layers $units]
        }
    } message]} {
        return [list [list fail "$cell: $message"]]
    }
    return $results
}

# MAIN
# tclsh tools/geometry.tcl [-v] DIRECTORY, with DIRECTORY/CELL_flat.mag and
# .ext flattened and extracted by tools/geometry_extract.tcl. A line for each
# miss, and with -v for each measurement that passes too.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set verbose 0
    set sweep_file [file join $root cells sweep.tcl]
    set arguments $argv
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        if {$option eq "-v"} {
            set verbose 1
        } elseif {$option eq "--sweep" && [llength $arguments]} {
            set arguments [lassign $arguments sweep_file]
        } else {
            set arguments {}
            break
        }
    }
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh tools/geometry.tcl \[-v\] \[--sweep FILE\] DIRECTORY"
        exit 2
    }
    set directory [lindex $arguments 0]
    if {![file isdirectory $directory]} {
        puts "geometry: the folder $directory is missing, tools/geometry_extract.tcl writes it"
        exit 1
    }
    if {![llength [glob -nocomplain -directory $directory *_flat.mag]]} {
        puts "geometry: the folder $directory holds no flattened layout, tools/geometry_extract.tcl writes them"
        exit 1
    }
    if {![file readable $sweep_file]} {
        puts "geometry: the sweep $sweep_file is missing"
        exit 1
    }
    source $sweep_file
    set failures 0
    set cells 0
    foreach {cell primitive parameters} $sweep {
        incr cells
        set results [geometry::check_cell $cell $primitive $parameters \
            [file join $directory ${cell}_flat.mag] [file join $directory ${cell}_flat.ext]]
        foreach result $results {
            lassign $result status message
            if {$status ne "pass" || $verbose} {
                puts "[string toupper $status] $message"
            }
            if {$status ne "pass"} {
                incr failures
            }
        }
    }
    if {$failures} {
        puts "geometry: $failures misses in $cells cells"
        exit 1
    }
    puts "geometry: $cells cells clean"
}
