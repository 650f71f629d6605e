package require tcltest
namespace import tcltest::*
package require glacialtick

# UNITS
test string-hpo-instances "high_po units are named by their width" -body {
    lmap instance [dict get [glacialtick::resstring_layout {segments {{hpo 1 0.35 30.58} {xpo 1 0.69 10}}}] instances] {
        lrange $instance 2 3
    }
} -result {{sky130_fd_pr__res_high_po_0p35 {l 30.58}} {sky130_fd_pr__res_xhigh_po_0p69 {l 10}} {sky130_fd_pr__res_high_po_0p35 {l 30.58}} {sky130_fd_pr__res_high_po_0p35 {l 30.58}} {sky130_fd_pr__res_xhigh_po_0p69 {l 10}} {sky130_fd_pr__res_xhigh_po_0p69 {l 10}}}

test string-hpo-ports "a high_po string has no well port" -body {
    dict get [glacialtick::resstring_layout {segments {{hpo 2 0.35 20} {hpo 2 0.35 20}}}] ports
} -result {T0 T1 T2 VSS}

test string-hpo-width "a high_po width that the kit does not name is refused" -body {
    glacialtick::resstring_layout {segments {{hpo 1 0.5 20}}}
} -returnCodes error -result {resstring: hpo units come in 0.35, 0.69, 1.41, 2.85 and 5.73 um, got 0.5 um}

test string-xpo-width "xhigh_po keeps its widths" -body {
    glacialtick::resstring_layout {segments {{xpo 1 0.35 20}}}
} -returnCodes error -result {resstring: xpo units come in 0.69, 1.41, 2.85 and 5.73 um, got 0.35 um}

test string-hpo-short "a high_po unit under 0.5 um long is refused" -body {
    glacialtick::resstring_layout {segments {{hpo 1 0.35 0.495}}}
} -returnCodes error -result {resstring: an hpo unit needs l of 0.5 um or more, got 0.495 um}

test string-kind "an unknown kind is refused" -body {
    glacialtick::resstring_layout {segments {{nokit 1 1 5}}}
} -returnCodes error -result {resstring: segment kind must be pd, xpo or hpo, got 'nokit'}

test string-contiguous "a kind split by another is refused" -body {
    glacialtick::resstring_layout {segments {{hpo 1 0.35 20} {xpo 1 0.69 10} {hpo 1 0.35 20}}}
} -returnCodes error -result {resstring: the hpo segments must be contiguous}

cleanupTests
