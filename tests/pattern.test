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
set pair $glacialtick::pair_terminals

test islands-shared-abba "ABBA shares one island with drains at the ends" -body {
    lindex [glacialtick::row_islands {A B B A} shared $pair] 1
} -result {gates {GA GB GB GA} nodes {DA S DB S DA}}

test islands-shared-dummies "dummy islands close the row at both ends" -body {
    set islands [glacialtick::row_islands {A B} shared $pair]
    list [llength $islands] [lindex $islands 0] [lindex $islands end]
} -result {3 {gates B nodes {B B}} {gates B nodes {B B}}}

test islands-separate "separate units put the source on the left" -body {
    lrange [glacialtick::row_islands {A B} separate $pair] 1 2
} -result {{gates GA nodes {S DA}} {gates GB nodes {S DB}}}

test islands-centre-dummy "a centre dummy has every terminal on the bulk" -body {
    lindex [glacialtick::row_islands {B D B} separate $pair] 2
} -result {gates B nodes {B B}}

test islands-shared-drain-change "a change of device on a drain cannot share diffusion" -body {
    glacialtick::row_islands {A B A} shared $pair
} -returnCodes error -match glob -result {*changes device on a drain*}

test islands-shared-dummy "a centre dummy cannot share diffusion" -body {
    glacialtick::row_islands {B D B} shared $pair
} -returnCodes error -match glob -result {*centre dummy cannot share diffusion*}

test islands-unknown-unit "a unit without terminals is refused" -body {
    glacialtick::row_islands {A C} separate $pair
} -returnCodes error -match glob -result {*unit 'C' with no terminals*}

test islands-style "an unknown style is refused" -body {
    glacialtick::row_islands {A B} merged $pair
} -returnCodes error -match glob -result {*style must be shared or separate*}

# MIRROR PATTERNS
foreach {m n row exact} {
    1 1 {I O} 0
    1 2 {O I O} 1
    1 4 {O O I O O} 1
    2 3 {O I O I O} 1
    2 2 {O I I O} 1
    4 2 {O I I I I O} 1
    3 5 {O O I I O I O O} 0
} {
    test mirror-pattern-$m-$n "mirror $m:$n" -body {
        set pattern [glacialtick::mirror_pattern $m $n]
        list [dict get $pattern row] [dict get $pattern exact]
    } -result [list $row $exact]

    test mirror-pattern-count-$m-$n "mirror $m:$n holds m inputs and n outputs" -body {
        set row [dict get [glacialtick::mirror_pattern $m $n] row]
        list [llength [lsearch -all $row I]] [llength [lsearch -all $row O]]
    } -result [list $m $n]
}

test mirror-pattern-centroid "an exact mirror row puts both centroids at the centre" -body {
    set row [dict get [glacialtick::mirror_pattern 2 3] row]
    list [glacialtick::pattern_centroid [list $row] I] [glacialtick::pattern_centroid [list $row] O]
} -result {{2.0 0.0} {2.0 0.0}}

test mirror-pattern-palindrome "every exact row from 1:1 to 6:6 reads the same both ways" -body {
    set wrong {}
    for {set m 1} {$m <= 6} {incr m} {
        for {set n 1} {$n <= 6} {incr n} {
            set pattern [glacialtick::mirror_pattern $m $n]
            set row [dict get $pattern row]
            if {[dict get $pattern exact] != !($m % 2 && $n % 2) ||
                ([dict get $pattern exact] && $row ne [lreverse $row])} {
                lappend wrong $m:$n
            }
        }
    }
    set wrong
} -result {}

test mirror-pattern-zero "a mirror without input units is refused" -body {
    glacialtick::mirror_pattern 0 2
} -returnCodes error -match glob -result {*m must be a positive integer*}

test mirror-pattern-garbled "a garbled count is refused" -body {
    glacialtick::mirror_pattern 1 x
} -returnCodes error -match glob -result {*n must be a positive integer, got 'x'*}

cleanupTests
