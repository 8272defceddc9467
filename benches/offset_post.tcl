# Offset from two conversions

source [file join [file dirname [info script]] .. tcl pulses.tcl]

set wave [pulses::read [file join $env(SIGNOFF_DIR) offset.txt]]
set windows [pulses::pairs $wave -track v(xdut.trk) -vinp v(vinp_src) -vinn v(vinn_src) -vdd $env(SIGNOFF_VDD)]
if {[llength $windows] != 5} {
    puts stderr "offset: [llength $windows] conversion windows, expected 5"
    exit 1
}
lassign [lrange $windows 3 4] zero step
foreach window [list $zero $step] {
    if {[dict get $window dt] eq ""} {
        puts stderr "offset: pulse missing at [format %.1f [dict get $window input_mv]] mV"
        exit 1
    }
}

# Refer the zero-input time difference to the input through the measured gain
set gain [expr {([dict get $step dt] - [dict get $zero dt]) / ([dict get $step input_mv] - [dict get $zero input_mv])}]
set offset [expr {[dict get $zero input_mv] - [dict get $zero dt] / $gain}]
puts [format "offset_gain_ps_per_mv = %.3f" [expr {$gain * 1e12}]]
puts [format "offset_mv = %.3f" $offset]
