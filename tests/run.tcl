#!/usr/bin/env tclsh
# Pulse measurement and trim tests

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl pulses.tcl]
source [file join $here .. tcl operating_point.tcl]
source [file join $here .. tcl trim.tcl]
source [file join $here .. tcl model_records.tcl]
source [file join $here .. tcl topcheck.tcl]
source [file join $here .. tcl cpu_report.tcl]
set cases [file join $here cases]

set passed 0
set failed 0
set missed {}
set listed {}
set channel [open [file join $here known_misses] r]
foreach line [split [read $channel] "\n"] {
    set line [string trim $line]
    if {$line ne "" && ![string match "#*" $line]} {
        lappend listed $line
    }
}
close $channel

# Run one case and report it
proc check {name script} {
    global passed failed missed listed
    if {[catch {uplevel #0 $script} message]} {
        if {$name in $listed} {
            lappend missed $name
            puts "miss  $name (listed): $message"
        } else {
            incr failed
            puts "FAIL  $name: $message"
        }
    } else {
        incr passed
        puts "pass  $name"
    }
}

# Compare within a tolerance
proc near {value expected tolerance what} {
    if {$value eq "" || abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

# Expect an error whose message matches a pattern
proc fails_with {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error where one was expected"
    }
    if {![string match $pattern $message]} {
        error "wrong error: $message"
    }
}

# Known-answer pair
check known_pair {
    set windows [pulses::pairs [pulses::read $cases/known_pair.txt] -track v(trk)]
    if {[llength $windows] != 1} { error "[llength $windows] windows, expected 1" }
    set window [lindex $windows 0]
    near [dict get $window dt] 4.0e-9 1e-12 "time difference"
    near [dict get $window input_mv] 100.0 1e-6 "input"
    near [dict get $window outn] 20.0e-9 1e-12 "outn edge"
    near [dict get $window sign] 1.0 1e-6 "sign level"
    if {[pulses::errors $windows] != 0} { error "errors counted on a good pair" }
}

# Swapped edges flip the sign
check swapped_pair {
    set window [lindex [pulses::pairs [pulses::read $cases/swapped_pair.txt] -track v(trk)] 0]
    near [dict get $window dt] -4.0e-9 1e-12 "time difference"
    near [dict get $window input_mv] -100.0 1e-6 "input"
    near [dict get $window sign] 0.0 1e-6 "sign level"
}

# Sign sampled at the track edge, not the clock edge
check track_edge {
    set window [lindex [pulses::pairs [pulses::read $cases/known_pair.txt]] 0]
    near [dict get $window end] 50.0e-9 1e-12 "window end"
}

# Missing pulse
check missing_pulse {
    set windows [pulses::pairs [pulses::read $cases/missing_pulse.txt] -track v(trk)]
    if {[dict get [lindex $windows 0] dt] ne ""} { error "a time difference without outp" }
    if {[pulses::errors $windows] != 1} { error "missing pulse not counted" }
}

# Broken inputs must fail
check truncated {
    fails_with "*truncated*" { pulses::read $cases/truncated.txt }
}
check garbled {
    fails_with "*not a number*" { pulses::read $cases/garbled.txt }
}
check absent_file {
    fails_with "*cannot read*" { pulses::read $cases/no_such_file.txt }
}
check absent_column {
    fails_with "*no column v(trip)*" { pulses::pairs [pulses::read $cases/known_pair.txt] -outp v(trip) }
}
check no_window {
    fails_with "*no whole conversion window*" { pulses::pairs [pulses::read $cases/no_window.txt] }
}

# Worst picked in both orders
check worst_both_orders {
    near [pulses::worst {0.5 -3.0 2.0}] -3.0 0 "worst"
    near [pulses::worst {2.0 -3.0 0.5}] -3.0 0 "worst"
    near [pulses::worst {-1.0 4.0}] 4.0 0 "worst"
    near [pulses::worst {4.0 -1.0}] 4.0 0 "worst"
}

# Fit and linearity
check fit_slope {
    lassign [pulses::fit {-250 0 250} {-10e-9 0 10e-9}] slope intercept
    near $slope 40e-12 1e-18 "slope"
    near $intercept 0 1e-18 "intercept"
}
check linearity_both_ends {
    set first [pulses::linearity {-200 -100 0 100 200} {-7.9e-9 -4e-9 0 4e-9 8e-9}]
    set last [pulses::linearity {-200 -100 0 100 200} {-8e-9 -4e-9 0 4e-9 7.9e-9}]
    near $first $last 1e-9 "linearity, deviation first against last"
    if {$first <= 0.0 || $first > 1.0} { error "linearity $first % out of range" }
}

# Error counting
check errors_order_and_sign {
    set good [list \
        [dict create input_mv -100.0 dt -4e-9 sign 0.0] \
        [dict create input_mv 0.0 dt 0.0 sign 1.0] \
        [dict create input_mv 100.0 dt 4e-9 sign 1.0]]
    if {[pulses::errors $good] != 0} { error "errors on a good ramp" }
    set disorder [lreplace $good 2 2 [dict create input_mv 100.0 dt -1e-9 sign 1.0]]
    if {[pulses::errors $disorder] != 1} { error "out-of-order step not counted" }
    set wrong [lreplace $good 0 0 [dict create input_mv -100.0 dt -4e-9 sign 1.0]]
    if {[pulses::errors $wrong] != 1} { error "wrong sign not counted" }
    set dead [lreplace $good 1 1 [dict create input_mv 20.0 dt 0.1e-9 sign 0.0]]
    if {[pulses::errors $dead] != 0} { error "sign judged inside the dead band" }
}

# CPU records of a run folder
check cpu_stat_line {
    near [cpu::seconds {4243 (ngspice) R 4241 4243 99 0 -1 4194304 100 0 0 0 1000 200 0 0 20 0 1 0 644658 413278617}] 12.0 1e-9 "seconds"
    if {[cpu::seconds {4243 (tclsh) R 4241 4243 99 0 -1 4194304 100 0 0 0 1000 200}] ne ""} { error "a record of another program" }
    fails_with "*fields*" { cpu::seconds {4243 (ngspice) R 4241 4243 99} }
    fails_with "*integer*" { cpu::seconds {4243 (ngspice) R 4241 4243 99 0 -1 4194304 100 0 0 0 1.5e3 200 0} }
}
check cpu_times_line {
    near [cpu::times "1m2.500s 0m0.500s"] 63.0 1e-9 "times"
    fails_with "*cannot read*" { cpu::times "garbled" }
}
check cpu_folder {
    lassign [cpu::folder $cases/cpu_run/spec/ramp] seconds records
    near $seconds 60.18 1e-9 "seconds after a carriage return and in the other corner"
    if {$records != 2} { error "$records records, expected 2" }
    lassign [cpu::folder $cases/cpu_run/spec/noise] seconds records
    if {$records != 0} { error "a record where none was written" }
}
check cpu_missing_record {
    set missing [cpu::report $cases/cpu_run]
    if {$missing ne "noise/tt"} { error "missing records '$missing', expected noise/tt" }
}

# Trim search on a known gain law
check trim_search {
    set measure {apply {{code} {
        return [expr {40.0 * 36.0 / (24.0 + $code) * 1.30}]
    }}}
    set result [trim::search $measure]
    set code [dict get $result code]
    near [dict get $result gain] 40.0 1.2 "trimmed gain"
    if {$code < 20 || $code > 31} { error "code $code for a gain 1.30 times high" }
}
check trim_search_low {
    set measure {apply {{code} {
        return [expr {40.0 * 36.0 / (24.0 + $code) * 0.75}]
    }}}
    set result [trim::search $measure]
    near [dict get $result gain] 40.0 1.2 "trimmed gain"
}
check trim_rejects_range {
    set measure {apply {{code} { return 150.0 }}}
    fails_with "*outside 20 to 100*" { trim::search $measure }
}
check trim_gain_from_pair {
    near [trim::gain [list [dict create input_mv 200.0 dt 8e-9] [dict create input_mv -200.0 dt -8e-9]]] 40.0 1e-9 "gain"
    fails_with "*missing pulse*" { trim::gain [list [dict create input_mv 200.0 dt ""] [dict create input_mv -200.0 dt -8e-9]] }
    fails_with "*wrong sign*" { trim::gain [list [dict create input_mv 200.0 dt -8e-9] [dict create input_mv -200.0 dt 8e-9]] }
}

# Operating point checks
check op_log_found {
    op::check_log $cases/op_found.log
}
check op_log_transient_op {
    fails_with "*no operating point was found*Transient op started*" { op::check_log $cases/op_transient.log }
}
check op_log_truncated {
    fails_with "*no initial transient solution*" { op::check_log $cases/op_truncated.log }
}
check op_log_absent {
    fails_with "*cannot read*" { op::check_log $cases/no_such.log }
}
check op_reference_known_answer {
    set times {0 1e-6 2e-6 3e-6}
    near [op::reference_error $times {0.2 0.2001 0.2002 0.2003} 2e-6] [expr {100.0 * (1.0 - 0.2 / 0.2002)}] 1e-9 "error below"
    near [op::reference_error $times {0.2002 0.2001 0.2 0.2} 2.5e-6] 0.1 1e-9 "error above"
    near [op::reference_error $times {0.2 0.2 0.2004 0.2004} 1.5e-6] [expr {100.0 * (1.0 - 0.2 / 0.2002)}] 1e-9 "error at an interpolated time"
}
check op_reference_limit {
    op::check_reference 0.019 ramp
    fails_with "*ramp*0.0210% off*did not converge*" { op::check_reference 0.021 ramp }
}
check op_reference_bias_off {
    fails_with "*bias is off*" { op::reference_error {0 1e-6} {0.2 0.0} 1e-6 }
}
check op_reference_garbled {
    fails_with "*3 values for 2 times*" { op::reference_error {0 1e-6} {0.2 0.2 0.2} 1e-6 }
    fails_with "*starts at 1e-9 s*" { op::reference_error {1e-9 1e-6} {0.2 0.2} 1e-6 }
    fails_with "*beyond the waveform*" { op::reference_error {0 1e-6} {0.2 0.2} 2e-6 }
}

# Drawn top level against the deck
set deck [file join $here .. spice poisevtc.spice]
set drawn [file join $here .. build xschem poisevtc.spice]
check topcheck_real_pair {
    topcheck::compare $deck $drawn
}
check topcheck_swapped_ports {
    fails_with "*port 1 is vinp*but vinn*" { topcheck::compare $deck $cases/top_swapped_ports.spice }
}
check topcheck_missing_instance {
    fails_with "*instance xcmfb*missing*" { topcheck::compare $deck $cases/top_missing_instance.spice }
}
check topcheck_absent_file {
    fails_with "*cannot read*" { topcheck::compare $deck $cases/absent.spice }
}
check topcheck_no_subckt {
    fails_with "*has no .subckt poisevtc*" { topcheck::compare $cases/known_pair.txt $deck }
}

# Model fit and records
check fit_figures_parsed {
    set figures [fit::figures "buffer_gain = 0.9044\nnoise line = here\nlabel = text\n  trip_p_v = 8.1e-1"]
    near [dict get $figures buffer_gain] 0.9044 1e-12 "buffer_gain"
    near [dict get $figures trip_p_v] 0.81 1e-12 "trip_p_v"
    if {[dict exists $figures label]} { error "a text value was taken as a figure" }
}
check fit_missing_figure {
    fails_with "*core run printed no ramp_c6_p_3*" { fit::need [dict create ramp_c6_p_4 1e-8] ramp_c6_p_3 core }
}
check fit_current_known_answer {
    near [fit::current 2e-12 0.0 0.5 0.2 [expr {2e-12 * 0.3 / 50e-6}]] 50e-6 1e-15 "current without lambda"
    set high [fit::ramp 2e-12 40e-6 0.2 0.5]
    set low [fit::ramp 2e-12 40e-6 0.2 0.15]
    near [fit::current 2e-12 0.2 0.5 0.15 [expr {$high - $low}]] 40e-6 1e-13 "current with lambda"
    near [fit::current 2e-12 0.2 0.15 0.5 [expr {$low - $high}]] 40e-6 1e-13 "current, levels swapped"
}
check records_relative_error {
    near [records::relative {-10 0 10} {90 100 110}] 0.0 1e-12 "error on a line"
    set third [expr {1.0 / 3.0}]
    set expected [expr {100.0 / 3.0 * ($third / (90 + $third) + 2 * $third / (100 + $third) + $third / (110 + $third))}]
    near [records::relative {-10 0 10} {90 101 110}] $expected 1e-9 "error off a line"
    fails_with "*not positive*" { records::relative {-10 0 10} {-110 -100 -90} }
}
check records_truncated_ramp {
    fails_with "*truncated*" { records::ramp_file $cases/truncated.txt 0 1.8 }
}

puts "missed (listed): [llength $missed]"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
