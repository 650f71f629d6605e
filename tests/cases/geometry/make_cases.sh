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
