package require tcltest
namespace import tcltest::*
package require glacialtick

# ACCEPTED ARRANGEMENTS
foreach {units rows expected} {
    2 1 {{A B B A}}
    4 1 {{A B B A A B B A}}
    2 2 {{A B} {B A}}
    4 2 {{A B B A} {B A A B}}
    4 3 {{A B A} {B D B} {A B A}}
} {
    test pattern-accept-$units-$rows "$units units per device in $rows rows" -body {
        glacialtick::pair_pattern $units $rows
    } -result $expected

    test pattern-centroid-$units-$rows "A and B share a centroid, $units units in $rows rows" -body {
        set pattern [glacialtick::pair_pattern $units $rows]
        expr {[glacialtick::pattern_centroid $pattern A] eq [glacialtick::pattern_centroid $pattern B]}
    } -result 1
}

# REFUSED ARRANGEMENTS
foreach {units rows message} {
    1 1 {*1 units per device in one row have no exact common centroid*}
    3 1 {*3 units per device in one row have no exact common centroid*}
    1 2 {*1 units per device in two rows leave an odd count*}
    3 2 {*3 units per device in two rows leave an odd count*}
    3 3 {*three rows are built only as a 3 by 3 grid of 4 units*}
    2 4 {*4 rows are not supported*}
} {
    test pattern-refuse-$units-$rows "$units units per device in $rows rows are refused" -body {
        glacialtick::pair_pattern $units $rows
    } -returnCodes error -match glob -result $message
}

test pattern-garbled-units "units that are not a count are refused" -body {
    glacialtick::pair_pattern two 1
} -returnCodes error -match glob -result {*positive integer, got 'two'*}

test pattern-garbled-rows "zero rows are refused" -body {
    glacialtick::pair_pattern 2 0
} -returnCodes error -match glob -result {*rows must be a positive integer*}

# CENTROID HELPER
test centroid-unequal-a-first "centroid differs when A sits left of B" -body {
    list [glacialtick::pattern_centroid {{A A B B}} A] [glacialtick::pattern_centroid {{A A B B}} B]
} -result {{0.5 0.0} {2.5 0.0}}

test centroid-unequal-b-first "centroid differs when B sits left of A" -body {
    list [glacialtick::pattern_centroid {{B B A A}} A] [glacialtick::pattern_centroid {{B B A A}} B]
} -result {{2.5 0.0} {0.5 0.0}}

test centroid-missing "a symbol that is absent is an error" -body {
    glacialtick::pattern_centroid {{A A}} B
} -returnCodes error -result {pattern has no unit 'B'}

# DIFFUSION ISLANDS
test islands-shared-abba "ABBA shares one island with drains at the ends" -body {
    lindex [glacialtick::row_islands {A B B A} shared] 1
} -result {gates {GA GB GB GA} nodes {DA S DB S DA}}

test islands-shared-dummies "dummy islands close the row at both ends" -body {
    set islands [glacialtick::row_islands {A B} shared]
    list [llength $islands] [lindex $islands 0] [lindex $islands end]
} -result {3 {gates B nodes {B B}} {gates B nodes {B B}}}

test islands-separate "separate units put the source on the left" -body {
    lrange [glacialtick::row_islands {A B} separate] 1 2
} -result {{gates GA nodes {S DA}} {gates GB nodes {S DB}}}

test islands-centre-dummy "a centre dummy has every terminal on the bulk" -body {
    lindex [glacialtick::row_islands {B D B} separate] 2
} -result {gates B nodes {B B}}

test islands-shared-drain-change "a change of device on a drain cannot share diffusion" -body {
    glacialtick::row_islands {A B A} shared
} -returnCodes error -match glob -result {*changes device on a drain*}

test islands-shared-dummy "a centre dummy cannot share diffusion" -body {
    glacialtick::row_islands {B D B} shared
} -returnCodes error -match glob -result {*centre dummy cannot share diffusion*}

test islands-style "an unknown style is refused" -body {
    glacialtick::row_islands {A B} merged
} -returnCodes error -match glob -result {*style must be shared or separate*}

cleanupTests
