# Cell, GDS and LEF paths come from the environment: LEF_CELL, LEF_GDS, LEF_OUT, and LEF_PORTS for the
# Verilog port view that gives each pin its direction.
gds readonly true
gds rescale false
gds read $::env(LEF_GDS)
load $::env(LEF_CELL)
select top cell
port makeall

# DIRECTIONS FROM THE PORT VIEW
set view [open $::env(LEF_PORTS)]
set directions [dict create]
foreach line [split [read $view] "\n"] {
    if {[regexp {^\s*(input|output|inout)\s+(\w+)\s*,?\s*$} $line -> direction name]} {
        dict set directions $name $direction
    }
}
close $view
if {[dict size $directions] == 0} {
    puts "error: no port read from $::env(LEF_PORTS)"
    exit 1
}

# PIN CLASS AND USE
# Every inout other than the supplies is a bias line, so it is written as USE ANALOG to keep a chip's
# router and checks from treating it as logic.
set classes {input input output output inout bidirectional}
set placed {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    set name [port $index name]
    if {![dict exists $directions $name]} {
        puts "error: pin $name of $::env(LEF_CELL) has no direction in $::env(LEF_PORTS)"
        exit 1
    }
    set direction [dict get $directions $name]
    switch -- $name {
        VDD {set use power}
        VSS {set use ground}
        default {set use [expr {$direction eq "inout" ? "analog" : "signal"}]}
    }
    port $name class [dict get $classes $direction]
    port $name use $use
    lappend placed $name
}
foreach name [dict keys $directions] {
    if {$name ni $placed} {
        puts "error: port $name of $::env(LEF_PORTS) is no pin of $::env(LEF_CELL)"
        exit 1
    }
}

lef write $::env(LEF_OUT) -hide
quit -noprompt
