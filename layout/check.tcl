# vtc_core views and checks
source [file join [file dirname [info script]] vtc_core.tcl]

# Write the GDS
select top cell
expand
gds write vtc_core.gds
puts "layout: wrote vtc_core.gds"

# Check the flattened cell with the full rules
flatten -nolabels -dotoplabels vtc_core_flat
load vtc_core_flat
select top cell
drc style drc(full)
drc euclidean on
box grow c 10um
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes])"
    incr errors [llength $boxes]
}
puts "drc errors = $errors"

# Extract devices and wiring capacitance
extract do local
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o vtc_core_flat.spice
puts "layout: extracted vtc_core_flat.spice"

# Sum the wiring capacitance from each capacitor net to ground
set ground {capp 0.0 capn 0.0}
set netlist [open vtc_core_flat.spice]
while {[gets $netlist line] >= 0} {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afpn]?)} $line -> first second value unit]} continue
    set value [expr {$value * [dict get {a 1e-3 f 1.0 p 1e3 n 1e6 {} 1e15} $unit]}]
    foreach {net other} [list $first $second $second $first] {
        if {[dict exists $ground $net] && $other eq "vss"} { dict set ground $net [expr {[dict get $ground $net] + $value}] }
    }
}
close $netlist
puts [format "capacitance to ground: capp = %.2f fF, capn = %.2f fF, difference = %.2f fF" \
    [dict get $ground capp] [dict get $ground capn] [expr {[dict get $ground capp] - [dict get $ground capn]}]]
quit -noprompt
