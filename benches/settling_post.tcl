# Error of a sample that follows a full-scale jump

source [file join [file dirname [info script]] .. tcl pulses.tcl]

set wave [pulses::read [file join $env(SIGNOFF_DIR) settling.txt]]
set windows [pulses::pairs $wave -track v(xdut.trk) -vinp v(vinp_src) -vinn v(vinn_src) -vdd $env(SIGNOFF_VDD)]
if {[llength $windows] != 9} {
    puts stderr "settling: [llength $windows] conversion windows, expected 9"
    exit 1
}

# Collect the six measured samples
set dts {}
foreach window [lrange $windows 3 8] {
    set dt [dict get $window dt]
    if {$dt eq ""} {
        puts stderr [format "settling: pulse missing at %.1f mV" [dict get $window input_mv]]
        exit 1
    }
    puts [format "sample %+.1f mV: dt = %.1f ps" [dict get $window input_mv] [expr {$dt * 1e12}]]
    lappend dts [expr {$dt * 1e12}]
}
lassign $dts same_high again_high jump_low jump_high jump_low_again same_low

# Refer each jump sample to the sample at the same input that followed no jump
set gain [expr {($again_high - $same_low) / 500.0}]
set errors [list [expr {($jump_low - $same_low) / $gain}] [expr {($jump_high - $again_high) / $gain}] \
    [expr {($jump_low_again - $same_low) / $gain}]]
set worst [pulses::worst $errors]
puts [format "settling_gain_ps_per_mv = %.3f" $gain]
puts [format "settling_error_mv = %.3f" $worst]
puts [format "settling_error_pct = %.3f" [expr {100.0 * abs($worst) / 500.0}]]
