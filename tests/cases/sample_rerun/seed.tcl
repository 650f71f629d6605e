# Seed as the bench sees it, in its environment and in its header
puts "SIGNOFF_SEED: '$env(SIGNOFF_SEED)'"
set channel [open $env(SIGNOFF_HEADER)]
foreach line [split [read $channel] \n] {
    if {[string match ".option seed=*" $line]} {
        puts "header: '$line'"
    }
}
close $channel

# Figures for the judge, from figures.txt beside the script where a test
# wrote one
set figures [file join [file dirname [info script]] figures.txt]
if {[file exists $figures]} {
    set channel [open $figures]
    puts -nonewline [read $channel]
    close $channel
} else {
    puts "freq_err_pct = 0.2"
}

# The broken bench fails after its output
exit [expr {$argv eq "fail"}]
