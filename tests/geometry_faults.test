package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# POINTS
# Small cells of the forms that the patches reach, the clamp row, the 3 by 3
# group and a cascode row of lvt units, each built in about a second
set fault_points {
    gt_fault_clamp   row   {type nfet_01v8 w 0.42 l 4 units {1 4}}
    gt_fault_grid    group {type nfet_01v8 w 1 l 1 units {1 4 4} rows 3}
    gt_fault_cascode row   {type pfet_01v8_lvt w 1 l 1 units {2 2 2 2} sources {1 2 3 4}}
}

# BUILD AND CHECK
# Copies the generators under build/, applies the patch unless it is none,
# builds the points with Magic, flattens and extracts them with
# tools/geometry_extract.tcl and returns the check's exit status and output
proc fault_run {patch points} {
    global root
    set folder [file join $root build tests geometry_faults $patch]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root tcl] [file join $root cells] $folder
    if {$patch ne "none"} {
        exec patch -p1 --silent --directory $folder --input [file join $root tests faults $patch.patch]
    }
    set sweep [file join $folder sweep.tcl]
    set channel [open $sweep w]
    puts $channel [list set sweep $points]
    close $channel

    set magic "magic -dnull -noconsole -rcfile '$::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc'"
    set environment "GLACIALTICK_SWEEP='$sweep' GLACIALTICK_CELLS='$folder/cells_built' GLACIALTICK_GEOMETRY='$folder/geometry'"
    foreach script [list cells/build.tcl [file join $root tools geometry_extract.tcl]] log {build extract} {
        if {[catch {exec sh -c "cd '$folder' && $environment $magic '$script' < /dev/null > $log.log 2>&1"}]} {
            set channel [open [file join $folder $log.log]]
            set text [read $channel]
            close $channel
            error "Magic's $script stopped in $folder:\n[join [lrange [split [string trim $text] \n] end-5 end] \n]"
        }
    }
    # exec adds a line of its own when the command exits with a status
    set status [catch {exec tclsh [file join $root tools geometry.tcl] --sweep $sweep [file join $folder geometry]} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the check did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    file delete -force $folder
    return [list $status $output]
}

# FAULTS
test geometry-fault-baseline "the points build clean without a patch" -body {
    fault_run none $fault_points
} -result {0 {geometry: 3 cells clean}}

# The clamp's single D1 unit stands at the centre, so it carries the whole move
test geometry-fault-row "a row unit moved 40 nm fails the row's centroid" -body {
    fault_run row_off_centroid [lrange $fault_points 0 2]
} -match glob -result {1 {FAIL gt_fault_clamp: row off centroid, centroids of 2 devices against the centre * um, the worst D1 offset 40.0 nm in x, with D1 one database unit or more off
geometry: 1 misses in 1 cells}}

test geometry-fault-group "a group unit moved 40 nm fails the group's centroid" -body {
    fault_run group_off_centroid [lrange $fault_points 3 5]
} -match glob -result {1 {FAIL gt_fault_grid: group off centroid, centroids of 3 devices against the centre * um, the worst D1 offset 40.0 0.0 nm, with D1 one database unit or more off
geometry: 1 misses in 1 cells}}

test geometry-fault-cascode-dummy "a cascode dummy tied to VDD fails the p+ dummy rule" -body {
    fault_run cascode_dummy_vdd [lrange $fault_points 6 8]
} -match glob -result {1 {FAIL gt_fault_cascode: the dummy at * um is on VDD, not on the bulk net B
FAIL gt_fault_cascode: p+ dummy at * um has its diffusion on VDD, not on its well's net B
geometry: 2 misses in 1 cells}}

cleanupTests
