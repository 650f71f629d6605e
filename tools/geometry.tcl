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
    set sizes [dict create]
    while {[llength $rest] && [string match *=* [lindex $rest 0]]} {
        lassign [split [lindex $rest 0] =] key value
        dict set sizes $key $value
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
    return [dict create model $model x $x y $y class [lindex $line 1] sizes $sizes substrate [list [lindex $rest 0]] \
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

# The area of rects as few rects. The plane is cut at every bottom and top
# edge, the spans that rects cover in each strip are joined, and strips with
# the same spans are stacked. A contacted tap is thousands of tiles, whose
# edges would otherwise cut the hole search and the subtraction into a fine
# grid.
proc geometry::merged {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set strip [dict create]
    foreach y $ys index [lsearch -all $ys *] {
        dict set strip $y $index
    }
    array set spans {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set j [dict get $strip $y1]} {$j < [dict get $strip $y2]} {incr j} {
            lappend spans($j) [list $x1 $x2]
        }
    }

    # Joined spans of each strip, stacked on the strip below where they match
    set result {}
    set open {}
    set open_spans {}
    for {set j 0} {$j < [llength $ys] - 1} {incr j} {
        set joined {}
        if {[info exists spans($j)]} {
            foreach span [lsort -integer -index 0 $spans($j)] {
                lassign $span x1 x2
                if {[llength $joined] && $x1 <= [lindex $joined end 1]} {
                    lset joined end 1 [expr {max([lindex $joined end 1], $x2)}]
                } else {
                    lappend joined $span
                }
            }
        }
        set y1 [lindex $ys $j]
        set y2 [lindex $ys $j+1]
        if {$joined eq $open_spans} {
            set open [lmap rect $open {lreplace $rect 3 3 $y2}]
            continue
        }
        lappend result {*}$open
        set open [lmap span $joined {list [lindex $span 0] $y1 [lindex $span 1] $y2}]
        set open_spans $joined
    }
    lappend result {*}$open
    return $result
}

# Holes of one shape on the grid of its own edges: a dict of the edge lists
# and, for each hole, the set of grid cells it covers
proc geometry::holes {rects} {
    set rects [merged $rects]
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

proc geometry::compare_bottom {a b} {
    return [expr {[lindex [dict get $a rect] 1] - [lindex [dict get $b rect] 1]}]
}

proc geometry::compare_x {a b} {
    return [expr {[lindex [dict get $a centre] 0] < [lindex [dict get $b centre] 0] ? -1 : 1}]
}

# ROWS AND GROUPS
# Each device of a row or group as a dict of its drain net, unit count, gate
# and source nets and whether it is matched, matched devices first
proc geometry::device_plan {primitive parameters} {
    foreach key {units gates sources beside rows} {
        if {[dict exists $parameters $key] && ![string is list [dict get $parameters $key]]} {
            error "$primitive parameter $key '[dict get $parameters $key]' is not a list"
        }
    }
    if {![dict exists $parameters units]} {
        error "$primitive parameters have no units"
    }
    set matched [dict get $parameters units]
    set beside {}
    if {[dict exists $parameters beside]} {
        if {$primitive eq "row"} {
            error "a row has no devices beside, its parameters give beside '[dict get $parameters beside]'"
        }
        set beside [dict get $parameters beside]
    }
    set counts [concat $matched $beside]
    if {![llength $matched]} {
        error "$primitive parameters give no units"
    }
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "$primitive units '$matched' and beside '$beside' hold '$count', which is no positive count"
        }
    }
    foreach key {gates sources} {
        set $key [lrepeat [llength $counts] 1]
        if {[dict exists $parameters $key]} {
            set $key [dict get $parameters $key]
            if {[llength [set $key]] != [llength $counts]} {
                error "$primitive $key '[set $key]' give [llength [set $key]] numbers for [llength $counts] devices"
            }
            foreach number [set $key] {
                if {![string is integer -strict $number] || $number < 1} {
                    error "$primitive $key '[set $key]' hold '$number', which is no net number"
                }
            }
        }
    }
    set plan {}
    foreach count $counts gate $gates source $sources index [lsearch -all $counts *] {
        lappend plan [dict create net D[expr {$index + 1}] count $count gate G$gate source S$source \
            matched [expr {$index < [llength $matched]}]]
    }
    return $plan
}

# Rows a group's parameters call for, at least two
proc geometry::group_rows {parameters} {
    if {![dict exists $parameters rows]} {
        error "group parameters have no rows"
    }
    set rows [dict get $parameters rows]
    if {![string is integer -strict $rows] || $rows < 2} {
        error "group rows '$rows' is not a count of two or more"
    }
    return $rows
}

proc geometry::where {unit} {
    lassign [dict get $unit centre] x y
    return "[um $x] [um $y] um"
}

# Units by the drain net D1, D2.. among their diffusions. A unit on none is
# a dummy or a stray, and a unit on two is a stray.
proc geometry::by_drain {units} {
    set devices [dict create]
    set others {}
    set strays {}
    foreach unit $units {
        set drains [lsort -unique [lsearch -all -inline -regexp [dict get $unit diffusions] {^D[1-9][0-9]*$}]]
        switch -- [llength $drains] {
            0 {lappend others $unit}
            1 {dict lappend devices [lindex $drains 0] $unit}
            default {lappend strays $unit}
        }
    }
    return [list $devices $others $strays]
}

# Counts, gates and sources of every device, and no unit that the plan leaves out
proc geometry::check_devices {cell plan devices others strays} {
    set results {}
    set nets {}
    foreach device $plan {
        set net [dict get $device net]
        lappend nets $net
        set members [expr {[dict exists $devices $net] ? [dict get $devices $net] : {}}]
        lappend results {*}[count_check $cell $net $members [dict get $device count]]
        if {![llength $members]} {
            continue
        }
        set gates [lsort -unique [lmap unit $members {lindex [dict get $unit gate] 0}]]
        if {$gates ne [list [dict get $device gate]]} {
            lappend results [list fail "$cell: device $net has its gates on [join $gates {, }], its parameters call for [dict get $device gate]"]
        }
        set sources {}
        foreach unit $members {
            set other [lsearch -all -inline -not -exact [dict get $unit diffusions] $net]
            lappend sources {*}[expr {[llength $other] ? $other : $net}]
        }
        set sources [lsort -unique $sources]
        if {$sources ne [list [dict get $device source]]} {
            lappend results [list fail "$cell: device $net has its sources on [join $sources {, }], its parameters call for [dict get $device source]"]
        }
    }
    foreach net [lsort -dictionary [dict keys $devices]] {
        if {$net ni $nets} {
            lappend results [list fail "$cell: [llength [dict get $devices $net]] units drain into $net, a device that its parameters do not call for"]
        }
    }
    foreach unit $strays {
        lappend results [list fail "$cell: the unit at [where $unit] joins the drains [join [lsort -unique [dict get $unit diffusions]] { and }]"]
    }
    foreach unit $others {
        set nets_of [lsort -unique [concat [dict get $unit gate] [dict get $unit diffusions]]]
        if {[dict get $unit dummy]} {
            if {$nets_of ne "B"} {
                lappend results [list fail "$cell: the dummy at [where $unit] is on $nets_of, not on the bulk net B"]
            }
        } else {
            lappend results [list fail "$cell: the unit at [where $unit] with its gate on [dict get $unit gate] and diffusions on [join [lsort -unique [dict get $unit diffusions]] { and }] is neither a device nor a dummy"]
        }
    }
    if {![llength $results]} {
        set counts [lmap device $plan {dict get $device count}]
        lappend results [list pass "$cell: [llength $plan] devices of [join $counts {, }] units with their gates and sources on the numbered nets"]
    }
    return $results
}

# Every matched device's centroid at the centre of the matched units' span,
# in x for a row and in x and y for a group, reported by its worst device
proc geometry::check_centroids {cell primitive plan devices} {
    variable unit_nm
    set matched {}
    foreach device $plan {
        set net [dict get $device net]
        if {[dict get $device matched] && [dict exists $devices $net]} {
            lappend matched $net [dict get $devices $net]
        }
    }
    if {![llength $matched]} {
        return [list [list fail "$cell: no matched device to take a centroid of"]]
    }
    lassign [bbox [concat {*}[lmap {net members} $matched {lmap unit $members {dict get $unit rect}}]]] x1 y1 x2 y2
    set centre_x [expr {($x1 + $x2) / 2.0}]
    set centre_y [expr {($y1 + $y2) / 2.0}]
    set worst ""
    set worst_size -1
    set off {}
    foreach {net members} $matched {
        lassign [centroid $members] x y
        set dx [expr {$x - $centre_x}]
        set dy [expr {$primitive eq "row" ? 0.0 : $y - $centre_y}]
        set size [expr {max(abs($dx), abs($dy))}]
        if {$size >= 1} {
            lappend off $net
        }
        if {$size > $worst_size} {
            set worst_size $size
            set worst [list $net $dx $dy]
        }
    }
    lassign $worst net dx dy
    if {$primitive eq "row"} {
        set text "centroids of [expr {[llength $matched] / 2}] devices against the centre [um $centre_x] um, the worst $net [format "offset %.1f nm in x" [expr {$dx * $unit_nm}]]"
    } else {
        set text "centroids of [expr {[llength $matched] / 2}] devices against the centre [um $centre_x] [um $centre_y] um, the worst $net [offset_text $dx $dy]"
    }
    if {[llength $off]} {
        return [list [list fail "$cell: $primitive off centroid, $text, with [join $off {, }] one database unit or more off"]]
    }
    return [list [list pass "$cell: $text"]]
}

# Rows of units whose gates overlap in y, bottom row first, so that a unit
# moved up or down stays in its row. Each row comes with its bottom and its
# units from the left as a pattern: M a matched unit, N a unit beside, D any
# other.
proc geometry::unit_rows {plan devices units} {
    set roles [dict create]
    foreach device $plan {
        set net [dict get $device net]
        if {[dict exists $devices $net]} {
            dict set roles $net [expr {[dict get $device matched] ? "M" : "N"}]
        }
    }
    set by_row {}
    set top {}
    foreach unit [lsort -command compare_bottom $units] {
        lassign [dict get $unit rect] x1 y1 x2 y2
        if {$top eq "" || $y1 >= $top} {
            lappend by_row $y1 {}
            set top $y2
        }
        lset by_row end [concat [lindex $by_row end] [list $unit]]
        set top [expr {max($top, $y2)}]
    }
    set rows {}
    foreach {y members} $by_row {
        set pattern ""
        foreach unit [lsort -command compare_x $members] {
            set role D
            foreach net [dict get $unit diffusions] {
                if {[dict exists $roles $net]} {
                    set role [dict get $roles $net]
                }
            }
            append pattern $role
        }
        lappend rows $y $pattern
    }
    return $rows
}

# A dummy at both ends of every row, none among the matched units, and one
# between them and the units beside
proc geometry::check_row_ends {cell expected_rows plan devices units} {
    set rows [unit_rows $plan $devices $units]
    set count [expr {[llength $rows] / 2}]
    if {$count != $expected_rows} {
        return [list [list fail "$cell: units stand in $count rows, its parameters call for $expected_rows"]]
    }
    set beside [llength [lsearch -all -exact [lmap device $plan {dict get $device matched}] 0]]
    set results {}
    set lengths {}
    foreach {y pattern} $rows {
        lappend lengths [string length $pattern]
        if {$beside} {
            set wanted {^DM+D+[ND]*D$}
            set text "a dummy, the matched units, a dummy, the units beside and a dummy"
        } else {
            set wanted {^DM+D$}
            set text "a dummy, the matched units and a dummy"
        }
        if {![regexp $wanted $pattern]} {
            lappend results [list fail "$cell: row at [um $y] um reads $pattern from the left, where M is a matched unit, N one beside and D a dummy, not $text"]
        }
    }
    if {[llength [lsort -unique $lengths]] != 1} {
        lappend results [list fail "$cell: rows of [join $lengths {, }] units, not of one length"]
    }
    if {![llength $results]} {
        if {$count == 1} {
            set text "$cell: the row of [lindex $lengths 0] units has a dummy at both ends"
        } else {
            set text "$cell: $count rows of [lindex $lengths 0] units, each with a dummy at both ends"
        }
        if {$beside} {
            append text " and between the matched units and those beside"
        }
        lappend results [list pass $text]
    }
    return $results
}

proc geometry::check_row {cell parameters units} {
    set plan [device_plan row $parameters]
    return [check_arranged $cell row $parameters 1 $plan $units]
}

proc geometry::check_group {cell parameters units} {
    set rows [group_rows $parameters]
    set plan [device_plan group $parameters]
    return [check_arranged $cell group $parameters $rows $plan $units]
}

# Every unit, dummies included, of the parameters' device type, w and l, as
# Magic's extraction measures them
proc geometry::check_unit_size {cell primitive parameters units} {
    variable unit_nm
    set type [expr {[dict exists $parameters type] ? [dict get $parameters type] : "nfet_01v8"}]
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$primitive parameters have no $key"
        }
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$primitive $key '$value' is no size in um"
        }
        set wanted($key) [expr {round($value * 1000.0 / $unit_nm)}]
    }
    set unit_text "sky130_fd_pr__$type units of w [dict get $parameters w] and l [dict get $parameters l] um"
    set odd {}
    foreach unit $units {
        set sizes [dict get $unit sizes]
        if {[dict get $unit model] ne "sky130_fd_pr__$type" ||
                ![dict exists $sizes w] || ![dict exists $sizes l] ||
                [dict get $sizes w] != $wanted(w) || [dict get $sizes l] != $wanted(l)} {
            lappend odd $unit
        }
    }
    if {[llength $odd]} {
        set first [lindex $odd 0]
        set sizes [dict get $first sizes]
        set size {}
        foreach key {w l} {
            lappend size [if {[dict exists $sizes $key]} {um [dict get $sizes $key]} else {string cat none}]
        }
        return [list [list fail "$cell: [llength $odd] of [llength $units] units are not $unit_text, the first at [where $first] is [dict get $first model] of w [lindex $size 0] and l [lindex $size 1] um"]]
    }
    return [list [list pass "$cell: all [llength $units] units are $unit_text"]]
}

proc geometry::check_arranged {cell primitive parameters rows plan units} {
    lassign [by_drain $units] devices others strays
    set results [check_unit_size $cell $primitive $parameters $units]
    lappend results {*}[check_devices $cell $plan $devices $others $strays]
    lappend results {*}[check_centroids $cell $primitive $plan $devices]
    lappend results {*}[check_row_ends $cell $rows $plan $devices $units]
    return $results
}

# P+ DUMMIES
# A pfet dummy's diffusion must be on its well's net, the substrate terminal
# of the extraction, or it forward-biases into the well (finding 22). A unit
# is taken as a dummy when its diffusions share a net or its gate is on its
# well, so that a dummy tied away from the well by one terminal is judged too.
proc geometry::check_pdummies {cell units} {
    set results {}
    set judged 0
    foreach unit $units {
        if {![string match *pfet* [dict get $unit model]]} {
            continue
        }
        set well [lindex [dict get $unit substrate] 0]
        set diffusions [lsort -unique [dict get $unit diffusions]]
        if {[llength $diffusions] != 1 && [lindex [dict get $unit gate] 0] ne $well} {
            continue
        }
        incr judged
        set foreign [lsearch -all -inline -not -exact $diffusions $well]
        if {[llength $foreign]} {
            lappend results [list fail "$cell: p+ dummy at [where $unit] has its diffusion on [join $foreign { and }], not on its well's net $well"]
        }
    }
    if {$judged && ![llength $results]} {
        lappend results [list pass "$cell: $judged p+ dummies with their diffusion on their well's net"]
    }
    return $results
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
                set on_tap [shapes_on $all [merged $tap]]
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
    set left [merged $rects]
    set cover [merged $cover]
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
        pair - mirror - row - group - mos_switch - moscap {
            set type [expr {[dict exists $parameters type] ? [dict get $parameters type] : "nfet_01v8"}]
            return [expr {[string match pfet* $type] ? {ntap 1 ptap 1} : {ptap 1}}]
        }
        gate {
            if {[dict exists $parameters kind] && [dict get $parameters kind] eq "stack"} {
                set type [expr {[dict exists $parameters type] ? [dict get $parameters type] : "pfet_01v8"}]
                return [expr {[string match pfet* $type] ? {ntap 1 ptap 1} : {ptap 1}}]
            }
            return {ntap 1 ptap 1}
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
                row {
                    lappend results {*}[check_row $cell $parameters $units]
                }
                group {
                    lappend results {*}[check_group $cell $parameters $units]
                }
            }
            # A logic gate's p-tap ring holds its nfets and its n-well ring its pfets
            set contents {}
            if {$primitive eq "gate" && [dict get $parameters kind] ne "stack"} {
                set contents [dict create \
                    ptap [lmap unit $units {expr {[string match *nfet* [dict get $unit model]] ? $unit : [continue]}}] \
                    ntap [lmap unit $units {expr {[string match *pfet* [dict get $unit model]] ? $unit : [continue]}}]]
            }
            lappend results {*}[check_rings $cell $expected $layers $units $contents]
            lappend results {*}[check_pdummies $cell $units]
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
