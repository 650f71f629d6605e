#!/usr/bin/env bash
# Writes the geometry check's cases into the folder given, where
# tests/geometry.test runs it. Coordinates are Magic internal units of 5 nm,
# gates 20 by 40 units, the ring 20 units wide.
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: make_cases.sh FOLDER" >&2; exit 2; }
mkdir -p "$1"
cd "$1"

mag_head='magic
tech sky130A
magscale 1 2
timestamp 0'
ext_head='timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000'

# Ring of tap, local interconnect and first metal with its inner edge at x1 y1 x2 y2
ring() {
    local x1=$1 y1=$2 x2=$3 y2=$4
    local outer="rect $((x1 - 20)) $((y1 - 20)) $((x2 + 20)) $y1
rect $((x1 - 20)) $y2 $((x2 + 20)) $((y2 + 20))
rect $((x1 - 20)) $y1 $x1 $y2
rect $x2 $y1 $((x2 + 20)) $y2"
    printf '<< psubdiff >>\n%s\n<< locali >>\n%s\n<< metal1 >>\n%s\n' "$outer" "$outer" "$outer"
}

# The bottom side of one layer's frame cut at x 100 to 110, and in
# "bridged" a strap of that layer over the cut's upper half
cut_frame() {
    awk -v layer="$1" -v bridge="$2" '
        /^<< / { section = $0 }
        section == "<< " layer " >>" && $0 == "rect -60 -60 280 -40" {
            print "rect -60 -60 100 -40"
            print "rect 110 -60 280 -40"
            if (bridge) { print "rect 95 -50 115 -10" }
            next
        }
        { print }'
}

# n-tap ring with its first metal, inner edge at x1 y1 x2 y2
nring() {
    ring "$@" | sed 's/^<< psubdiff >>$/<< nsubdiff >>/'
}

# Gate rectangles at x,y points
gates() {
    echo "<< nmos >>"
    for point in "$@"; do
        echo "rect ${point%,*} ${point#*,} $((${point%,*} + 20)) $((${point#*,} + 40))"
    done
}

# device X Y GATE DIFFUSION DIFFUSION
device() {
    echo "device msubckt sky130_fd_pr__nfet_01v8 $1 $2 $(($1 + 1)) $(($2 + 1)) l=20 w=40 \"B\" \"$3\" 40 0 \"$4\" 40 0 \"$5\" 40 0"
}

# Row of six slots, D A B B A D, with the A positions given
abba_mag() {
    { echo "$mag_head"; gates 0,0 "$1",0 80,0 120,0 160,0 200,0; ring -40 -40 260 80; echo "<< end >>"; }
}
abba_ext() {
    { echo "$ext_head"; device 0 0 B B B; device "$1" 0 GA DA S; device 80 0 GB S DB
      device 120 0 GB DB S; device 160 0 GA S DA; device 200 0 B B B; }
}

# CLEAN PAIRS
abba_mag 40 > abba_shared.mag
abba_ext 40 > abba_shared.ext

{ echo "$mag_head"; gates 0,0 40,0 80,0 120,0 0,100 40,100 80,100 120,100; ring -40 -40 180 180; echo "<< end >>"; } > separate_two_rows.mag
{ echo "$ext_head"; device 0 0 B B B; device 40 0 GA S DA; device 80 0 GB S DB; device 120 0 B B B
  device 0 100 B B B; device 40 100 GB S DB; device 80 100 GA S DA; device 120 100 B B B; } > separate_two_rows.ext

# CENTROID LIMIT
# One A unit 1 unit right is half a database unit of centroid, 2 units is one
abba_mag 41 > abba_half_unit.mag
abba_ext 41 > abba_half_unit.ext
abba_mag 42 > abba_one_unit.mag
abba_ext 42 > abba_one_unit.ext

# UNEQUAL CENTROIDS IN BOTH ORDERS
abba_mag 40 > aabb.mag
{ echo "$ext_head"; device 0 0 B B B; device 40 0 GA DA S; device 80 0 GA S DA
  device 120 0 GB DB S; device 160 0 GB S DB; device 200 0 B B B; } > aabb.ext
abba_mag 40 > bbaa.mag
{ echo "$ext_head"; device 0 0 B B B; device 40 0 GB DB S; device 80 0 GB S DB
  device 120 0 GA DA S; device 160 0 GA S DA; device 200 0 B B B; } > bbaa.ext

# MISSING DUMMY
{ echo "$mag_head"; gates 0,0 40,0 80,0 120,0 160,0; ring -40 -40 260 80; echo "<< end >>"; } > abba_no_dummy.mag
abba_ext 40 | grep -v ' 200 0 ' > abba_no_dummy.ext

# RINGS
# A one-unit gap in the tap's bottom side, local interconnect and first metal left closed
abba_mag 40 | sed 's/^rect -60 -60 280 -40$/rect -60 -60 100 -40\nrect 101 -60 280 -40/' \
    | awk '/<< locali >>/ { metal = 1 } metal && /^rect 101 -60 280 -40$/ { next } metal && /^rect -60 -60 100 -40$/ { print "rect -60 -60 280 -40"; next } { print }' > ring_gap.mag
abba_ext 40 > ring_gap.ext

# Cuts across a whole side of the local interconnect or first metal, open or
# bridged by a strap that lands on the ring
for layer in locali metal1; do
    abba_mag 40 | cut_frame $layer 0 > ring_${layer}_cut.mag
    abba_ext 40 > ring_${layer}_cut.ext
    abba_mag 40 | cut_frame $layer 1 > ring_${layer}_bridged.mag
    abba_ext 40 > ring_${layer}_bridged.ext
done

# A tap bar across the interior above the units
abba_mag 40 | sed 's/^<< locali >>$/rect -40 55 260 65\n<< locali >>/' > ring_second_hole.mag
abba_ext 40 > ring_second_hole.ext

# A ring that closes around the first three slots only
{ echo "$mag_head"; gates 0,0 40,0 80,0 120,0 160,0 200,0; ring -40 -40 110 80; echo "<< end >>"; } > ring_short.mag
abba_ext 40 > ring_short.ext

# MIRRORS
# device X Y GATE DIFFUSION DIFFUSION as above, D O I O D and D I O D rows
mirror_mag() {
    { echo "$mag_head"; gates "$@"; ring -40 -40 220 80; echo "<< end >>"; }
}
mirror_mag 0,0 40,0 80,0 120,0 160,0 > mirror_1to2.mag
{ echo "$ext_head"; device 0 0 B B B; device 40 0 IN S OUT; device 80 0 IN IN S
  device 120 0 IN OUT S; device 160 0 B B B; } > mirror_1to2.ext
mirror_mag 0,0 40,0 82,0 120,0 160,0 > mirror_1to2_off.mag
{ echo "$ext_head"; device 0 0 B B B; device 40 0 IN S OUT; device 82 0 IN IN S
  device 120 0 IN OUT S; device 160 0 B B B; } > mirror_1to2_off.ext
# D I O D with the output unit at the x given, 80 on the pitch of 40
mirror_1to1() {
    mirror_mag 0,0 40,0 "$2",0 120,0 > "$1.mag"
    { echo "$ext_head"; device 0 0 B B B; device 40 0 IN IN S; device "$2" 0 IN S OUT; device 120 0 B B B; } > "$1.ext"
}
mirror_1to1 mirror_1to1 80
mirror_1to1 mirror_1to1_half_unit 81
mirror_1to1 mirror_1to1_one_unit 82
mirror_1to1 mirror_1to1_off 84

# D O I O O D with the output unit right of the input at the x given, 120 on the pitch
mirror_1to3() {
    mirror_mag 0,0 40,0 80,0 "$2",0 160,0 200,0 > "$1.mag"
    { echo "$ext_head"; device 0 0 B B B; device 40 0 IN S OUT; device 80 0 IN IN S
      device "$2" 0 IN OUT S; device 160 0 IN S OUT; device 200 0 B B B; } > "$1.ext"
}
mirror_1to3 mirror_1to3 120
mirror_1to3 mirror_1to3_off 126
mirror_mag 0,0 40,0 80,0 120,0 160,0 > mirror_open_gate.mag
{ echo "$ext_head"; device 0 0 B B B; device 40 0 X S OUT; device 80 0 IN IN S
  device 120 0 IN OUT S; device 160 0 B B B; } > mirror_open_gate.ext

# STRINGS
# resistor X Y MODEL BODY TERMINAL TERMINAL, a body's lower-left point
resistor() {
    echo "device rsubckt $3 $1 $2 $(($1 + 1)) $(($2 + 1)) l=200 w=40 \"$4\" \"a_$1_$2#\" 0 0 \"$5\" 40 0 \"$6\" 40 0"
}
pd=sky130_fd_pr__res_generic_pd
string_mag() {
    { echo "$mag_head"; nring -40 -40 220 240; ring -100 -100 280 300; echo "<< end >>"; }
}
string_mag > string_pd.mag
{ echo "$ext_head"; resistor 0 0 $pd NW NW NW; resistor 40 0 $pd NW T0 n0; resistor 80 0 $pd NW n0 T1
  resistor 120 0 $pd NW T1 T2; resistor 160 0 $pd NW NW NW; } > string_pd.ext
string_mag > string_no_dummy.mag
{ echo "$ext_head"; resistor 0 0 $pd NW NW NW; resistor 40 0 $pd NW T0 n0; resistor 80 0 $pd NW n0 T1
  resistor 120 0 $pd NW T1 T2; resistor 160 0 $pd NW T2 T3; } > string_no_dummy.ext
string_mag > string_foreign.mag
{ echo "$ext_head"; resistor 0 0 $pd NW NW NW; resistor 40 0 sky130_fd_pr__res_generic_nd NW T0 n0; } > string_foreign.ext

# CAPACITOR ARRAYS
# mim X Y TOP BOTTOM on a 5 by 5 grid of pitch 100, a 3 by 3 active core
mim() {
    echo "device csubckt sky130_fd_pr__cap_mim_m3_1 $1 $2 $(($1 + 1)) $(($2 + 1)) w=80 l=80 \"None\" \"$3\" 320 0 \"$4\" 0 0"
}
cap_ext() {
    echo "$ext_head"
    for y in 0 100 200 300 400; do
        for x in 0 100 200 300 400; do
            if [ $x = 0 ] || [ $y = 0 ] || [ $x = 400 ] || [ $y = 400 ]; then
                mim $x $y VSS VSS
            else
                mim $x $y TOP "$("$@" $x $y)"
            fi
        done
    done
}
clean_group() {
    case "$1,$2" in
        200,200) echo B0 ;; 100,200|300,200) echo B1 ;; *) echo BASE ;;
    esac
}
off_group() {
    case "$1,$2" in
        200,200) echo B0 ;; 100,200|300,100) echo B1 ;; *) echo BASE ;;
    esac
}
{ echo "$mag_head"; echo "<< end >>"; } > cap_clean.mag
cap_ext clean_group > cap_clean.ext
cp cap_clean.mag cap_off.mag
cap_ext off_group > cap_off.ext
cp cap_clean.mag cap_hole.mag
cap_ext clean_group | grep -v ' 300 300 301 301 ' > cap_hole.ext
cp cap_clean.mag cap_inner_dummy.mag
cap_ext clean_group | sed 's/ 100 100 101 101 \(.*\) "TOP" 320 0 "BASE"/ 100 100 101 101 \1 "VSS" 320 0 "VSS"/' > cap_inner_dummy.ext

# GARBLED AND MISSING INPUT
abba_mag 40 | sed 's/^rect 40 0 60 40$/rect 40 0 60/' > garbled_layout.mag
abba_ext 40 > garbled_layout.ext
abba_mag 40 > garbled_device.mag
abba_ext 40 | sed 's/^\(device .* 80 0 81 1 l=20 w=40 "B" "GB" 40 0\).*/\1/' > garbled_device.ext
abba_mag 40 | sed 's/^magscale 1 2$/magscale 1 1/' > wrong_scale.mag
abba_ext 40 > wrong_scale.ext

# Labels and ports as Magic writes them pass; words after the keywords that
# the check does not measure must still read
abba_mag 40 | sed 's/^<< end >>$/<< labels >>\nrlabel metal1 -60 -60 -40 -40 0 B\nport 1 nsew\n<< properties >>\nstring FIXED_BBOX 0 0 10 10\n<< end >>/' > labelled.mag
abba_ext 40 > labelled.ext
abba_mag 40 | sed 's/^<< end >>$/use sky130_cell sky130_cell_0\n<< end >>/' > garbled_use.mag
abba_ext 40 > garbled_use.ext
abba_mag 40 | sed 's/^<< end >>$/box 0 0 x 10\n<< end >>/' > garbled_box.mag
abba_ext 40 > garbled_box.ext
abba_mag 40 | sed 's/^<< end >>$/properties FIXED_BBOX\n<< end >>/' > garbled_properties.mag
abba_ext 40 > garbled_properties.ext
abba_mag 40 > garbled_node.mag
{ abba_ext 40; echo 'node "S" x 12 0 0 ndiff 0 0'; } > garbled_node.ext
abba_mag 40 > garbled_cap.mag
{ abba_ext 40; echo 'cap "S" "DA" one'; } > garbled_cap.ext
abba_ext 40 > missing_layout.ext

# ROWS AND GROUPS
# mos MODEL X Y WELL GATE DIFFUSION DIFFUSION, for any device type and well
mos() {
    echo "device msubckt sky130_fd_pr__$1 $2 $3 $(($2 + 1)) $(($3 + 1)) l=20 w=40 \"$4\" \"$5\" 40 0 \"$6\" 40 0 \"$7\" 40 0"
}

# Gate rectangles of one layer at x,y points
gates_on() {
    local layer=$1
    shift
    gates "$@" | sed "s/^<< nmos >>$/<< $layer >>/"
}

# Clamp and latch input of units {1 4}, which read D D2 D2 D1 D2 D2 D on a
# pitch of 40, with the second D2 unit and the D1 unit at the x given (80 and
# 120 in place)
clamp_mag() {
    { echo "$mag_head"; gates 0,0 40,0 "$1",0 "$2",0 160,0 200,0 240,0; ring -40 -40 300 80; echo "<< end >>"; }
}
clamp_ext() {
    { echo "$ext_head"; device 0 0 B B B; device 40 0 G1 S1 D2; device "$1" 0 G1 D2 S1
      device "$2" 0 G1 S1 D1; device 160 0 G1 S1 D2; device 200 0 G1 D2 S1; device 240 0 B B B; }
}
clamp() {
    clamp_mag "$2" "$3" > "$1.mag"
    clamp_ext "$2" "$3" > "$1.ext"
}
clamp row_clean 80 120

# Row centroid limit, and two devices off by unequal amounts in both orders
clamp row_half_unit 82 120
clamp row_one_unit 84 120
clamp row_worst_d2 72 121
clamp row_worst_d1 76 122

# Row faults, a unit wider than the rest and one of another type among them
{ echo "$mag_head"; gates 0,0 40,0 80,0 120,0 160,0 200,0; ring -40 -40 300 80; echo "<< end >>"; } > row_no_dummy.mag
clamp_ext 80 120 | grep -v ' 240 0 241 1 ' > row_no_dummy.ext
clamp_mag 80 120 > row_gate.mag
clamp_ext 80 120 | sed 's/ 160 0 161 1 \(.*\) "B" "G1" / 160 0 161 1 \1 "B" "G2" /' > row_gate.ext
clamp_mag 80 120 > row_source.mag
clamp_ext 80 120 | sed 's/ 120 0 121 1 \(.*\) "S1" 40 0 "D1"/ 120 0 121 1 \1 "S2" 40 0 "D1"/' > row_source.ext
clamp_mag 80 120 > row_wide.mag
clamp_ext 80 120 | sed 's/ 160 0 161 1 l=20 w=40 / 160 0 161 1 l=20 w=44 /' > row_wide.ext
clamp_mag 80 120 > row_type.mag
clamp_ext 80 120 | sed 's/nfet_01v8 200 0 /nfet_01v8_lvt 200 0 /' > row_type.ext
clamp_mag 80 120 > row_garbled.mag
clamp_ext 80 120 | sed 's/^\(device .* 160 0 161 1 l=20 w=40 "B" "G1" 40 0\).*/\1/' > row_garbled.ext
clamp_ext 80 120 > row_missing_layout.ext

# Group of units {2 2} on two rows with {2 1} beside, gates {1 2 1 3} and
# sources {1 1 2 1}. Slots 0 to 3 of the matched grid hold D1 D2 D2 D1.
group_mag() {
    { echo "$mag_head"; gates 0,0 40,0 80,0 120,0 160,0 200,0 240,0 0,100 40,100 80,100 120,100 160,100 200,100 240,100
      ring -40 -40 300 180; echo "<< end >>"; }
}
group_ext() {
    { echo "$ext_head"; device 0 0 B B B; device 40 0 G1 S1 D1; device 80 0 G2 D2 S1; device 120 0 B B B
      device 160 0 G1 S2 D3; device 200 0 G3 S1 D4; device 240 0 B B B
      device 0 100 B B B; device 40 100 G2 S1 D2; device 80 100 G1 D1 S1; device 120 100 B B B
      device 160 100 G1 D3 S2; device 200 100 B B B; device 240 100 B B B; }
}
group_mag > group_clean.mag
group_ext > group_clean.ext
group_mag | grep -v '^rect 120 0 140 40$' > group_no_separator.mag
group_ext | grep -v ' 120 0 121 1 ' > group_no_separator.ext
group_mag > group_gate.mag
group_ext | sed 's/ 40 100 41 101 \(.*\) "B" "G2" / 40 100 41 101 \1 "B" "G1" /' > group_gate.ext
group_mag > group_source.mag
group_ext | sed 's/ 160 100 161 101 \(.*\) "S2" 40 0$/ 160 100 161 101 \1 "S1" 40 0/' > group_source.ext

# 3 by 3 group of units {1 4 4} with D1 at the centre, D2 at the corners and
# D3 at the edges, and the centre unit's x and the left edge unit's y given
# (80 and 100 in place)
grid_points() {
    echo 0,0 40,0 80,0 120,0 160,0 0,100 40,"$2" "$1",100 120,100 160,100 0,200 40,200 80,200 120,200 160,200
}
grid() {
    { echo "$mag_head"; gates $(grid_points "$2" "$3"); ring -40 -40 220 280; echo "<< end >>"; } > "$1.mag"
    { echo "$ext_head"
      device 0 0 B B B; device 40 0 G1 S1 D2; device 80 0 G1 D3 S1; device 120 0 G1 S1 D2; device 160 0 B B B
      device 0 100 B B B; device 40 "$3" G1 S1 D3; device "$2" 100 G1 D1 S1; device 120 100 G1 S1 D3; device 160 100 B B B
      device 0 200 B B B; device 40 200 G1 D2 S1; device 80 200 G1 S1 D3; device 120 200 G1 D2 S1; device 160 200 B B B
    } > "$1.ext"
}
grid group_grid 80 100
grid group_grid_half_unit 80 102
grid group_grid_one_unit 80 104
grid group_worst_d3 79 108
grid group_worst_d1 78 104

# P+ DUMMIES
# Cascode row of pfet_01v8_lvt units {2 2} with sources {1 2}, D D1 D2 D2 D1
# D, in an n-well ring at B inside a p-tap ring at VSS. The right end dummy's
# gate and diffusions are the three nets given.
lvt=pfet_01v8_lvt
cascode() {
    { echo "$mag_head"; gates_on pmoslvt 0,0 40,0 80,0 120,0 160,0 200,0; nring -40 -40 260 80; ring -100 -100 320 140
      echo "<< end >>"; } > "$1.mag"
    { echo "$ext_head"; mos $lvt 0 0 B B B B; mos $lvt 40 0 B G1 S1 D1; mos $lvt 80 0 B G1 D2 S2
      mos $lvt 120 0 B G1 S2 D2; mos $lvt 160 0 B G1 D1 S1; mos $lvt 200 0 B "$2" "$3" "$4"; } > "$1.ext"
}
cascode cascode_clean B B B
cascode cascode_dummy_vdd VDD VDD VDD
cascode cascode_dummy_gate_b B VDD VDD
cascode cascode_dummy_drain_vdd B B VDD

# pfet pair whose well and dummies are on the net given, one dummy on the other
ppair() {
    { echo "$mag_head"; gates_on pmos 0,0 40,0 80,0 120,0 160,0 200,0; nring -40 -40 260 80; ring -100 -100 320 140
      echo "<< end >>"; } > "$1.mag"
    { echo "$ext_head"; mos pfet_01v8 0 0 "$2" "$2" "$2" "$2"; mos pfet_01v8 40 0 "$2" GA DA S
      mos pfet_01v8 80 0 "$2" GB S DB; mos pfet_01v8 120 0 "$2" GB DB S; mos pfet_01v8 160 0 "$2" GA S DA
      mos pfet_01v8 200 0 "$2" "$3" "$3" "$3"; } > "$1.ext"
}
ppair ppair_vg VG VG
ppair ppair_vg_dummy_b VG B

# LOGIC GATES
# An inverter, its nfet in the p-tap ring and its pfet in the n-well ring
# above, and the same with the pfet drawn outside its ring
gate_cell() {
    { echo "$mag_head"; gates 0,0; gates_on pmos "$2",200; ring -40 -40 60 80; nring -40 160 60 280; echo "<< end >>"; } > "$1.mag"
    { echo "$ext_head"; mos nfet_01v8 0 0 VSS A Y VSS; mos pfet_01v8 "$2" 200 VDD A Y VDD; } > "$1.ext"
}
gate_cell gate_inverter 0
gate_cell gate_pfet_outside 100
