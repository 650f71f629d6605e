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
test pairs-compare-further "the second pair's -1.96 % is further than the first's -0.92 %" -body {
    lindex [calibration_pairs::compare tt [dict create code 55 drift {-40 -0.92 85 -0.90}] \
        [dict create code 51 drift {-40 -1.96 85 0.10}] {first second}] 1
} -result 1

test pairs-compare-nearer "the same two runs the other way round" -body {
    lindex [calibration_pairs::compare tt [dict create code 51 drift {-40 -1.96 85 0.10}] \
        [dict create code 55 drift {-40 -0.92 85 -0.90}] {first second}] 1
} -result 0

test pairs-compare-lines "each pair gets a line with its code, drifts and worst" -body {
    join [lindex [calibration_pairs::compare ss_hh [dict create code 56 drift {85 -0.59 -40 -0.45}] \
        [dict create code 52 drift {-40 -1.80 85 0.20}] {(-40,85) (27,85)}] 0] \n
} -result {ss_hh  (-40,85)       TCTRIM 56: -40 C -0.450, 85 C -0.590, worst -0.590 %
ss_hh  (27,85)        TCTRIM 52: -40 C -1.800, 85 C +0.200, worst -1.800 %}

test pairs-compare-temperatures "runs over different temperatures stop the comparison" -body {
    calibration_pairs::compare tt [dict create code 55 drift {-40 -0.92 85 -0.90}] \
        [dict create code 51 drift {-40 -1.96 55 0.10}] {first second}
} -returnCodes error -result {calibration_pairs: the two runs at tt cover different temperatures}

cleanupTests
