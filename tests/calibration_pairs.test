package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools calibration_pairs.tcl]

# A drift run's log as the drift bench prints it, drifts in % by temperature
proc pair_log {code drifts} {
    set lines [list "reading 13, stage 6: 27 C, 1.8 V, TCTRIM $code, CTRIM 160, 32740.1000 Hz" \
        "tctrim_code = $code" "ctrim_code = 160" "calibration_runs = 13"]
    foreach {temperature value} $drifts {
        lappend lines [format "%s C, 1.8 V: 32.700 kHz, %+.3f %%, analysis +0.000 %%" $temperature $value] \
            "temp_drift_pct = $value"
    }
    return "[join $lines \n]\n"
}

proc pair_run {name code drifts} {
    return [makeFile [pair_log $code $drifts] $name]
}

# RUN LOG
test pairs-read "a run gives its TC code and the drift at each temperature" -body {
    calibration_pairs::read_run [pair_run wide.log 55 {-40 -0.53 0 -0.06 55 -0.15 85 -0.53}]
} -cleanup {
    removeFile wide.log
} -result {code 55 drift {-40 -0.53 0 -0.06 55 -0.15 85 -0.53}}

test pairs-read-orphan "a drift without its temperature line stops the reader" -body {
    calibration_pairs::read_run [makeFile "tctrim_code = 55\ntemp_drift_pct = -0.53\n" orphan.log]
} -cleanup {
    removeFile orphan.log
} -returnCodes error -match glob -result {calibration_pairs: */orphan.log gives a drift without its temperature or garbled: 'temp_drift_pct = -0.53'}

test pairs-read-garbled "a TC code that is no integer stops the reader" -body {
    calibration_pairs::read_run [makeFile [string map {"tctrim_code = 55" "tctrim_code = 5x"} [pair_log 55 {-40 -0.53 85 -0.53}]] garbled.log]
} -cleanup {
    removeFile garbled.log
} -returnCodes error -match glob -result {calibration_pairs: */garbled.log gives the TC code twice or garbled: 'tctrim_code = 5x'}

test pairs-read-missing "a missing run stops the reader" -body {
    calibration_pairs::read_run [file join [temporaryDirectory] absent.log]
} -returnCodes error -match glob -result {cardview: */absent.log is missing}

# COMPARISON
foreach {name drift worst} {
    negative-first  {-40 -1.96 85 0.10}   -1.96
    negative-last   {85 0.10 -40 -1.96}   -1.96
    close-first     {-40 0.590 85 -0.591} -0.591
    close-last      {85 -0.591 -40 0.590} -0.591
} {
    test pairs-worst-$name "the worst of $drift is $worst" -body {
        calibration_pairs::worst $drift
    } -result $worst
}

test pairs-compare-lines "each pair gets a line with its code, drifts and worst, and no verdict" -body {
    join [calibration_pairs::compare ss_hh [dict create code 56 drift {85 -0.59 -40 -0.45}] \
        [dict create code 52 drift {-40 -1.80 85 0.20}] {(-40,85) (27,85)}] \n
} -result {ss_hh  (-40,85)       TCTRIM 56: -40 C -0.450, 85 C -0.590, worst -0.590 %
ss_hh  (27,85)        TCTRIM 52: -40 C -1.800, 85 C +0.200, worst -1.800 %}

test pairs-compare-nearer "a second pair that drifts less prints its figures the same way" -body {
    join [calibration_pairs::compare tt [dict create code 51 drift {-40 -1.96 85 0.10}] \
        [dict create code 55 drift {-40 -0.92 85 -0.90}] {(-40,85) (27,85)}] \n
} -result {tt     (-40,85)       TCTRIM 51: -40 C -1.960, 85 C +0.100, worst -1.960 %
tt     (27,85)        TCTRIM 55: -40 C -0.920, 85 C -0.900, worst -0.920 %}

test pairs-compare-temperatures "runs over different temperatures stop the comparison" -body {
    calibration_pairs::compare tt [dict create code 55 drift {-40 -0.92 85 -0.90}] \
        [dict create code 51 drift {-40 -1.96 55 0.10}] {first second}
} -returnCodes error -result {calibration_pairs: the two runs at tt cover different temperatures}

# STUDY
test pairs-no-adjunct "a study without the model adjunct stops before any run" -body {
    calibration_pairs::main $root [file join [temporaryDirectory] absent_adjunct.spice]
} -returnCodes error -match glob \
    -result {calibration_pairs: the model adjunct */absent_adjunct.spice is missing, run make first}

foreach {name arguments} {
    option   {--corner tt}
    word     {tt}
} {
    test pairs-usage-$name "an argument of '$arguments' is a usage error, exit 2" -body {
        set status [catch {exec tclsh [file join $root tools calibration_pairs.tcl] {*}$arguments} output options]
        list $status [lindex [dict get $options -errorcode] end] $output
    } -result {1 2 {usage: tclsh tools/calibration_pairs.tcl}}
}

cleanupTests
