package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases profile]
source [file join $root benches profile.tcl]

# PHASES
# Reading 1 is 2 periods in 2 s and 1400 timepoints, reading 2 is 2.4
# periods in 2.5 s and 1800, reading 3 is 1.5 periods in 1 s and 900. Of a
# wall time of 10 s, 4.5 s lies outside the analyses.
test profile-phases "each phase's periods, time, share and timepoints a period against the hand count" -body {
    profile::rows [profile::read_log [file join $cases calibration.txt]] 10
} -result {{| start for a TC reading | 1 | 2.0 | 2.0 | 20 | 700 | 200 |} {| start at the trim temperature | 1 | 2.4 | 2.5 | 25 | 750 | 208 |} {| CTRIM reading | 1 | 1.5 | 1.0 | 10 | 600 | 200 |} {| outside the analyses | | | 4.5 | 45 | | |}}

test profile-short-wall "a wall time below the analyses' time stops the profile" -body {
    profile::rows [profile::read_log [file join $cases calibration.txt]] 5
} -returnCodes error -result {profile: a wall time of 5 s is less than the analyses' 5.5 s}

test profile-unknown-stage "a reading of a stage that the calibration no longer has stops the profile" -body {
    set channel [open [file join $cases calibration.txt]]
    set text [read $channel]
    close $channel
    set path [makeFile [string map {"reading 3: stage 4" "reading 3: stage 6"} $text] profile_stage6.txt]
    profile::rows [profile::read_log $path] 10
} -cleanup {
    removeFile profile_stage6.txt
} -returnCodes error -result {profile: a reading of stage 6 belongs to no phase}

# INPUT
test profile-garbled "a count that is no number stops the profile" -body {
    profile::read_log [file join $cases garbled.txt]
} -returnCodes error -match glob -result {profile: */garbled.txt line 16 gives points no number: 'Transient timepoints = 32x0'}

test profile-cut "a log that ends inside a reading stops the profile" -body {
    profile::read_log [file join $cases cut.txt]
} -returnCodes error -match glob -result {profile: */cut.txt ends inside a reading}

test profile-missing "a missing log stops the profile" -body {
    profile::read_log [file join $cases none.txt]
} -returnCodes error -match glob -result {profile: */none.txt is missing}

cleanupTests
