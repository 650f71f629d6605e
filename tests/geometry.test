package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools geometry.tcl]
set cases [makeDirectory geometry_cases]
exec bash [file join $root tests cases geometry make_cases.sh] $cases

# Statuses and messages of one case, checked as a pair or ring
proc run_case {name {primitive pair} {parameters {type nfet_01v8 units 2 rows 1}}} {
    global cases
    return [geometry::check_cell $name $primitive $parameters \
        [file join $cases $name.mag] [file join $cases $name.ext]]
}

proc statuses {results} {
    return [lsort -unique [lmap result $results {lindex $result 0}]]
}

proc failures {results} {
    return [lmap result $results {expr {[lindex $result 0] eq "fail" ? [lindex $result 1] : [continue]}}]
}

# CLEAN PAIRS
test geometry-abba-shared "a clean ABBA pair with shared diffusion passes" -body {
    set results [run_case abba_shared]
    list [statuses $results] [string match "*offset 0.0 0.0 nm*" [lindex $results 0 1]]
} -result {pass 1}

test geometry-separate "a clean pair of separate units in two rows passes" -body {
    statuses [run_case separate_two_rows pair {type nfet_01v8 units 2 rows 2}]
} -result pass

# Hand calculation: one of two A units moved by 1 unit of 5 nm moves the A centroid by 2.5 nm
test geometry-half-unit "a centroid half a database unit off passes" -body {
    set results [run_case abba_half_unit]
    list [statuses $results] [string match "*offset 2.5 0.0 nm*" [lindex $results 0 1]]
} -result {pass 1}

test geometry-one-unit "a centroid one database unit off fails" -body {
    failures [run_case abba_one_unit]
} -match glob -result {{abba_one_unit: pair off centroid, centroid of DA at 0.555 0.100 um and of DB at 0.550 0.100 um, offset 5.0 0.0 nm}}

# UNEQUAL CENTROIDS
# Hand calculation: A at 50 and 90, B at 130 and 170 units, 80 units or 400 nm apart
test geometry-a-left "A left of B fails with a negative offset" -body {
    failures [run_case aabb]
} -match glob -result {{*pair off centroid*offset -400.0 0.0 nm}}

test geometry-b-left "B left of A fails with a positive offset" -body {
    failures [run_case bbaa]
} -match glob -result {{*pair off centroid*offset 400.0 0.0 nm}}

test geometry-no-dummy "a missing end dummy fails" -body {
    failures [run_case abba_no_dummy]
} -match glob -result {{*1 dummies, its parameters call for 2} {*ends in a unit at 0.850 um, not in a dummy}}

test geometry-unit-count "units against the count that the parameters call for" -body {
    failures [run_case abba_shared pair {type nfet_01v8 units 4 rows 1}]
} -match glob -result {{*device DA has 2 units, its parameters call for 4} {*device DB has 2 units*}}

# RINGS
test geometry-ring-closed "a closed ring around its contents passes" -body {
    set results [run_case abba_shared guardring {kind ptap}]
    list [statuses $results] [llength $results] [lindex $results 0 1]
} -result {pass 3 {abba_shared: ptap ring at -0.300 -0.300 um, tap is closed around 6 devices}}

test geometry-ring-gap "a ring with a one-grid gap fails on its tap" -body {
    set results [run_case ring_gap guardring {kind ptap}]
    list [failures $results] [lindex $results 1 0]
} -result {{{ring_gap: ptap ring at -0.300 -0.300 um, tap has 0 holes, not one}} pass}

# Cut at x 100 to 110 units and y -60 to -40, a strap over its upper half
foreach {layer name} {locali {local interconnect} metal1 {first metal}} {
    test geometry-ring-$layer-cut "a $name frame cut across a side fails" -body {
        failures [run_case ring_${layer}_cut guardring {kind ptap}]
    } -result [list "ring_${layer}_cut: ptap ring at -0.300 -0.300 um, $name leaves the tap bare from 0.500 -0.300 to 0.550 -0.200 um"]

    test geometry-ring-$layer-bridged "a $name cut that a strap bridges fails" -body {
        failures [run_case ring_${layer}_bridged guardring {kind ptap}]
    } -result [list "ring_${layer}_bridged: ptap ring at -0.300 -0.300 um, $name leaves the tap bare from 0.500 -0.300 to 0.550 -0.250 um"]
}

test geometry-ring-second-hole "a ring with a second hole fails" -body {
    failures [run_case ring_second_hole guardring {kind ptap}]
} -result {{ring_second_hole: ptap ring at -0.300 -0.300 um, tap has 2 holes, not one} {ring_second_hole: ptap ring at -0.300 -0.300 um, local interconnect leaves the tap bare from -0.200 0.275 to 1.300 0.325 um} {ring_second_hole: ptap ring at -0.300 -0.300 um, first metal leaves the tap bare from -0.200 0.275 to 1.300 0.325 um}}

test geometry-ring-short "a ring that leaves devices outside fails" -body {
    failures [run_case ring_short guardring {kind ptap}]
} -match glob -result {{*tap leaves 3 of 6 devices outside its hole} {*first metal leaves 3 of 6 devices outside its hole}}

test geometry-ring-count "a pfet pair without its n-well ring fails" -body {
    failures [run_case abba_shared pair {type pfet_01v8 units 2 rows 1}]
} -result {{abba_shared: 0 ntap shapes, its parameters call for 1 rings}}

# Magic cuts a tap around each contact into tiles, which must join into the
# tap's area and no more
test geometry-merged-tiles "the tiles of a contacted bar join into one rect" -body {
    geometry::merged {{0 0 100 40} {0 40 40 60} {40 40 60 60} {60 40 100 60} {0 60 100 100}}
} -result {{0 0 100 100}}

test geometry-merged-apart "rects apart stay apart and an overlap joins" -body {
    geometry::merged {{0 0 40 20} {30 10 60 20} {80 0 100 20}}
} -result {{0 0 40 10} {80 0 100 10} {0 10 60 20} {80 10 100 20}}

# MIRRORS
test geometry-mirror-clean "a clean 1:2 mirror passes with both centroids at the centre" -body {
    set results [run_case mirror_1to2 mirror {type nfet_01v8 m 1 n 2}]
    list [statuses $results] [lindex $results 0 1]
} -result {pass {mirror_1to2: centroid of IN at 0.450 0.100 um against the centre 0.450 0.100 um, offset 0.0 0.0 nm}}

# Hand calculation: the input moves 2 units to 92 while the span's centre stays at 90
test geometry-mirror-off "a 1:2 mirror with its input two units off the centre fails" -body {
    failures [run_case mirror_1to2_off mirror {type nfet_01v8 m 1 n 2}]
} -result {{mirror_1to2_off: mirror off centroid, centroid of IN at 0.460 0.100 um against the centre 0.450 0.100 um, offset 10.0 0.0 nm}}

# Hand calculation: units at 10, 50, 90 and 130 are 40 apart, so the centre
# pair at 50 and 90 sits 20 units or 100 nm either side of 70
test geometry-mirror-odd "a 1:1 mirror passes with each device half a pitch off the centre" -body {
    set results [run_case mirror_1to1 mirror {type nfet_01v8 m 1 n 1}]
    list [statuses $results] [lindex $results 0 1] [lindex $results 1 1]
} -result {pass {mirror_1to1: centroid of IN at 0.250 0.100 um against the centre 0.350 0.100 um, offset -100.0 0.0 nm, the centre pair of odd m and n allows 100.0 nm} {mirror_1to1: centroid of OUT at 0.450 0.100 um against the centre 0.350 0.100 um, offset 100.0 0.0 nm, the centre pair of odd m and n allows 100.0 nm}}

# Hand calculation: the output at the span's right end moved by d units
# moves the span's centre by d / 2, so each device sits d / 2 units past its
# half pitch
test geometry-mirror-odd-half-unit "a 1:1 mirror half a database unit past its half pitch passes" -body {
    set results [run_case mirror_1to1_half_unit mirror {type nfet_01v8 m 1 n 1}]
    list [statuses $results] [string match "*offset 102.5 0.0 nm*" [lindex $results 1 1]]
} -result {pass 1}

test geometry-mirror-odd-one-unit "a 1:1 mirror one database unit past its half pitch fails" -body {
    failures [run_case mirror_1to1_one_unit mirror {type nfet_01v8 m 1 n 1}]
} -result {{mirror_1to1_one_unit: mirror off centroid, centroid of IN at 0.250 0.100 um against the centre 0.355 0.100 um, offset -105.0 0.0 nm, the centre pair of odd m and n allows 100.0 nm} {mirror_1to1_one_unit: mirror off centroid, centroid of OUT at 0.460 0.100 um against the centre 0.355 0.100 um, offset 105.0 0.0 nm, the centre pair of odd m and n allows 100.0 nm}}

test geometry-mirror-odd-off "a 1:1 mirror with its output unit moved by 20 nm fails" -body {
    failures [run_case mirror_1to1_off mirror {type nfet_01v8 m 1 n 1}]
} -result {{mirror_1to1_off: mirror off centroid, centroid of IN at 0.250 0.100 um against the centre 0.360 0.100 um, offset -110.0 0.0 nm, the centre pair of odd m and n allows 100.0 nm} {mirror_1to1_off: mirror off centroid, centroid of OUT at 0.470 0.100 um against the centre 0.360 0.100 um, offset 110.0 0.0 nm, the centre pair of odd m and n allows 100.0 nm}}

# Hand calculation: the outputs at 50, 130 and 170 have their centroid 6.7
# units or 33.3 nm right of 110, a sixth of the pitch, and moving the middle
# one 6 units moves it 2 units further while the span stays
test geometry-mirror-odd-three "a 1:3 mirror allows its outputs a third of the input's offset" -body {
    set results [run_case mirror_1to3 mirror {type nfet_01v8 m 1 n 3}]
    list [statuses $results] [lindex $results 1 1]
} -result {pass {mirror_1to3: centroid of OUT at 0.583 0.100 um against the centre 0.550 0.100 um, offset 33.3 0.0 nm, the centre pair of odd m and n allows 33.3 nm}}

test geometry-mirror-odd-three-off "a 1:3 mirror with an output 30 nm off fails on its output alone" -body {
    failures [run_case mirror_1to3_off mirror {type nfet_01v8 m 1 n 3}]
} -result {{mirror_1to3_off: mirror off centroid, centroid of OUT at 0.593 0.100 um against the centre 0.550 0.100 um, offset 43.3 0.0 nm, the centre pair of odd m and n allows 33.3 nm}}

test geometry-mirror-count "a mirror against other counts fails" -body {
    failures [run_case mirror_1to2 mirror {type nfet_01v8 m 2 n 1}]
} -result {{mirror_1to2: device IN has 1 units, its parameters call for 2} {mirror_1to2: device OUT has 2 units, its parameters call for 1}}

test geometry-mirror-gate "an output unit whose gate is off the input fails" -body {
    failures [run_case mirror_open_gate mirror {type nfet_01v8 m 1 n 2}]
} -result {{mirror_open_gate: the units' gates are on IN, X, not on the input device's drain}}

# ROWS
# The fixtures' gates are 0.1 um long and 0.2 um wide
set clamp {type nfet_01v8 w 0.2 l 0.1 units {1 4}}

test geometry-row-clean "a clean clamp row with its odd unit at the centre passes" -body {
    set results [run_case row_clean row $clamp]
    list [statuses $results] [lindex $results 0 1] [lindex $results 1 1] [lindex $results 2 1] [lindex $results 3 1]
} -result {pass {row_clean: all 7 units are sky130_fd_pr__nfet_01v8 units of w 0.2 and l 0.1 um} {row_clean: 2 devices of 1, 4 units with their gates and sources on the numbered nets} {row_clean: centroids of 2 devices against the centre 0.650 um, the worst D1 offset 0.0 nm in x} {row_clean: the row of 7 units has a dummy at both ends}}

# Hand calculation: D2's gates start at 40, 80, 160 and 200 units, so their
# centres average 130, the centre of the span from 40 to 220. Moving the one
# at 80 right by 2 units moves that mean by 2 / 4 units, 2.5 nm to the right.
test geometry-row-half-unit "a row centroid half a database unit off passes" -body {
    set results [run_case row_half_unit row $clamp]
    list [statuses $results] [lindex $results 2 1]
} -result {pass {row_half_unit: centroids of 2 devices against the centre 0.650 um, the worst D2 offset 2.5 nm in x}}

test geometry-row-one-unit "a row centroid one database unit off fails" -body {
    failures [run_case row_one_unit row $clamp]
} -result {{row_one_unit: row off centroid, centroids of 2 devices against the centre 0.650 um, the worst D2 offset 5.0 nm in x, with D2 one database unit or more off}}

# D1's centroid moves 1 unit right and D2's 2 units left, then D1's 2 right and D2's 1 left
test geometry-row-worst-d2 "the worst of two offsets is named when it is the second device's and negative" -body {
    failures [run_case row_worst_d2 row $clamp]
} -result {{row_worst_d2: row off centroid, centroids of 2 devices against the centre 0.650 um, the worst D2 offset -10.0 nm in x, with D1, D2 one database unit or more off}}

test geometry-row-worst-d1 "the worst of two offsets is named when it is the first device's" -body {
    failures [run_case row_worst_d1 row $clamp]
} -result {{row_worst_d1: row off centroid, centroids of 2 devices against the centre 0.650 um, the worst D1 offset 10.0 nm in x, with D1, D2 one database unit or more off}}

test geometry-row-count "a row against other unit counts fails" -body {
    failures [run_case row_clean row [dict replace $clamp units {2 4 2}]]
} -result {{row_clean: device D1 has 1 units, its parameters call for 2} {row_clean: device D3 has 0 units, its parameters call for 2}}

test geometry-row-extra-device "a device that the parameters leave out fails" -body {
    lindex [failures [run_case row_clean row [dict replace $clamp units {1}]]] 0
} -result {row_clean: 4 units drain into D2, a device that its parameters do not call for}

test geometry-row-no-dummy "a row without its right end dummy fails" -body {
    failures [run_case row_no_dummy row $clamp]
} -result {{row_no_dummy: row at 0.000 um reads DMMMMM from the left, where M is a matched unit, N one beside and D a dummy, not a dummy, the matched units and a dummy}}

test geometry-row-gate "a unit whose gate is on another net fails" -body {
    failures [run_case row_gate row $clamp]
} -result {{row_gate: device D2 has its gates on G1, G2, its parameters call for G1}}

test geometry-row-gate-numbers "a row against other gate numbers fails" -body {
    failures [run_case row_clean row [dict replace $clamp gates {1 2}]]
} -result {{row_clean: device D2 has its gates on G1, its parameters call for G2}}

test geometry-row-source "a unit whose source is on another net fails" -body {
    failures [run_case row_source row $clamp]
} -result {{row_source: device D1 has its sources on S2, its parameters call for S1}}

test geometry-row-wide "a unit of another width fails" -body {
    failures [run_case row_wide row $clamp]
} -result {{row_wide: 1 of 7 units are not sky130_fd_pr__nfet_01v8 units of w 0.2 and l 0.1 um, the first at 0.850 0.100 um is sky130_fd_pr__nfet_01v8 of w 0.220 and l 0.100 um}}

test geometry-row-type "a unit of another device type fails" -body {
    failures [run_case row_type row $clamp]
} -result {{row_type: 1 of 7 units are not sky130_fd_pr__nfet_01v8 units of w 0.2 and l 0.1 um, the first at 1.050 0.100 um is sky130_fd_pr__nfet_01v8_lvt of w 0.200 and l 0.100 um}}

test geometry-row-size "a row against another unit length fails" -body {
    failures [run_case row_clean row [dict replace $clamp l 0.15]]
} -result {{row_clean: 7 of 7 units are not sky130_fd_pr__nfet_01v8 units of w 0.2 and l 0.15 um, the first at 0.050 0.100 um is sky130_fd_pr__nfet_01v8 of w 0.200 and l 0.100 um}}

# GROUPS
set group_parameters {type nfet_01v8 w 0.2 l 0.1 units {2 2} rows 2 beside {2 1} gates {1 2 1 3} sources {1 1 2 1}}
set grid_parameters {type nfet_01v8 w 0.2 l 0.1 units {1 4 4} rows 3}

test geometry-group-clean "a clean group with devices beside passes" -body {
    set results [run_case group_clean group $group_parameters]
    list [statuses $results] [lindex $results 1 1] [lindex $results 2 1] [lindex $results 3 1]
} -result {pass {group_clean: 4 devices of 2, 2, 2, 1 units with their gates and sources on the numbered nets} {group_clean: centroids of 2 devices against the centre 0.350 0.350 um, the worst D1 offset 0.0 0.0 nm} {group_clean: 2 rows of 7 units, each with a dummy at both ends and between the matched units and those beside}}

test geometry-group-grid "a clean 3 by 3 group with one device at the centre passes" -body {
    set results [run_case group_grid group $grid_parameters]
    list [statuses $results] [lindex $results 2 1]
} -result {pass {group_grid: centroids of 3 devices against the centre 0.450 0.600 um, the worst D1 offset 0.0 0.0 nm}}

# Hand calculation: D3's gates start at y 0, 100, 100 and 200 units, centres
# 20, 120, 120 and 220, which average 120, the centre of the span from 0 to
# 240. Moving the left one up by 2 units moves that mean by 2 / 4 units, 2.5 nm.
test geometry-group-half-unit "a group centroid half a database unit off in y passes" -body {
    set results [run_case group_grid_half_unit group $grid_parameters]
    list [statuses $results] [lindex $results 2 1]
} -result {pass {group_grid_half_unit: centroids of 3 devices against the centre 0.450 0.600 um, the worst D3 offset 0.0 2.5 nm}}

test geometry-group-one-unit "a group centroid one database unit off in y fails" -body {
    failures [run_case group_grid_one_unit group $grid_parameters]
} -result {{group_grid_one_unit: group off centroid, centroids of 3 devices against the centre 0.450 0.600 um, the worst D3 offset 0.0 5.0 nm, with D3 one database unit or more off}}

# D1's centroid moves 1 unit left and D3's 2 units up, then D1's 2 left and D3's 1 up
test geometry-group-worst-d3 "the worst of an x and a y offset is named when it is the later device's" -body {
    failures [run_case group_worst_d3 group $grid_parameters]
} -result {{group_worst_d3: group off centroid, centroids of 3 devices against the centre 0.450 0.600 um, the worst D3 offset 0.0 10.0 nm, with D1, D3 one database unit or more off}}

test geometry-group-worst-d1 "the worst of an x and a y offset is named when it is the first device's and negative" -body {
    failures [run_case group_worst_d1 group $grid_parameters]
} -result {{group_worst_d1: group off centroid, centroids of 3 devices against the centre 0.450 0.600 um, the worst D1 offset -10.0 0.0 nm, with D1, D3 one database unit or more off}}

test geometry-group-no-separator "a group without the dummy between its matched units and those beside fails" -body {
    failures [run_case group_no_separator group $group_parameters]
} -result {{group_no_separator: row at 0.000 um reads DMMNND from the left, where M is a matched unit, N one beside and D a dummy, not a dummy, the matched units, a dummy, the units beside and a dummy} {group_no_separator: rows of 6, 7 units, not of one length}}

test geometry-group-gate "a matched unit whose gate is on another net fails" -body {
    failures [run_case group_gate group $group_parameters]
} -result {{group_gate: device D2 has its gates on G1, G2, its parameters call for G2}}

test geometry-group-source "a unit beside whose source is on another net fails" -body {
    failures [run_case group_source group $group_parameters]
} -result {{group_source: device D3 has its sources on S1, S2, its parameters call for S2}}

test geometry-group-count "a group against other counts beside fails" -body {
    failures [run_case group_clean group [dict replace $group_parameters beside {2 2}]]
} -result {{group_clean: device D4 has 1 units, its parameters call for 2}}

test geometry-group-rows "a group against another row count fails" -body {
    failures [run_case group_grid group [dict replace $grid_parameters rows 2]]
} -result {{group_grid: units stand in 3 rows, its parameters call for 2}}

# P+ DUMMIES
set cascode_parameters {type pfet_01v8_lvt w 0.2 l 0.1 units {2 2} sources {1 2}}

test geometry-pdummy-clean "p+ dummies on their well's net pass" -body {
    set results [run_case cascode_clean row $cascode_parameters]
    list [statuses $results] [lindex $results end 1]
} -result {pass {cascode_clean: 2 p+ dummies with their diffusion on their well's net}}

test geometry-pdummy-vdd "a p+ dummy tied to VDD in a well at B fails" -body {
    failures [run_case cascode_dummy_vdd row $cascode_parameters]
} -result {{cascode_dummy_vdd: the dummy at 1.050 0.100 um is on VDD, not on the bulk net B} {cascode_dummy_vdd: p+ dummy at 1.050 0.100 um has its diffusion on VDD, not on its well's net B}}

test geometry-pdummy-gate-on-well "a p+ dummy whose diffusions alone are on VDD fails" -body {
    lindex [failures [run_case cascode_dummy_gate_b row $cascode_parameters]] end
} -result {cascode_dummy_gate_b: p+ dummy at 1.050 0.100 um has its diffusion on VDD, not on its well's net B}

test geometry-pdummy-drain "a p+ dummy with one diffusion on VDD fails" -body {
    lindex [failures [run_case cascode_dummy_drain_vdd row $cascode_parameters]] end
} -result {cascode_dummy_drain_vdd: p+ dummy at 1.050 0.100 um has its diffusion on VDD, not on its well's net B}

test geometry-pdummy-own-well "p+ dummies on a well that is not named B pass" -body {
    set results [run_case ppair_vg pair {type pfet_01v8 units 2 rows 1}]
    list [statuses $results] [lindex $results end 1]
} -result {pass {ppair_vg: 2 p+ dummies with their diffusion on their well's net}}

test geometry-pdummy-named-b "a p+ dummy on B in a well at VG fails" -body {
    failures [run_case ppair_vg_dummy_b pair {type pfet_01v8 units 2 rows 1}]
} -result {{ppair_vg_dummy_b: p+ dummy at 1.050 0.100 um has its diffusion on B, not on its well's net VG}}

# STRINGS
set string_parameters {segments {{pd 2 1 5} {pd 1 1 5}}}

test geometry-string-clean "a p+ string with a dummy at both ends passes" -body {
    set results [run_case string_pd resstring $string_parameters]
    list [statuses $results] [lindex $results 0 1]
} -result {pass {string_pd: the pd group of 3 units has a dummy at both ends}}

test geometry-string-no-dummy "a string whose right end is a unit fails" -body {
    failures [run_case string_no_dummy resstring $string_parameters]
} -result {{string_no_dummy: the pd group reads DRRRR from the left, not DRRRD}}

test geometry-string-count "a string against another unit count fails" -body {
    failures [run_case string_pd resstring {segments {{pd 4 1 5}}}]
} -result {{string_pd: 5 pd units, its parameters call for 6 with the dummies}}

test geometry-string-foreign "a resistor of another kind fails" -body {
    failures [run_case string_foreign resstring $string_parameters]
} -match glob -result {{string_foreign: resistor sky130_fd_pr__res_generic_nd at 0.200 0.000 um is no string unit}}

# CAPACITOR ARRAYS
set cap_parameters {bits 2 base 6 unit 4}

test geometry-cap-clean "a clean array passes with every group at the centre" -body {
    set results [run_case cap_clean caparray $cap_parameters]
    list [statuses $results] [lindex $results 0 1]
} -result {pass {cap_clean: the dummy ring of 16 units is closed}}

# Hand calculation: B1 at y 200 and 100 is 50 units or 250 nm low, and BASE,
# taking the freed place at y 200, is 100 units over its 6 units, 83.3 nm, high
test geometry-cap-off "a group off the centre fails, and so does the group that moved" -body {
    failures [run_case cap_off caparray $cap_parameters]
} -result {{cap_off: group off centroid, centroid of B1 against the centre, offset 0.0 -250.0 nm} {cap_off: group off centroid, centroid of BASE against the centre, offset 0.0 83.3 nm}}

test geometry-cap-hole "a missing unit leaves the grid unfilled" -body {
    failures [run_case cap_hole caparray $cap_parameters]
} -result {{cap_hole: 24 units on 5 columns and 5 rows leave the grid unfilled}}

test geometry-cap-inner-dummy "a dummy inside the ring fails" -body {
    failures [run_case cap_inner_dummy caparray $cap_parameters]
} -result {{cap_inner_dummy: 1 units break the dummy ring, a dummy inside or a unit on the ring} {cap_inner_dummy: group BASE has 5 units, its parameters call for 6} {cap_inner_dummy: group off centroid, centroid of BASE against the centre, offset 100.0 100.0 nm}}

# MISSING AND GARBLED INPUT
test geometry-missing-layout "a missing layout fails" -body {
    failures [run_case missing_layout]
} -match glob -result {{missing_layout: layout */missing_layout.mag is missing}}

test geometry-missing-extraction "an extraction missing beside its layout fails" -body {
    geometry::check_cell abba pair {units 2 rows 1} [file join $cases abba_shared.mag] [file join $cases nothing.ext]
} -match glob -result {{fail {abba: extraction */nothing.ext is missing}}}

test geometry-garbled-layout "a garbled rect line fails" -body {
    failures [run_case garbled_layout]
} -match glob -result {{garbled_layout: layout * line 7: cannot read 'rect 40 0 60'}}

test geometry-garbled-device "a device line without its terminals fails" -body {
    failures [run_case garbled_device]
} -match glob -result {{garbled_device: extraction * line 8: device sky130_fd_pr__nfet_01v8 at 80 0 has not a gate or body and two terminals}}

test geometry-wrong-scale "a layout on another grid fails" -body {
    failures [run_case wrong_scale]
} -match glob -result {{*magscale 1 1 is not the kit's 1 2}}

test geometry-labelled "labels, ports and properties as Magic writes them pass" -body {
    statuses [run_case labelled]
} -result pass

foreach {name message} {
    garbled_use        {*line 27: 'use sky130_cell sky130_cell_0' places a subcell, which a flattened layout has not}
    garbled_box        {*line 27: 'box 0 0 x 10' places a subcell, which a flattened layout has not}
    garbled_properties {*line 27: cannot read 'properties FIXED_BBOX'}
    garbled_node       {*line 12: cannot read node 'node "S" x 12 0 0 ndiff 0 0'}
    garbled_cap        {*line 12: cannot read cap 'cap "S" "DA" one'}
} {
    test geometry-$name "a line of $name that does not read fails" -body {
        failures [run_case $name]
    } -match glob -result [list "$name: $message"]
}

# Rows and groups
test geometry-row-missing-layout "a row whose layout is missing fails" -body {
    failures [run_case row_missing_layout row $clamp]
} -match glob -result {{row_missing_layout: layout */row_missing_layout.mag is missing}}

test geometry-row-missing-extraction "a row whose extraction is missing fails" -body {
    geometry::check_cell row_clean row $clamp [file join $cases row_clean.mag] [file join $cases nothing.ext]
} -match glob -result {{fail {row_clean: extraction */nothing.ext is missing}}}

test geometry-row-garbled "a row's device line without its terminals fails" -body {
    failures [run_case row_garbled row $clamp]
} -match glob -result {{row_garbled: extraction * line 10: device sky130_fd_pr__nfet_01v8 at 160 0 has not a gate or body and two terminals}}

test geometry-parameters-unbalanced "row units with an open brace fail" -body {
    failures [run_case row_clean row [list type nfet_01v8 units "\{1 4"]]
} -result [list "row_clean: row parameter units '\{1 4' is not a list"]

foreach {name primitive parameters message} {
    no-units      row   {type nfet_01v8}                             {row parameters have no units}
    empty-units   row   {type nfet_01v8 units {}}                    {row parameters give no units}
    bad-count     row   {type nfet_01v8 units {1 x}}                 {row units '1 x' and beside '' hold 'x', which is no positive count}
    zero-count    row   {type nfet_01v8 units {0 4}}                 {row units '0 4' and beside '' hold '0', which is no positive count}
    short-gates   row   {type nfet_01v8 units {1 4} gates {1}}       {row gates '1' give 1 numbers for 2 devices}
    bad-source    row   {type nfet_01v8 units {1 4} sources {1 S2}}  {row sources '1 S2' hold 'S2', which is no net number}
    row-beside    row   {type nfet_01v8 units {1 4} beside {2}}      {a row has no devices beside, its parameters give beside '2'}
    no-w          row   {type nfet_01v8 l 0.1 units {1 4}}           {row parameters have no w}
    bad-l         row   {type nfet_01v8 w 0.2 l x units {1 4}}       {row l 'x' is no size in um}
    no-rows       group {type nfet_01v8 units {1 4 4}}               {group parameters have no rows}
    one-row       group {type nfet_01v8 units {1 4 4} rows 1}        {group rows '1' is not a count of two or more}
    short-sources group {type nfet_01v8 units {2 2} rows 2 beside {2 1} sources {1 1 2}} {group sources '1 1 2' give 3 numbers for 4 devices}
} {
    test geometry-parameters-$name "$primitive parameters that do not read fail" -body {
        failures [run_case [expr {$primitive eq "row" ? "row_clean" : "group_grid"}] $primitive $parameters]
    } -result [list "[expr {$primitive eq "row" ? "row_clean" : "group_grid"}]: $message"]
}

# MAIN
test geometry-no-folder "a missing folder is named" -body {
    list [catch {exec tclsh [file join $root tools geometry.tcl] [file join $cases absent]} message] $message
} -match glob -result {1 {geometry: the folder */absent is missing, tools/geometry_extract.tcl writes it*}}

test geometry-unknown-primitive "a primitive without a check fails" -body {
    failures [run_case abba_shared nokit {}]
} -result {{abba_shared: geometry: no check for primitive 'nokit'}}

# COMMAND
test geometry-command-missing "the command names a folder without layouts and exits 1" -setup {
    set empty [makeDirectory geometry_empty]
} -body {
    list [catch {exec tclsh [file join $root tools geometry.tcl] $empty} message] $message
} -cleanup {
    removeDirectory geometry_empty
} -match glob -result {1 {geometry: the folder */geometry_empty holds no flattened layout, tools/geometry_extract.tcl writes them*}}

test geometry-command-usage "the command without a folder exits 2" -body {
    set status [catch {exec tclsh [file join $root tools geometry.tcl]} output options]
    list $status [lindex [dict get $options -errorcode] end] $output
} -result {1 2 {usage: tclsh tools/geometry.tcl [-v] [--sweep FILE] DIRECTORY}}

# LOGIC GATES
test geometry-gate-rings "an inverter's p-tap ring holds its nfet and its n-well ring its pfet" -body {
    statuses [run_case gate_inverter gate {kind inverter n {{0.42 0.15}} p {{0.42 0.15}}}]
} -result pass

test geometry-gate-pfet-outside "a pfet drawn outside the n-well ring fails" -body {
    set results [run_case gate_pfet_outside gate {kind inverter n {{0.42 0.15}} p {{0.42 0.15}}}]
    list [statuses $results] [llength [lsearch -all -glob [failures $results] "*ntap ring*"]]
} -result {{fail pass} 3}

test geometry-gate-stack-rings "a stack's parameters ask every ring to hold every device, which the inverter does not" -body {
    statuses [run_case gate_inverter gate {kind stack type pfet_01v8 w 0.55 l 20 count 2}]
} -result fail

removeDirectory geometry_cases
cleanupTests
