set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval rosc_bench {
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
    variable target 32768.0

    # Supply ramp, run lengths, solver options and load on CLK. The slow
    # ramp of the long form keeps ngspice's default reltol, since a 2 %
    # settling test needs no more and the tight one would take half an hour.
    variable ramp 10e-6
    variable fine {reltol=1e-5 step 1e-6}
    variable coarse {reltol=1e-3 step 1e-6}
    variable load 50e-15
    variable lengths {trim 160e-6 drift 160e-6 startup 300e-6}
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
    namespace eval ::rosc_bench::loaded [list source $path]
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
proc rosc_bench::deck_text {name rosc codes supply temperature length {solver ""}} {
    variable fine
    variable load
    if {$solver eq ""} {
        set solver $fine
    }
    lassign $solver tolerance - step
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
    lappend lines ".control" "set num_threads=1" "option temp=$temperature" "tran 1u $length 0 $step" \
        "wrdata $name.data v(clk) i(vvdd)" ".endc" ".end"
    return [join $lines \n]
}

# Run a deck in the run folder and read its CLK and supply current
proc rosc_bench::simulate {name text} {
    set folder [setting SIGNOFF_DIR]
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    file delete [file join $folder $name.data]
    if {[catch {exec env OMP_NUM_THREADS=1 sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"}]} {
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

# BENCHES
proc rosc_bench::ramp_shape {supply} {
    variable ramp
    return [list "pwl(0 0 $ramp $supply)"]
}

proc rosc_bench::trim {rosc view} {
    variable target
    variable lengths
    set corner [setting SIGNOFF_CORNER]
    set supply [setting SIGNOFF_VDD]
    set codes [codes $rosc $corner $view]
    set result [steady [simulate trim [deck_text trim $rosc $codes [ramp_shape $supply] [setting SIGNOFF_TEMP] \
        [dict get $lengths trim]]] $supply]
    set frequency [dict get $result frequency]
    puts "codes: TCTRIM [lindex $codes 0], CTRIM [lindex $codes 1], the analysis's $view view for $corner"
    puts "freq_err_pct = [format %.4f [expr {100.0 * ($frequency / $target - 1)}]]"
    puts "idd_ua = [format %.4f [expr {[dict get $result current] * 1e6}]]"
    puts "duty_pct = [format %.3f [dict get $result duty]]"

    # Untrimmed is the part at tt's codes, so a second run away from tt
    set nominal [codes $rosc tt $view]
    if {$nominal ne $codes} {
        set frequency [dict get [steady [simulate untrimmed [deck_text untrimmed $rosc $nominal [ramp_shape $supply] \
            [setting SIGNOFF_TEMP] [dict get $lengths trim]]] $supply] frequency]
    }
    puts "freq_untrimmed_khz = [format %.5f [expr {$frequency / 1e3}]]"
}

# Frequency from -40 to 85 C at the corner's supply and at both ends of the
# supply range at 27 C, each against 27 C and the corner's supply, set beside
# the analysis's prediction for the same view and codes
proc rosc_bench::drift {rosc view} {
    variable lengths
    set corner [setting SIGNOFF_CORNER]
    set supply [setting SIGNOFF_VDD]
    set codes [codes $rosc $corner $view]
    if {![dict exists $rosc drift $corner $view] || ![dict exists $rosc drift_error]} {
        error "rosc_bench: parameters.tcl has no $view drift prediction for corner $corner"
    }
    set predicted [dict get $rosc drift $corner $view]
    set allowed [dict get $rosc drift_error]
    set points {}
    foreach temperature [dict keys $predicted] {
        lappend points t[string map {- m} $temperature] $temperature $supply
    }
    lappend points v162 27 1.62 v198 27 1.98
    set frequencies [dict create]
    foreach {name temperature level} $points {
        set result [steady [simulate drift_$name [deck_text drift_$name $rosc $codes [ramp_shape $level] $temperature \
            [dict get $lengths drift]]] $level]
        dict set frequencies $name [dict get $result frequency]
    }
    if {![dict exists $frequencies t27]} {
        error "rosc_bench: the analysis's prediction has no 27 C point"
    }
    set reference [dict get $frequencies t27]

    # Simulated against predicted, the supply predicted flat
    set gap 0.0
    foreach {name temperature level} $points {
        if {$name eq "t27"} {
            continue
        }
        set simulated [expr {100.0 * ([dict get $frequencies $name] / $reference - 1)}]
        set expected [expr {[string match t* $name] ? [dict get $predicted $temperature] : 0.0}]
        set gap [expr {max($gap, abs($simulated - $expected))}]
        puts [format "%s C, %s V: %.3f kHz, %+.3f %%, analysis %+.3f %%" $temperature $level \
            [expr {[dict get $frequencies $name] / 1e3}] $simulated $expected]
        puts "[expr {[string match t* $name] ? "temp_drift_pct" : "vdd_drift_pct"}] = [format %.4f $simulated]"
    }
    puts "codes: TCTRIM [lindex $codes 0], CTRIM [lindex $codes 1], the analysis's $view view for $corner"
    puts "analysis_gap = [format %.3f [expr {$gap / $allowed}]]"
}

# Short form: a 10 us ramp at the corner. Long form (parameter form=1):
# also a 10 ms ramp and a dip to 0.3 V, at -40 and 85 C and 1.62 V.
proc rosc_bench::startup {rosc view} {
    variable lengths
    variable coarse
    set supply [setting SIGNOFF_VDD]
    set codes [codes $rosc [setting SIGNOFF_CORNER] $view]
    set result [steady [simulate startup [deck_text startup $rosc $codes [ramp_shape $supply] [setting SIGNOFF_TEMP] \
        [dict get $lengths startup]]] $supply]
    puts "settle_us = [format %.2f [expr {[settle [dict get $result rises] 0.02] * 1e6}]]"
    if {![info exists ::env(SIGNOFF_FORM)] || $::env(SIGNOFF_FORM) in {"" 0}} {
        return
    }

    set low 1.62
    foreach temperature {-40 85} {
        set name slow_t[string map {- m} $temperature]
        set result [steady [simulate $name [deck_text $name $rosc $codes [list "pwl(0 0 10m $low)"] $temperature 10.4e-3 \
            $coarse]] $low]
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
    set usage "usage: tclsh benches/rosc_bench.tcl trim|drift|startup \[--view card|ngspice\]"
    set view ngspice
    if {[llength $argv] == 3 && [lindex $argv 1] eq "--view" && [lindex $argv 2] in {card ngspice}} {
        set view [lindex $argv 2]
    } elseif {[llength $argv] != 1} {
        puts stderr $usage
        exit 2
    }
    set bench [lindex $argv 0]
    if {$bench ni {trim drift startup}} {
        puts stderr $usage
        exit 2
    }
    if {[catch {rosc_bench::$bench [rosc_bench::parameters $root] $view} message]} {
        puts stderr $message
        exit 1
    }
}
