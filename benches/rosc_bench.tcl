set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval rosc_bench {
    variable here [file dirname [file normalize [info script]]]
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
    variable target 32768.0

    # Supply ramp, run length, solver options and load on CLK. The slow
    # ramp of the long form takes the fine solver too. At reltol 1e-3 and
    # with signoff's start-up file, sf_hl at -40 C took X to 2.97 V against a
    # supply of 1.27 V during a latch turn and slowed CLK to a stop.
    # Keep abstol at 100 fA. At ngspice's 1 pA the latch inputs of four
    # 0.42/4 units took 1 us steps across the trip and turned the latch with
    # A1 at 0.03 V, the ramp 30 to 110 mV short of its trip.
    variable ramp 10e-6
    variable fine {{reltol=1e-5 abstol=1e-13} step 1e-6}
    variable load 50e-15
    variable lengths {startup 1e-3 reference 400e-6}

    # The short start-up form runs until three periods agree, within the
    # startup length and this count of rises
    variable settling {tolerance 1e-3 rise_limit 30}

    # The calibration's start, its settled readings and its bounds. Two
    # periods that agree to 1e-4 hold the TC code to a quarter of a code in
    # the ngspice view and to a twentieth in the card view.
    variable calibration {
        trim_temperature 27 tolerance 1e-4 reading_limit 8 chunk_limit 40 search_limit 16 stop 40e-3
        state_length 60e-6 state_margin 0.1 change_delay 200e-9
    }

    # The start state's power-up needs only a guess of each node
    variable coarse reltol=1e-3

    # Nets of gt_rosc that a fresh start holds during its operating point,
    # both ramps discharged and Q low. The extracted block must keep these
    # names as labels in its top cell.
    variable start_state {int1 0 int2 0 q 0}
}

# ENVIRONMENT
proc rosc_bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "rosc_bench: $name is not set, the bench runs under signoff"
    }
    return $::env($name)
}

# PARAMETERS
proc rosc_bench::parameters {root} {
    set path [file join $root blocks gt_rosc parameters.tcl]
    if {![file readable $path]} {
        error "rosc_bench: $path is missing"
    }

    # Clear what an earlier file left, so that a file that sets nothing is not read as that one
    if {[namespace exists ::rosc_bench::loaded]} {
        namespace delete ::rosc_bench::loaded
    }
    if {[catch {namespace eval ::rosc_bench::loaded [list source $path]} message]} {
        error "rosc_bench: $path cannot be read: $message"
    }
    if {![info exists ::rosc_bench::loaded::gt_rosc]} {
        error "rosc_bench: $path sets no gt_rosc"
    }
    return $::rosc_bench::loaded::gt_rosc
}

# TCTRIM and CTRIM that the analysis predicts for a corner in a view. A
# mismatch sample takes its corner's codes.
proc rosc_bench::codes {rosc corner view} {
    if {![dict exists $rosc codes $corner $view]} {
        error "rosc_bench: parameters.tcl has no $view codes for corner $corner"
    }
    set codes [dict get $rosc codes $corner $view]
    return [list [dict get $codes tctrim] [dict get $codes ctrim]]
}

# DECK
# One transient of the block with its codes tied to the supply or to VSS,
# writing CLK and the supply current to NAME.data. With trapezoidal steps or
# ngspice's default reltol the period wanders by 0.2 % from cycle to cycle,
# and at reltol 3e-5 a step once flipped the latch for one nanosecond and
# discharged a ramp. Gear and a reltol of 1e-5 hold the period within 0.01 %.
proc rosc_bench::deck_text {name rosc codes supply temperature length {settled_supply {}}} {
    variable fine
    variable load
    lassign $fine tolerance - step
    lassign $codes tctrim ctrim
    lassign $supply shape
    set bits [dict get $rosc capacitor bits]
    set pairs [dict get $rosc resistor pairs]
    set lines [list "* gt_rosc $name" \
        ".include \"[setting SIGNOFF_HEADER]\"" ".include \"[setting SIGNOFF_NETLIST]\"" \
        ".option method=gear $tolerance" "vvdd vdd 0 $shape"]

    # Code inputs follow the supply, so that none sits above it during the ramp
    set ports {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports ctrim$bit
        lappend lines [expr {($ctrim >> $bit) & 1 ? "ectrim$bit ctrim$bit 0 vdd 0 1" : "vctrim$bit ctrim$bit 0 0"}]
    }
    for {set bit [expr {$pairs - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports tctrim$bit
        lappend lines [expr {($tctrim >> $bit) & 1 ? "etctrim$bit tctrim$bit 0 vdd 0 1" : "vtctrim$bit tctrim$bit 0 0"}]
    }
    lappend lines "xdut vdd 0 clk [join $ports] gt_rosc" "cload clk 0 $load"
    lappend lines ".control" "set num_threads=1" "option temp=$temperature"
    if {$settled_supply ne ""} {
        lappend lines {*}[settled_run $settled_supply $length $step]
    } else {
        lappend lines "tran 1u $length 0 $step"
    }
    lappend lines "wrdata $name.data v(clk) i(vvdd)" ".endc" ".end"
    return [join $lines \n]
}

# A transient that ends once three periods of CLK in a row agree within the
# settling tolerance and five rises are in, each rise found by a stop on the
# level of CLK. The run pauses after its first step so that the loop can set
# the first stop. The length bounds the run, as does a count of rises, and a
# run that reaches either is an error.
proc rosc_bench::settled_run {supply length step} {
    variable settling
    dict with settling {}
    set half [expr {$supply / 2.0}]
    return [list "let half = $half" "let rises = 0" "let sense = 1" "let after = 0" "let start = 0" \
        "let period = 0" "let previous = 0" "let agreed = 0" "let edge_time = 0" \
        "stop after 2" "tran 1u $length 0 $step" \
        "dowhile (agreed < 2) | (rises < 5)" \
        "  delete all" \
        "  if sense = 1" "    stop when v(clk) > $half" "  else" "    stop when v(clk) < $half" "  end" \
        "  resume" \
        "  if time\[length(time) - 1\] >= $length" \
        "    echo \"startup: CLK did not settle in [format %g $length] s\"" "    quit 1" "  end" \
        "  if sense = 1" \
        "    meas tran edge_time when v(clk)=$half rise=1 td=\$&after" \
        "    let rises = rises + 1" \
        "    if rises > 1" \
        "      let period = edge_time - start" \
        "      if previous > 0" \
        "        if abs(period / previous - 1) < $tolerance" \
        "          let agreed = agreed + 1" \
        "        else" \
        "          let agreed = 0" \
        "        end" \
        "      end" \
        "      let previous = period" \
        "    end" \
        "    let start = edge_time" \
        "    if rises >= $rise_limit" \
        "      echo \"startup: CLK did not settle in $rise_limit rises\"" "      quit 1" "    end" \
        "  end" \
        "  let after = time\[length(time) - 1\]" \
        "  let sense = 1 - sense" \
        "end"]
}

# Write a deck into the run folder, clear what an earlier run of it left and
# run ngspice on one thread. Returns 1 where ngspice failed.
proc rosc_bench::run_deck {name text} {
    set folder [setting SIGNOFF_DIR]
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    file delete {*}[lmap suffix {log data raw} {file join $folder $name.$suffix}]
    return [catch {exec env OMP_NUM_THREADS=1 sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"}]
}

# Run a deck in the run folder and read its CLK and supply current
proc rosc_bench::simulate {name text} {
    set folder [setting SIGNOFF_DIR]
    if {[run_deck $name $text]} {
        error "rosc_bench: ngspice failed on $name, see [file join $folder $name.log]"
    }
    return [read_waveform [file join $folder $name.data]]
}

# Columns time, CLK, time, supply current, as three lists
proc rosc_bench::read_waveform {path} {
    variable number
    if {![file readable $path]} {
        error "rosc_bench: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set times {}
    set clock {}
    set current {}
    set index 0
    foreach line [split [string trim $text] \n] {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || [llength [lmap word $words {expr {[regexp $number $word] ? [continue] : $word}}]]} {
            error "rosc_bench: $path line $index cannot be read: '$line'"
        }
        lappend times [lindex $words 0]
        lappend clock [lindex $words 1]
        lappend current [lindex $words 3]
    }
    if {[llength $times] < 2} {
        error "rosc_bench: $path holds no waveform"
    }
    return [list $times $clock $current]
}

# WAVEFORM
# Times at which CLK crosses half the supply, rising or falling, interpolated
proc rosc_bench::edges {times clock level sense} {
    set edges {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $clock 0 end-1] v1 [lrange $clock 1 end] {
        set crossed [expr {$sense eq "rise" ? $v0 < $level && $v1 >= $level : $v0 > $level && $v1 <= $level}]
        if {$crossed} {
            lappend edges [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return $edges
}

# Charge drawn from the supply between two times, by the trapezoid rule
proc rosc_bench::charge {times current start end} {
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $end)}]
        if {$b <= $a} {
            continue
        }
        set ia [expr {$i0 + ($i1 - $i0) * ($a - $t0) / ($t1 - $t0)}]
        set ib [expr {$i0 + ($i1 - $i0) * ($b - $t0) / ($t1 - $t0)}]
        set total [expr {$total + ($ia + $ib) / 2.0 * ($b - $a)}]
    }
    return [expr {-$total}]
}

# Frequency, supply current and duty over the last two whole periods
proc rosc_bench::steady {waveform supply} {
    lassign $waveform times clock current
    set level [expr {$supply / 2.0}]
    set rises [edges $times $clock $level rise]
    set falls [edges $times $clock $level fall]
    if {[llength $rises] < 4} {
        error "rosc_bench: CLK rose only [llength $rises] times, too few for a period"
    }
    set start [lindex $rises end-2]
    set end [lindex $rises end]
    set period [expr {($end - $start) / 2.0}]
    set high 0.0
    foreach rise [lrange $rises end-2 end-1] {
        set after [lmap fall $falls {expr {$fall > $rise ? $fall : [continue]}}]
        if {![llength $after]} {
            error "rosc_bench: CLK did not fall after its rise at $rise s"
        }
        set high [expr {$high + [lindex $after 0] - $rise}]
    }
    return [dict create frequency [expr {1.0 / $period}] \
        current [expr {[charge $times $current $start $end] / ($end - $start)}] \
        duty [expr {100.0 * $high / ($end - $start)}] rises $rises]
}

# End of the first period within the tolerance of the final one, which is
# the mean of the last two. A CLK that never settles is an error.
proc rosc_bench::settle {rises tolerance} {
    if {[llength $rises] < 5} {
        error "rosc_bench: CLK rose only [llength $rises] times, it never reached its final period"
    }
    set final [expr {([lindex $rises end] - [lindex $rises end-2]) / 2.0}]
    foreach first [lrange $rises 0 end-3] second [lrange $rises 1 end-2] {
        set period [expr {$second - $first}]
        if {abs($period / $final - 1.0) <= $tolerance} {
            return $second
        }
    }
    error "rosc_bench: no period before the last two came within [expr {100 * $tolerance}] % of the final one"
}

# CALIBRATION
# The block with its codes set through two sources and decoded bit by bit, so
# that the control code changes a code with one alter. The supply source is
# given by the caller. No node may share a name with a vector of the control
# code, which would read the node's waveform.
proc rosc_bench::coded_block {name rosc tolerance supply} {
    variable load
    set bits [dict get $rosc capacitor bits]
    set pairs [dict get $rosc resistor pairs]
    set lines [list "* gt_rosc $name" \
        ".include \"[setting SIGNOFF_HEADER]\"" ".include \"[setting SIGNOFF_NETLIST]\"" \
        ".option method=gear $tolerance" "vvdd vdd 0 $supply" \
        "vtcode tctrim_level 0 dc 0" "vccode ctrim_level 0 dc 0"]

    # Bit k of a code is floor(code / 2^k) less twice floor(code / 2^(k+1))
    set ports {}
    foreach {prefix source count} [list ctrim ctrim_level $bits tctrim tctrim_level $pairs] {
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            lappend ports $prefix$bit
            lappend lines "b$prefix$bit $prefix$bit 0 v = v(vdd) * (floor(v($source) / [expr {1 << $bit}] + 0.001)\
                - 2 * floor(v($source) / [expr {2 << $bit}] + 0.001))"
        }
    }
    lappend lines "xdut vdd 0 clk [join $ports] gt_rosc" "cload clk 0 $load"
    return $lines
}

# The two TC codes of the calibration's readings, from the analysis
proc rosc_bench::calibration_codes {rosc} {
    if {![dict exists $rosc calibration_codes]} {
        error "rosc_bench: parameters.tcl has no calibration_codes"
    }
    return [dict get $rosc calibration_codes]
}

# START STATE
# A short power-up of the block from 0 V, where every node starts at zero and
# no operating point is solved, with the nets of start_state held by sources
# as the calibration's operating points hold them. The block then only
# settles its bias and never turns its latch, so the coarse solver cannot
# step into a false state. Its last node voltages become the calibration's
# node sets. It runs at the calibration's low temperature, where the
# operating point is hardest.
proc rosc_bench::state_deck {name rosc supply temperature} {
    variable calibration
    variable coarse
    variable ramp
    variable start_state
    lassign [calibration_codes $rosc] first
    set bits [dict get $rosc capacitor bits]
    set length [dict get $calibration state_length]
    set lines [coded_block $name $rosc $coarse "pwl(0 0 $ramp $supply)"]
    foreach {net level} $start_state {
        lappend lines "vhold_$net xdut.$net 0 dc $level"
    }
    lappend lines ".control" "set num_threads=1" "set filetype=ascii" "alter vtcode dc = $first" \
        "alter vccode dc = [expr {1 << ($bits - 1)}]" "option temp = $temperature" \
        "tran 1e-6 $length [format %g [expr {$length - 1e-6}]] 1e-6 uic" "write $name.raw" ".endc" ".end"
    return [join $lines \n]
}

# Node voltages of the block at the last point of an ASCII raw file. A node
# outside the supply by more than the margin means a false state, such as the
# one in which a res_xhigh_po body sits at megavolts.
proc rosc_bench::read_state {path supply} {
    variable calibration
    variable number
    if {![file readable $path]} {
        error "rosc_bench: $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set names {}
    set values {}
    set part header
    set index 0
    foreach line $lines {
        incr index
        if {$part eq "header"} {
            if {$line eq "Variables:"} {
                set part variables
            }
        } elseif {$part eq "variables"} {
            if {$line eq "Values:"} {
                set part values
                continue
            }
            lappend names [lindex $line 1]
        } elseif {[string trim $line] ne ""} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] == 2} {
                set values {}
                set words [lrange $words 1 end]
            }
            if {[llength $words] != 1 || ![regexp $number [lindex $words 0]]} {
                error "rosc_bench: $path line $index cannot be read: '$line'"
            }
            lappend values [lindex $words 0]
        }
    }
    if {![llength $names] || [llength $values] != [llength $names]} {
        error "rosc_bench: $path holds no whole point"
    }
    set margin [dict get $calibration state_margin]
    set state {}
    foreach name $names value $values {
        if {[regexp {^v\((xdut\.[^)]+)\)$} $name -> node]} {
            if {$value < -$margin || $value > $supply + $margin} {
                error "rosc_bench: $path holds $node at $value V, outside 0 to $supply V by more than $margin V"
            }
            lappend state $node $value
        }
    }
    if {![llength $state]} {
        error "rosc_bench: $path holds no node of the block"
    }
    return $state
}

# CALIBRATION
# The tester's calibration, benches/rosc_calibration.ctl, in a deck of the
# coded block. Each fresh start solves its operating point from the start
# state's node sets, with the nets of start_state held.
proc rosc_bench::calibration_deck {name rosc options {state {}}} {
    variable here
    variable calibration
    variable fine
    variable start_state
    variable target
    set supply [dict get $options supply]
    set bits [dict get $rosc capacitor bits]
    set pairs [dict get $rosc resistor pairs]
    lassign [calibration_codes $rosc] first second
    lassign [dict get $options temperatures] low high
    set points [dict get $options points]
    if {[llength $points] % 2} {
        error "rosc_bench: the points of $name are not pairs of temperature and supply"
    }
    set lines [coded_block $name $rosc [lindex $fine 0] "dc $supply"]
    lappend lines ".ic [join [lmap {net level} $start_state {string cat "v(xdut.$net)=$level"}]]"
    foreach {node level} $state {
        lappend lines ".nodeset v($node)=$level"
    }

    # Inputs of the control code, made before any analysis
    set count [expr {[llength $points] / 2}]
    lappend lines ".control" "set num_threads=1" "set numdgt=10" "save v(clk) i(vvdd)"
    foreach {key value} [list target $target supply $supply low_temperature $low high_temperature $high \
            trim_temperature [dict get $calibration trim_temperature] tc_first $first tc_second $second \
            tc_top [expr {(1 << $pairs) - 1}] ctrim_top [expr {(1 << $bits) - 1}] ctrim_start [expr {1 << ($bits - 1)}] \
            tolerance [dict get $calibration tolerance] change_delay [dict get $calibration change_delay] \
            reading_limit [dict get $calibration reading_limit] chunk_limit [dict get $calibration chunk_limit] \
            search_limit [dict get $calibration search_limit] ctrim_offset [dict get $rosc capacitor base] \
            tstep [lindex $fine 2] tstop [dict get $calibration stop] sweep [dict get $options sweep] point_count $count] {
        lappend lines "let $key = $value"
    }
    foreach {vector offset} {point_temperature 0 point_supply 1} {
        # ngspice will not index a vector of one element
        lappend lines "let $vector = vector([expr {max(2, $count)}]) * 0"
        foreach {temperature level} $points index [lsearch -all $points *] {
            if {$index % 2 == 0} {
                lappend lines "let $vector\[[expr {$index / 2}]\] = [lindex $points [expr {$index + $offset}]]"
            }
        }
    }
    set path [file join $here rosc_calibration.ctl]
    if {![file readable $path]} {
        error "rosc_bench: $path is missing"
    }
    set channel [open $path]
    lappend lines [string trimright [read $channel] \n] ".endc" ".end"
    close $channel
    return [join $lines \n]
}

# Run a calibration deck in the run folder and read it. Every measure runs
# after its edge has passed, so any error that ngspice prints voids the run.
proc rosc_bench::calibrate {name rosc options} {
    set folder [setting SIGNOFF_DIR]
    set state ${name}_state
    if {[run_deck $state [state_deck $state $rosc [dict get $options supply] [lindex [dict get $options temperatures] 0]]]} {
        error "rosc_bench: ngspice failed on $state, see [file join $folder $state.log]"
    }
    set status [run_deck $name [calibration_deck $name $rosc $options \
        [read_state [file join $folder $state.raw] [dict get $options supply]]]]
    set log [file join $folder $name.log]
    if {![file readable $log]} {
        error "rosc_bench: ngspice left no log for $name"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set stops [lsearch -all -inline -regexp [split $text \n] {^calibration: }]
    if {$status} {
        error "rosc_bench: the calibration of $name failed[expr {[llength $stops] ? ": [join $stops {; }]" : ""}], see $log"
    }
    return [read_calibration $text $log]
}

# Readings, codes and notes of a calibration's log
proc rosc_bench::read_calibration {text log} {
    variable number
    set readings {}
    set results [dict create]
    set notes {}
    set reading {}
    set index 0
    set pattern {^calibration reading (\d+): stage (\d+), (\S+) C, (\S+) V, TCTRIM (\d+), CTRIM (\d+)$}
    foreach line [split $text \n] {
        incr index
        set line [string trim $line]
        if {[regexp $pattern $line -> pass stage temperature supply tctrim ctrim]} {
            if {$reading ne "" && [dict size $reading] != 9} {
                error "rosc_bench: $log line $index starts a reading before the last one was whole"
            }
            set reading [dict create pass $pass stage $stage temperature $temperature supply $supply \
                tctrim $tctrim ctrim $ctrim]
            continue
        }
        if {[regexp {^(frequency|duty|current|tctrim_code|ctrim_code|trimmed_reading|calibration_runs|tc_exact|tc_clamped)\s*=\s*(\S+)$} \
                $line -> key value]} {
            if {![regexp $number $value] || abs(double($value)) == Inf} {
                error "rosc_bench: $log line $index gives $key no finite number: '$line'"
            }
            if {$key eq "frequency" && $value <= 0} {
                error "rosc_bench: $log line $index gives a frequency of $value Hz: '$line'"
            }
            if {$key in {frequency duty current}} {
                if {$reading eq "" || [dict exists $reading $key]} {
                    error "rosc_bench: $log line $index gives a $key outside a reading"
                }
                dict set reading $key $value
                if {[dict size $reading] == 9} {
                    lappend readings $reading
                }
            } else {
                dict set results $key $value
            }
            continue
        }
        if {[regexp {^calibration: (TC code clamped .*)$} $line -> note]} {
            lappend notes $note
            continue
        }
        if {[regexp {^Error\M} $line]} {
            error "rosc_bench: ngspice stopped short in $log line $index: '$line'"
        }

        # A stop without its breakpoint no longer bounds the run that it was set for
        if {[regexp {^Warning: command 'stop' would set breakpoint in the past} $line]} {
            error "rosc_bench: ngspice dropped a stop in $log line $index: '$line'"
        }
    }
    foreach key {tctrim_code ctrim_code trimmed_reading calibration_runs tc_exact} {
        if {![dict exists $results $key]} {
            error "rosc_bench: $log gives no $key"
        }
    }
    if {![llength $readings] || [dict size [lindex $readings end]] != 9} {
        error "rosc_bench: $log holds no whole reading"
    }
    set result [dict create tctrim [expr {int([dict get $results tctrim_code])}] \
        ctrim [expr {int([dict get $results ctrim_code])}] runs [expr {int([dict get $results calibration_runs])}] \
        exact [dict get $results tc_exact] notes $notes readings $readings]

    # The trimmed part is the search's reading of the chosen codes
    set pass [dict get $results trimmed_reading]
    set found [lmap reading $readings {expr {[dict get $reading pass] == $pass ? $reading : [continue]}}]
    if {[llength $found] != 1 || [dict get [lindex $found 0] stage] != 4 \
            || [dict get [lindex $found 0] tctrim] != [dict get $result tctrim] \
            || [dict get [lindex $found 0] ctrim] != [dict get $result ctrim]} {
        error "rosc_bench: $log names reading $pass as the trimmed part, which is no search reading of the chosen codes"
    }
    dict set result trimmed [lindex $found 0]
    return $result
}

# The readings of one stage of a calibration, in order. A stage that the
# caller needs and that left no reading is an error.
proc rosc_bench::readings {result stage} {
    set found [lmap reading [dict get $result readings] {expr {[dict get $reading stage] == $stage ? $reading : [continue]}}]
    if {![llength $found]} {
        error "rosc_bench: the calibration left no reading of stage $stage"
    }
    return $found
}

# BENCHES
proc rosc_bench::ramp_shape {supply} {
    variable ramp
    return [list "pwl(0 0 $ramp $supply)"]
}

# Form of a bench from the parameter form, 0 where it is not given
proc rosc_bench::form {} {
    if {![info exists ::env(SIGNOFF_FORM)] || $::env(SIGNOFF_FORM) eq ""} {
        return 0
    }
    set form $::env(SIGNOFF_FORM)
    if {![string is double -strict $form] || $form != int($form)} {
        error "rosc_bench: form '$form' is no whole number"
    }
    return [expr {int($form)}]
}

# Short form: the calibration and its trimmed part. Form 1 adds the sweep of
# every CTRIM code, form 2 the readings against the reference.
proc rosc_bench::trim {rosc view} {
    variable target
    set form [form]
    if {$form ni {0 1 2}} {
        error "rosc_bench: the trim bench has no form $form"
    }
    set supply [setting SIGNOFF_VDD]
    set long [expr {$form == 1}]
    set result [calibrate trim $rosc [dict create supply $supply temperatures {-40 85} sweep $long points {}]]
    report_codes $result
    set trimmed [dict get $result trimmed]
    puts "freq_err_pct = [format %.4f [expr {100.0 * ([dict get $trimmed frequency] / $target - 1)}]]"
    puts "idd_ua = [format %.4f [expr {[dict get $trimmed current] * 1e6}]]"
    puts "duty_pct = [format %.3f [dict get $trimmed duty]]"

    # Untrimmed is the first reading of the CTRIM search, at mid-scale CTRIM
    # and the calibrated TC code
    set untrimmed [lindex [readings $result 4] 0]
    puts "freq_untrimmed_khz = [format %.5f [expr {[dict get $untrimmed frequency] / 1e3}]]"

    report_formula $result $view
    if {$long} {
        report_sweep $result
    }
    if {$form == 2} {
        report_reference $rosc $result
    }
}

# The calibration's readings against the reference, a plain transient of the
# same codes on the same solver from a supply ramp, read over its last two
# periods. Two readings are compared, the first at the high temperature,
# which starts furthest from its periodic state, and the trimmed part.
proc rosc_bench::report_reference {rosc result} {
    variable lengths
    variable ramp
    variable target
    set supply [setting SIGNOFF_VDD]
    foreach {part reading} [list high [lindex [readings $result 2] 0] trimmed [dict get $result trimmed]] {
        set temperature [dict get $reading temperature]
        set codes [list [dict get $reading tctrim] [dict get $reading ctrim]]
        set name reference_$part
        set text [deck_text $name $rosc $codes [ramp_shape $supply] $temperature [dict get $lengths reference]]
        set reference [dict get [steady [simulate $name $text] $supply] frequency]
        set error [expr {100.0 * ([dict get $reading frequency] / $reference - 1)}]
        puts [format "reference at %s C, TCTRIM %d, CTRIM %d: reading %.4f Hz, reference %.4f Hz" $temperature \
            {*}$codes [dict get $reading frequency] $reference]
        puts "reference_err_pct = [format %.5f $error]"
    }
}

# The formula comparison on the run's netlist at the trimmed codes and
# frequency. signoff takes a post script only beside a deck, so the command
# runs it as its last step.
proc rosc_bench::report_formula {result view} {
    variable here
    set trimmed [dict get $result trimmed]
    set script [file join $here rosc_formula.tcl]
    if {[catch {exec tclsh $script --view $view --tctrim [dict get $result tctrim] --ctrim [dict get $result ctrim] \
            --frequency [dict get $trimmed frequency] [setting SIGNOFF_NETLIST] 2>@1} output]} {
        error "rosc_bench: the formula comparison failed: $output"
    }
    puts $output
}

# Codes and readings of a calibration
proc rosc_bench::report_codes {result} {
    foreach reading [dict get $result readings] {
        puts [format "reading %d, stage %d: %s C, %s V, TCTRIM %d, CTRIM %d, %.4f Hz" [dict get $reading pass] \
            [dict get $reading stage] [dict get $reading temperature] [dict get $reading supply] \
            [dict get $reading tctrim] [dict get $reading ctrim] [dict get $reading frequency]]
    }
    foreach note [dict get $result notes] {
        puts $note
    }
    puts "tctrim_code = [dict get $result tctrim]"
    puts "ctrim_code = [dict get $result ctrim]"
    puts "calibration_runs = [dict get $result runs]"
}

# Every CTRIM code at the calibrated TC code, its best against the target
# and the calibration's distance from it
proc rosc_bench::report_sweep {result} {
    variable target
    set sweep [readings $result 7]
    set top [expr {[llength $sweep] - 1}]
    set best {}
    foreach reading $sweep {
        set error [expr {100.0 * ([dict get $reading frequency] / $target - 1)}]
        puts [format "sweep CTRIM %d: %.4f Hz, %+.4f %%" [dict get $reading ctrim] [dict get $reading frequency] $error]
        if {$best eq "" || abs($error) < abs([lindex $best 1])} {
            set best [list [dict get $reading ctrim] $error]
        }
    }
    if {$best eq "" || [dict get [lindex $sweep 0] ctrim] != 0 || [dict get [lindex $sweep end] ctrim] != $top} {
        error "rosc_bench: the sweep did not read every CTRIM code"
    }
    lassign $best code error
    puts "sweep_best_code = $code"
    puts "sweep_best_err_pct = [format %.4f $error]"
    puts "calibration_distance_lsb = [expr {abs([dict get $result ctrim] - $code)}]"
}

# Frequency from -40 to 85 C at the corner's supply and at both ends of the
# supply range at 27 C, each against the trimmed frequency at 27 C and the
# corner's supply, set beside the analysis's prediction for the same view
# moved to the calibrated TC code. A calibration at other temperatures than
# -40 and 85 C has no prediction.
proc rosc_bench::drift {rosc view {temperatures {-40 85}}} {
    set corner [setting SIGNOFF_CORNER]
    set supply [setting SIGNOFF_VDD]
    foreach key {drift drift_slope codes} {
        if {![dict exists $rosc $key $corner $view]} {
            error "rosc_bench: parameters.tcl has no $view $key for corner $corner"
        }
    }
    if {![dict exists $rosc drift_error]} {
        error "rosc_bench: parameters.tcl has no drift_error"
    }
    set predicted [dict get $rosc drift $corner $view]
    set slope [dict get $rosc drift_slope $corner $view]
    set points [list 27 1.62 27 1.98]
    foreach temperature [dict keys $predicted] {
        if {$temperature != 27} {
            lappend points $temperature $supply
        }
    }
    set result [calibrate drift $rosc [dict create supply $supply temperatures $temperatures sweep 0 points $points]]
    report_codes $result
    report_formula $result $view
    set reference [dict get $result trimmed frequency]
    set shift [expr {[dict get $result tctrim] - [dict get $rosc codes $corner $view tctrim]}]
    set compared [expr {$temperatures eq {-40 85}}]

    # Simulated against predicted, the supply predicted flat
    set gap 0.0
    foreach reading [readings $result 8] {
        set temperature [dict get $reading temperature]
        set level [dict get $reading supply]
        set simulated [expr {100.0 * ([dict get $reading frequency] / $reference - 1)}]
        set kind [expr {$level == $supply ? "temp" : "vdd"}]
        set expected 0.0
        if {$kind eq "temp"} {
            set expected [expr {[dict get $predicted $temperature] + $shift * [dict get $slope $temperature]}]
        }
        set gap [expr {max($gap, abs($simulated - $expected))}]
        puts [format "%s C, %s V: %.3f kHz, %+.3f %%, analysis %+.3f %%" $temperature $level \
            [expr {[dict get $reading frequency] / 1e3}] $simulated $expected]
        puts "${kind}_drift_pct = [format %.4f $simulated]"
    }
    if {$compared} {
        puts "analysis_gap = [format %.3f [expr {$gap / [dict get $rosc drift_error]}]]"
    } else {
        puts "calibrated at [join $temperatures { and }] C, for which the analysis predicts nothing"
    }
}

# Short form: a 10 us ramp at the corner. Long form (parameter form=1):
# also a 10 ms ramp and a dip to 0.3 V, at -40 and 85 C and 1.62 V.
proc rosc_bench::startup {rosc view} {
    variable lengths
    set form [form]
    if {$form ni {0 1}} {
        error "rosc_bench: the startup bench has no form $form"
    }
    set supply [setting SIGNOFF_VDD]
    set codes [codes $rosc [setting SIGNOFF_CORNER] $view]
    set result [steady [simulate startup [deck_text startup $rosc $codes [ramp_shape $supply] [setting SIGNOFF_TEMP] \
        [dict get $lengths startup] $supply]] $supply]
    puts "settle_us = [format %.2f [expr {[settle [dict get $result rises] 0.02] * 1e6}]]"
    if {$form == 0} {
        return
    }

    set low 1.62
    foreach temperature {-40 85} {
        set name slow_t[string map {- m} $temperature]
        set result [steady [simulate $name [deck_text $name $rosc $codes [list "pwl(0 0 10m $low)"] $temperature \
            10.4e-3]] $low]
        puts "$temperature C, 10 ms ramp to $low V:"
        puts "slow_settle_ms = [format %.3f [expr {[settle [dict get $result rises] 0.02] * 1e3}]]"

        # Settled, dipped to 0.3 V for 50 us, back up in 10 us
        set name dip_t[string map {- m} $temperature]
        set shape "pwl(0 0 10u $low 150u $low 151u 0.3 201u 0.3 211u $low)"
        set result [steady [simulate $name [deck_text $name $rosc $codes [list $shape] $temperature 450e-6]] $low]
        set rises [lmap rise [dict get $result rises] {expr {$rise > 211e-6 ? $rise : [continue]}}]
        puts "$temperature C, dip to 0.3 V, measured from the end of the dip:"
        puts "dip_settle_us = [format %.2f [expr {([settle $rises 0.02] - 211e-6) * 1e6}]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh benches/rosc_bench.tcl trim|drift|startup \[--view card|ngspice\] \[--calibration LOW,HIGH\]"
    set view ngspice
    set temperatures {-40 85}
    set bench [lindex $argv 0]
    set options [lrange $argv 1 end]
    if {$bench ni {trim drift startup} || [llength $options] % 2} {
        puts stderr $usage
        exit 2
    }
    foreach {option value} $options {
        if {$option eq "--view" && $value in {card ngspice}} {
            set view $value
        } elseif {$option eq "--calibration" && $bench eq "drift" && [regexp {^(-?\d+),(-?\d+)$} $value -> low high] && $low < $high} {
            set temperatures [list $low $high]
        } else {
            puts stderr $usage
            exit 2
        }
    }
    if {[catch {
        set arguments [list [rosc_bench::parameters $root] $view]
        if {$bench eq "drift"} {
            lappend arguments $temperatures
        }
        rosc_bench::$bench {*}$arguments
    } message]} {
        puts stderr $message
        exit 1
    }
}
