# Offset from two conversions

source [file join [file dirname [info script]] .. tcl pulses.tcl]
source [file join [file dirname [info script]] .. tcl operating_point.tcl]

set wave [pulses::read [file join $env(SIGNOFF_DIR) offset.txt]]
set windows [pulses::pairs $wave -track v(xdut.trk) -vinp v(vinp_src) -vinn v(vinn_src) -vdd $env(SIGNOFF_VDD)]
if {[llength $windows] != 2} {
    puts stderr "offset: [llength $windows] conversion windows, expected 2"
    exit 1
}
lassign $windows zero step

# Check that the run started from its operating point
if {[catch {
    op::check_log [file join $env(SIGNOFF_DIR) run.log]
    set error_pct [op::reference_error [pulses::column $wave time] [pulses::column $wave v(xdut.xcore.rsref)] \
        [dict get $step start]]
    puts [format "reference_start_error_pct = %.4f" $error_pct]
    op::check_reference $error_pct offset
} message]} {
    puts stderr "offset: $message"
    exit 1
}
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
