# Ramp measurement

source [file join [file dirname [info script]] .. tcl pulses.tcl]
source [file join [file dirname [info script]] .. tcl operating_point.tcl]

set vdd $env(SIGNOFF_VDD)
set wave [pulses::read [file join $env(SIGNOFF_DIR) ramp.txt]]
set windows [pulses::pairs $wave -track v(xdut.trk) -vinp v(vinp_src) -vinn v(vinn_src) -vdd $vdd]

# Drop the settling conversion
if {[llength $windows] < 12} {
    puts stderr "ramp: [llength $windows] conversion windows, expected 12"
    exit 1
}
set measured [lrange $windows 1 11]

# Check that the run started from its operating point
if {[catch {
    op::check_log [file join $env(SIGNOFF_DIR) run.log]
    set error_pct [op::reference_error [pulses::column $wave time] [pulses::column $wave v(xdut.xcore.rsref)] \
        [dict get [lindex $windows end] start]]
    puts [format "reference_start_error_pct = %.4f" $error_pct]
    op::check_reference $error_pct ramp
} message]} {
    puts stderr "ramp: $message"
    exit 1
}

# Print each sample
set inputs {}
set dts {}
foreach window $measured {
    set input [format %.1f [dict get $window input_mv]]
    set dt [dict get $window dt]
    if {$dt eq ""} {
        puts "step $input mV: pulse missing"
    } else {
        puts [format "step %s mV: dt = %.1f ps" $input [expr {$dt * 1e12}]]
        lappend inputs $input
        lappend dts [expr {$dt * 1e12}]
    }
    puts [format "sign_level = %.3f" [expr {abs([dict get $window sign]) < 5e-4 ? 0.0 : [dict get $window sign]}]]
}
puts "conversion_errors = [pulses::errors $measured]"

# Slope and straightness of the samples that converted
if {[llength $dts] >= 2} {
    lassign [pulses::fit $inputs $dts] slope intercept
    puts [format "gain_ps_per_mv = %.3f" $slope]
    puts [format "linearity_pct = %.3f" [pulses::linearity $inputs $dts]]
}

# Buffer gain and settling at the end of tracking
set times [dict get $wave time]
set gains {}
set errors {}
foreach window $measured {
    set at [dict get $window start]
    set bufp [pulses::sample $times [dict get $wave v(xdut.bufp)] $at]
    set bufn [pulses::sample $times [dict get $wave v(xdut.bufn)] $at]
    set capp [pulses::sample $times [dict get $wave v(xdut.capp)] $at]
    set capn [pulses::sample $times [dict get $wave v(xdut.capn)] $at]
    lappend gains [expr {1000.0 * ($bufp - $bufn)}]
    lappend errors [expr {1000.0 * ($capp - $bufp)}] [expr {1000.0 * ($capn - $bufn)}]
}
lassign [pulses::fit [lmap w $measured {dict get $w input_mv}] $gains] buffer_gain
puts [format "buffer_gain = %.4f" $buffer_gain]
puts [format "track_error_mv = %.3f" [pulses::worst $errors]]
