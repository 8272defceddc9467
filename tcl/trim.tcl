# Production gain trim

source [file join [file dirname [file normalize [info script]]] pulses.tcl]
source [file join [file dirname [file normalize [info script]]] operating_point.tcl]

namespace eval trim {
    variable target 40.0
    variable lowest 20.0
    variable highest 100.0
    variable default_code 12
    variable settling {0 0 0}
    variable period 500e-9
    variable common_mode 0.9
    variable params [dict create]
    variable reference_error ""
}

# Gain in ps/mV from the measured conversions, refusing a bad measurement
proc trim::gain {windows} {
    variable lowest
    variable highest
    set inputs {}
    set dts {}
    foreach window $windows {
        set input [dict get $window input_mv]
        set dt [dict get $window dt]
        if {$dt eq ""} {
            error "trim: missing pulse at [format %.1f $input] mV"
        }
        if {abs($input) > 25.0 && $dt * $input <= 0} {
            error "trim: time difference of the wrong sign at [format %.1f $input] mV"
        }
        lappend inputs $input
        lappend dts [expr {$dt * 1e12}]
    }
    lassign [pulses::fit $inputs $dts] slope
    check $slope
    return $slope
}

# Stop on a gain no trim code can be meant for
proc trim::check {gain} {
    variable lowest
    variable highest
    if {$gain < $lowest || $gain > $highest} {
        error "trim: gain [format %.2f $gain] ps/mV outside [format %g $lowest] to [format %g $highest] ps/mV"
    }
}

# Binary search from the MSB, then the nearer of the last code and its neighbour
#
# The gain falls as the code rises, so a bit is kept while the gain with it
# is still above the target.
proc trim::search {measure} {
    variable target
    set gains [dict create]
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set gain [{*}$measure $trial]
        check $gain
        dict set gains $trial $gain
        if {$gain >= $target} {
            set code $trial
        }
    }

    # Measure the last code and the neighbour across the target
    if {![dict exists $gains $code]} {
        set gain [{*}$measure $code]
        check $gain
        dict set gains $code $gain
    }
    set neighbour [expr {[dict get $gains $code] > $target ? $code + 1 : $code - 1}]
    if {$neighbour >= 0 && $neighbour <= 31} {
        if {![dict exists $gains $neighbour]} {
            set gain [{*}$measure $neighbour]
            check $gain
            dict set gains $neighbour $gain
        }
        if {abs([dict get $gains $neighbour] - $target) < abs([dict get $gains $code] - $target)} {
            set code $neighbour
        }
    }
    return [dict create code $code gain [dict get $gains $code] gains $gains]
}

# Input waveform for one side, one step a conversion
proc trim::pwl {steps sign} {
    variable period
    variable common_mode
    set points [list 0 [expr {$common_mode + $sign * [lindex $steps 0] / 2000.0}]]
    for {set k 1} {$k < [llength $steps]} {incr k} {
        set before [expr {$common_mode + $sign * [lindex $steps [expr {$k - 1}]] / 2000.0}]
        set after [expr {$common_mode + $sign * [lindex $steps $k] / 2000.0}]
        set at [expr {$k * $period - $period / 4.0}]
        lappend points [expr {$at - 0.5e-9}] $before [expr {$at + 0.5e-9}] $after
    }
    return [join $points " "]
}

# Simulate the macro at one code over a list of steps
#
# The first conversions are dropped, as many as the procedure's settling
# conversions unless discard names another count.
proc trim::simulate {name code steps {discard ""}} {
    variable period
    variable params
    variable settling
    variable reference_error
    global env
    if {$discard eq ""} {
        set discard [llength $settling]
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set stop [expr {[llength $steps] * $period + 20e-9}]

    set channel [open $deck w]
    puts $channel "poisevtc trim run at code $code"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root spice poisevtc.spice]"
    puts $channel ".include [file join $root benches harness.sp]"
    puts $channel ".include [file join $root benches solver.sp]"

    # Write the run's own parameters after the harness, because the last .param wins
    dict for {key value} $params {
        puts $channel ".param $key=$value"
    }
    puts $channel ".param trim_code=$code"
    puts $channel "vinp vinp_src 0 pwl([pwl $steps 1])"
    puts $channel "vinn vinn_src 0 pwl([pwl $steps -1])"
    puts $channel ".save v(clk) v(xdut.trk) v(vinp_src) v(vinn_src) v(outp) v(outn) v(sign) v(xdut.xcore.rsref)"
    puts $channel ".tran 0.1n $stop 0 {max_step}"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "option numdgt=7"
    puts $channel "run"
    puts $channel "wrdata $name.txt v(clk) v(xdut.trk) v(vinp_src) v(vinn_src) v(outp) v(outn) v(sign) v(xdut.xcore.rsref)"
    puts $channel {shell cat /proc/$$/stat}
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    set log [file join $folder $name.log]
    set wave [file join $folder $name.txt]
    file delete -force $wave
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^Error.*$} $text found] || ![file exists $wave]} {
        if {![info exists found]} {
            set found $message
        }
        error "trim: ngspice failed at code $code ($found), see $log"
    }

    set data [pulses::read $wave]
    set windows [pulses::pairs $data -track v(xdut.trk) -vinp v(vinp_src) -vinn v(vinn_src) -vdd $env(SIGNOFF_VDD)]
    if {[llength $windows] != [llength $steps]} {
        error "trim: [llength $windows] conversions at code $code, expected [llength $steps]"
    }

    # Check that the run started from its operating point
    op::check_log $log
    set reference_error [op::reference_error [pulses::column $data time] [pulses::column $data v(xdut.xcore.rsref)] \
        [dict get [lindex $windows end] start]]
    op::check_reference $reference_error "trim run $name at code $code"
    return [lrange $windows $discard end]
}

# Gain at one code from plus and minus 200 mV
proc trim::measure {code} {
    variable settling
    set windows [simulate code$code $code [concat $settling {200 -200}]]
    set gain [gain $windows]
    puts [format "code %2d: gain %.3f ps/mV" $code $gain]
    return $gain
}

# Production procedure and the ramp at the chosen code
proc trim::main {} {
    variable default_code
    variable settling
    puts "trim: searching at corner $::env(SIGNOFF_CORNER)"
    set result [search {apply {{code} {
        upvar #0 trim::cache cache
        if {![dict exists $cache $code]} {
            dict set cache $code [trim::measure $code]
        }
        return [dict get $cache $code]
    }}}]
    set code [dict get $result code]
    puts "trim_code = $code"

    # Gain before trim, at the default code
    if {[dict exists [dict get $result gains] $default_code]} {
        set untrimmed [dict get [dict get $result gains] $default_code]
    } else {
        set untrimmed [measure $default_code]
    }
    puts [format "gain_untrimmed_ps_per_mv = %.3f" $untrimmed]

    # Ramp at the chosen code
    set steps {}
    for {set input -250} {$input <= 250} {incr input 50} {
        lappend steps $input
    }
    set windows [simulate ramp $code [concat $settling $steps]]
    set inputs [lmap w $windows {dict get $w input_mv}]
    set dts {}
    foreach window $windows {
        if {[dict get $window dt] eq ""} {
            error "trim: missing pulse in the ramp at code $code"
        }
        lappend dts [expr {[dict get $window dt] * 1e12}]
        puts [format "step %6.1f mV: dt = %.1f ps" [dict get $window input_mv] [lindex $dts end]]
    }
    lassign [pulses::fit $inputs $dts] slope
    puts [format "gain_ps_per_mv = %.3f" $slope]
    puts [format "linearity_pct = %.3f" [pulses::linearity $inputs $dts]]
    puts "ramp_errors = [pulses::errors $windows]"
}

namespace eval trim {
    variable cache [dict create]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main} message]} {
        puts stderr $message
        exit 1
    }
}
