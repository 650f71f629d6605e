# How it was started
puts "arguments: $argv"
puts "folder: [pwd]"
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD
        SIGNOFF_TEMP SIGNOFF_RES SIGNOFF_CAP SIGNOFF_SEED SPICE_USERINIT_DIR OMP_NUM_THREADS} {
    puts "$name: [expr {[info exists env($name)] ? "'$env($name)'" : "unset"}]"
}

# Figures from the project's root; without the file the bench fails
set channel [open figures.txt]
puts -nonewline [read $channel]
close $channel
