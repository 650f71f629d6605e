# The part of TOML that signoff's configurations use: keys with strings,
# numbers, booleans, arrays and inline tables, [tables] and [[arrays of
# tables]]. Anything else stops the reader with the file and line.
namespace eval toml {
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
}

proc toml::read_file {path} {
    if {![file readable $path]} {
        error "toml: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse $text $path]
}

proc toml::parse {text where} {
    set result [dict create]
    set target {}
    set scope {}
    set defined [dict create]
    set pending ""
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$pending eq ""} {
            set start $number
        }
        append pending " " $line
        set pending [string trim $pending]
        if {$pending eq "" || [depth $pending] > 0} {
            continue
        }
        set statement $pending
        set pending ""
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $statement -> name]} {
            set defined [define $defined {} $name array $where $start]
            set list [expr {[dict exists $result $name] ? [dict get $result $name] : {}}]
            lappend list [dict create]
            dict set result $name $list
            set target [list array $name]
            set scope [list $name [llength $list]]
        } elseif {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $statement -> name]} {
            set defined [define $defined {} $name table $where $start]
            dict set result $name [dict create]
            set target [list table $name]
            set scope [list $name]
        } elseif {[regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $statement -> key raw]} {
            if {[catch {value $raw} parsed]} {
                error "toml: $where line $start: $parsed"
            }
            set defined [define $defined $scope $key key $where $start]
            lassign $target kind name
            switch -- $kind {
                array {
                    set list [dict get $result $name]
                    set last [lindex $list end]
                    dict set last $key $parsed
                    lset list end $last
                    dict set result $name $list
                }
                table {
                    dict set result $name $key $parsed
                }
                default {
                    dict set result $key $parsed
                }
            }
        } else {
            error "toml: $where line $start cannot be read: '$statement'"
        }
    }
    if {$pending ne ""} {
        error "toml: $where line $start is not closed: '$pending'"
    }
    return $result
}

# A name's first use in its scope. Only an array of tables may be given
# again, each time as a new table.
proc toml::define {defined scope name kind where line} {
    set entry [list $scope $name]
    if {![dict exists $defined $entry]} {
        return [dict set defined $entry [list $kind $line]]
    }
    lassign [dict get $defined $entry] first_kind first_line
    set phrases {key "a key" table "a table" array "an array of tables"}
    if {$kind ne $first_kind} {
        error "toml: $where line $line gives $name as [dict get $phrases $kind], which line $first_line gives as [dict get $phrases $first_kind]"
    }
    if {$kind eq "key"} {
        error "toml: $where line $line defines the key $name again, first on line $first_line"
    }
    if {$kind eq "table"} {
        error "toml: $where line $line gives the table \[$name\] again, first on line $first_line"
    }
    return $defined
}

# Where a text's comment starts, or its length, and how many brackets and
# braces stay open before it, all outside strings
proc toml::scan {text} {
    set depth 0
    set quoted 0
    for {set index 0} {$index < [string length $text]} {incr index} {
        set char [string index $text $index]
        if {$char eq "\\" && $quoted} {
            incr index
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$quoted} {
            continue
        } elseif {$char eq "#"} {
            break
        } elseif {$char eq "\[" || $char eq "\{"} {
            incr depth
        } elseif {$char eq "\]" || $char eq "\}"} {
            incr depth -1
        }
    }
    return [list $index $depth]
}

proc toml::strip_comment {line} {
    return [string range $line 0 [lindex [scan $line] 0]-1]
}

proc toml::depth {text} {
    return [lindex [scan $text] 1]
}

# One value, all of the text
proc toml::value {text} {
    lassign [scan_value [string trim $text] 0] parsed next
    if {[string trim [string range $text $next end]] ne ""} {
        error "text after the value: '[string trim $text]'"
    }
    return $parsed
}

# Value starting at index, and the index after it
proc toml::scan_value {text index} {
    variable number
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    set char [string index $text $index]
    if {$char eq "\""} {
        set result ""
        for {incr index} {$index < [string length $text]} {incr index} {
            set char [string index $text $index]
            if {$char eq "\\"} {
                incr index
                append result [string map {n \n t \t} [string index $text $index]]
            } elseif {$char eq "\""} {
                return [list $result [expr {$index + 1}]]
            } else {
                append result $char
            }
        }
        error "a string is not closed: '$text'"
    }
    if {$char eq "\[" || $char eq "\{"} {
        set table [expr {$char eq "\{"}]
        set close [expr {$table ? "\}" : "\]"}]
        set items {}
        incr index
        while {1} {
            while {[string is space -strict [string index $text $index]]} {
                incr index
            }
            if {[string index $text $index] eq $close} {
                return [list $items [expr {$index + 1}]]
            }
            if {$table} {
                if {![regexp -start $index {\A([A-Za-z0-9_-]+)\s*=} $text match key]} {
                    error "an inline table key cannot be read: '$text'"
                }
                if {[dict exists $items $key]} {
                    error "an inline table gives the key $key twice: '$text'"
                }
                incr index [string length $match]
                lassign [scan_value $text $index] item index
                lappend items $key $item
            } else {
                lassign [scan_value $text $index] item index
                lappend items $item
            }
            while {[string is space -strict [string index $text $index]]} {
                incr index
            }
            set char [string index $text $index]
            if {$char eq ","} {
                incr index
            } elseif {$char ne $close} {
                error "a list is not separated by commas: '$text'"
            }
        }
    }
    if {![regexp -start $index {\A[^,\]\}\s]+} $text word]} {
        error "no value: '$text'"
    }
    set next [expr {$index + [string length $word]}]
    if {$word in {true false}} {
        return [list [expr {$word eq "true"}] $next]
    }
    if {[regexp $number [string map {_ ""} $word]]} {
        return [list [string map {_ ""} $word] $next]
    }
    error "'$word' is no string, number or boolean"
}
