# Conversion timing

source [file join [file dirname [info script]] .. tcl pulses.tcl]

set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]
set wave [pulses::read [file join $env(SIGNOFF_DIR) conversion.txt]]
set times [pulses::column $wave time]

# First crossing of a signal after a time, failing where there is none
proc edge {name direction after {level ""}} {
    global wave times half
    if {$level eq ""} {
        set level $half
    }
    set found [pulses::first_in [pulses::crossings $times [pulses::column $wave $name] $level $direction] $after inf]
    if {$found eq ""} {
        error "conversion: $name has no $direction crossing of [format %.3f $level] V after [format %.1f [expr {$after * 1e9}]] ns"
    }
    return $found
}

proc value {name at} {
    global wave times
    return [pulses::sample $times [pulses::column $wave $name] $at]
}

proc report {name value {format %.3f}} {
    puts "$name = [format $format $value]"
}

proc main {} {
    global wave times half

    # Take the last conversion window
    set windows [pulses::pairs $wave -track v(xdut.trk) -vinp v(vinp_src) -vinn v(vinn_src) -vdd $::vdd]
    if {[llength $windows] != 4} {
        error "conversion: [llength $windows] conversion windows, expected 4"
    }
    set window [lindex $windows end]
    set start [dict get $window start]
    set end [dict get $window end]
    report input_mv [dict get $window input_mv]
    report clock_fall_ns [expr {$start * 1e9}]

    # Measure the non-overlap of trk and win
    set track_fall [edge v(xdut.trk) fall [expr {$start - 5e-9}]]
    set window_rise [edge v(xdut.win) rise $track_fall]
    report nonoverlap_ns [expr {($window_rise - $track_fall) * 1e9}]
    report clock_to_window_ns [expr {($window_rise - $start) * 1e9}]

    # Find each trip and the band of the ramp common to both sides
    set trips [dict create]
    set tops {}
    foreach side {p n} {
        set trip_time [edge v(xdut.xcore.det$side) rise $window_rise]
        dict set trips $side $trip_time
        lappend tops [value v(xdut.cap$side) $window_rise]
    }
    set top [tcl::mathfunc::min {*}$tops]
    set bottom [expr {([value v(xdut.capp) [dict get $trips p]] + [value v(xdut.capn) [dict get $trips n]]) / 2.0}]
    set upper [expr {$top - 0.25 * ($top - $bottom)}]
    set lower [expr {$bottom + 0.25 * ($top - $bottom)}]
    report band_upper_v $upper %.4f
    report band_lower_v $lower %.4f

    # Measure each side from win
    set times_out {}
    foreach side {p n} {
        set cap v(xdut.cap$side)
        set trip_time [dict get $trips $side]
        set slope [expr {($upper - $lower) / ([edge $cap fall $window_rise $lower] - [edge $cap fall $window_rise $upper])}]
        report start_$side\_v [value $cap $window_rise] %.4f
        report trip_$side\_v [value $cap $trip_time] %.4f
        report slope_$side\_mv_per_ns [expr {$slope * 1e-6}]
        report window_to_trip_$side\_ns [expr {($trip_time - $window_rise) * 1e9}]
        set done [edge v(xdut.done$side) rise $window_rise]
        set out [edge v(out$side) rise $window_rise]
        report window_to_done_$side\_ns [expr {($done - $window_rise) * 1e9}]
        report window_to_out_$side\_ns [expr {($out - $window_rise) * 1e9}]
        report done_to_out_$side\_ns [expr {($out - $done) * 1e9}]
        lappend times_out $out
    }
    report dt_ps [expr {[dict get $window dt] * 1e12}] %.1f

    # Find where sign is released and where it settles high for the positive input
    if {[value v(sign) $window_rise] > $half} {
        report window_to_sign_release_ns [expr {([edge v(sign) fall $window_rise] - $window_rise) * 1e9}]
    }
    set sign_rise [edge v(sign) rise $window_rise]
    report window_to_sign_ns [expr {($sign_rise - $window_rise) * 1e9}]
    report earlier_pulse_to_sign_ns [expr {($sign_rise - [tcl::mathfunc::min {*}$times_out]) * 1e9}]
    report later_pulse_to_sign_ns [expr {($sign_rise - [tcl::mathfunc::max {*}$times_out]) * 1e9}]
    report sign_level [dict get $window sign]

    # Measure the end of the window
    set window_fall [edge v(xdut.win) fall $window_rise]
    report window_fall_ns [expr {$window_fall * 1e9}]
    foreach name {outp outn} {
        report $name\_fall_after_window_ns [expr {([edge v($name) fall $window_rise] - $window_fall) * 1e9}]
    }
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
