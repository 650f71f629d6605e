package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools toml.tcl]

# READING
test toml-limits "the locked primitive limits read as corners and rows" -body {
    set limits [toml::read_file [file join $root signoff prims.limits.toml]]
    list [dict get $limits kind] [lmap corner [dict get $limits corner] {dict get $corner name}] \
        [dict get [lindex [dict get $limits spec] 1] min]
} -result {analog {tt ss_hh ff_ll} -0.5}

test toml-values "strings, numbers, booleans, arrays over lines and inline tables" -body {
    toml::parse {
# heading
name = "a # b"   # comment
count = -1.5e3
stretch = true
cells = [
    "x",  # one
    "y",
]
[vars]
at = {temp = [-40, 85], vdd = 1.8}
[[row]]
n = 1
[[row]]
n = 2
} case
} -result {name {a # b} count -1.5e3 stretch 1 cells {x y} vars {at {temp {-40 85} vdd 1.8}} row {{n 1} {n 2}}}

# GARBLED INPUT
foreach {name text message} {
    bare-word   {a = b}          {toml: case line 1: 'b' is no string, number or boolean}
    no-comma    {a = [1 2]}      {toml: case line 1: a list is not separated by commas: '[1 2]'}
    open-list   {a = [1, 2}      {toml: case line 1 is not closed: 'a = [1, 2'}
    open-string {a = "x}         {toml: case line 1: a string is not closed: '"x'}
    no-key      {= 3}            {toml: case line 1 cannot be read: '= 3'}
    trailing    {a = 1 2}        {toml: case line 1: text after the value: '1 2'}
} {
    test toml-garbled-$name "a garbled line stops the reader with its line" -body {
        toml::parse $text case
    } -returnCodes error -result $message
}

test toml-missing "a missing file stops the reader" -body {
    toml::read_file [file join $root signoff absent.toml]
} -returnCodes error -match glob -result {toml: cannot read */signoff/absent.toml}

cleanupTests
