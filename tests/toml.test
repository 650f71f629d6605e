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

# NAMES GIVEN TWICE
foreach {name text message} {
    key-twice       "a = 1\nb = 2\na = 3"
        {toml: case line 3 defines the key a again, first on line 1}
    table-key-twice "\[vars\]\nat = 1\nat = 2"
        {toml: case line 3 defines the key at again, first on line 2}
    row-key-twice   "\[\[row\]\]\nn = 1\n\[\[row\]\]\nn = 2\nn = 3"
        {toml: case line 5 defines the key n again, first on line 4}
    inline-twice    "at = {temp = 27, vdd = 1.8, temp = 85}"
        {toml: case line 1: an inline table gives the key temp twice: '{temp = 27, vdd = 1.8, temp = 85}'}
    table-twice     "\[vars\]\nat = 1\n\[vars\]\nto = 2"
        {toml: case line 3 gives the table [vars] again, first on line 1}
    array-as-table  "\[\[row\]\]\nn = 1\n\[row\]\nm = 2"
        {toml: case line 3 gives row as a table, which line 1 gives as an array of tables}
    table-as-array  "\[row\]\nm = 2\n\[\[row\]\]\nn = 1"
        {toml: case line 3 gives row as an array of tables, which line 1 gives as a table}
    key-as-table    "vars = 1\n\[vars\]"
        {toml: case line 2 gives vars as a table, which line 1 gives as a key}
    key-as-array    "row = \[1, 2\]\n\[\[row\]\]"
        {toml: case line 2 gives row as an array of tables, which line 1 gives as a key}
} {
    test toml-twice-$name "a name given twice stops the reader with its line" -body {
        toml::parse $text case
    } -returnCodes error -result $message
}

test toml-twice-file "a name given twice in a file stops the reader with the file and line" -body {
    toml::read_file [file join $root tests cases toml table_and_array.toml]
} -returnCodes error -match glob \
    -result {toml: */tests/cases/toml/table_and_array.toml line 7 gives spec as a table, which line 3 gives as an array of tables}

test toml-same-names "a key may stand in each table, and an array of tables may be given again" -body {
    toml::parse "name = 1\n\[vars\]\nname = 2\n\[\[row\]\]\nname = 3\n\[\[row\]\]\nname = 4" case
} -result {name 1 vars {name 2} row {{name 3} {name 4}}}

test toml-missing "a missing file stops the reader" -body {
    toml::read_file [file join $root signoff absent.toml]
} -returnCodes error -match glob -result {toml: cannot read */signoff/absent.toml}

cleanupTests
