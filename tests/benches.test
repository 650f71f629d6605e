package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# MIRROR DECK
test bench-mirror-current "the committed mirror deck is what its generator writes" -setup {
    set output [makeFile {} mirror_generated.sp]
} -body {
    exec tclsh [file join $root benches mirror.tcl] [file join $root cells sweep.tcl] $output
    expr {[read_file $output] eq [read_file [file join $root benches mirror.sp]]}
} -cleanup {
    removeFile mirror_generated.sp
} -result 1

# Hand calculation: 2:3 at 100 nA a unit takes 200 nA in and expects 300 nA out
test bench-mirror-currents "input and expected output currents of a 2:3 point" -setup {
    set sweep_file [makeFile {set sweep {cell_a mirror {type nfet_01v8 w 2 l 2 m 2 n 3}}} mirror_sweep.tcl]
    set output [makeFile {} mirror_small.sp]
} -body {
    exec tclsh [file join $root benches mirror.tcl] $sweep_file $output
    set text [read_file $output]
    list [regexp {iin1 vdd in1 2e-0?7\n} $text] [regexp {i\(vsense1\) / 3e-0?7 - 1} $text]
} -cleanup {
    removeFile mirror_sweep.tcl
    removeFile mirror_small.sp
} -result {1 1}

test bench-mirror-pfet "a pfet point sinks its input and measures the output leaving OUT" -setup {
    set sweep_file [makeFile {set sweep {cell_p mirror {type pfet_01v8 w 4 l 2 m 1 n 2}}} mirror_sweep.tcl]
    set output [makeFile {} mirror_small.sp]
} -body {
    exec tclsh [file join $root benches mirror.tcl] $sweep_file $output
    set text [read_file $output]
    list [regexp {iin1 in1 0 1e-0?7\n} $text] [regexp {vsense1 out1 hold1 0} $text] \
        [regexp {x1 in1 out1 vdd vdd 0 cell_p} $text]
} -cleanup {
    removeFile mirror_sweep.tcl
    removeFile mirror_small.sp
} -result {1 1 1}

test bench-mirror-none "a sweep without mirror points is an error" -setup {
    set sweep_file [makeFile {set sweep {cell_r guardring {kind ptap}}} mirror_sweep.tcl]
    set output [makeFile {} mirror_small.sp]
} -body {
    catch {exec tclsh [file join $root benches mirror.tcl] $sweep_file $output} message
    string match "*the sweep holds no mirror point*" $message
} -cleanup {
    removeFile mirror_sweep.tcl
    removeFile mirror_small.sp
} -result 1

test bench-mirror-row "a row's outputs are each measured against device 1 at their unit counts" -setup {
    set sweep_file [makeFile {set sweep {
        cell_a mirror {type nfet_01v8 w 2 l 2 m 1 n 1}
        cell_r row {type nfet_01v8 w 0.42 l 4 units {1 4}}
    }} mirror_sweep.tcl]
    set output [makeFile {} mirror_small.sp]
} -body {
    exec tclsh [file join $root benches mirror.tcl] $sweep_file $output
    set text [read_file $output]
    list [regexp {iin2 vdd in2 1e-0?7\n} $text] [regexp {x2 in2 out2_2 in2 0 0 cell_r\n} $text] \
        [regexp {i\(vsense2_2\) / 4e-0?7 - 1} $text] [regexp {echo "mirror cell_r D2, } $text]
} -cleanup {
    removeFile mirror_sweep.tcl
    removeFile mirror_small.sp
} -result {1 1 1 1}

test bench-mirror-group-beside "a pfet group's beside device drains to VSS and is not measured" -setup {
    set sweep_file [makeFile {set sweep {
        cell_a mirror {type nfet_01v8 w 2 l 2 m 1 n 1}
        cell_g group {type pfet_01v8 w 1 l 1 units {2 2} rows 2 beside {2} gates {1 1 2}}
    }} mirror_sweep.tcl]
    set output [makeFile {} mirror_small.sp]
} -body {
    exec tclsh [file join $root benches mirror.tcl] $sweep_file $output
    set text [read_file $output]
    list [regexp {iin2 in2 0 2e-0?7\n} $text] [regexp {x2 in2 out2_2 0 in2 in2 vdd vdd 0 cell_g\n} $text] \
        [regexp {vsense2_2 out2_2 hold2_2 0} $text] [regexp {vsense2_3} $text]
} -cleanup {
    removeFile mirror_sweep.tcl
    removeFile mirror_small.sp
} -result {1 1 1 0}

test bench-mirror-row-refused "a row point that the generator refuses is an error" -setup {
    set sweep_file [makeFile {set sweep {
        cell_a mirror {type nfet_01v8 w 2 l 2 m 1 n 1}
        cell_r row {type nfet_01v8 w 1 l 1 units {1 3}}
    }} mirror_sweep.tcl]
    set output [makeFile {} mirror_small.sp]
} -body {
    catch {exec tclsh [file join $root benches mirror.tcl] $sweep_file $output} message
    string match "*devices 1 and 2 have odd unit counts*" $message
} -cleanup {
    removeFile mirror_sweep.tcl
    removeFile mirror_small.sp
} -result 1

test bench-mirror-garbled "a garbled sweep file is an error" -setup {
    set sweep_file [makeFile {set sweep {cell_a mirror} x} mirror_sweep.tcl]
    set output [makeFile {} mirror_small.sp]
} -body {
    catch {exec tclsh [file join $root benches mirror.tcl] $sweep_file $output}
} -cleanup {
    removeFile mirror_sweep.tcl
    removeFile mirror_small.sp
} -result 1

cleanupTests
