# Gain at one trim code

source [file join [file dirname [file normalize [info script]]] trim.tcl]

# Read a run setting, or its default
proc setting {name default} {
    set key SIGNOFF_[string toupper $name]
    if {[info exists ::env($key)] && $::env($key) ne ""} {
        return $::env($key)
    }
    return $default
}

proc main {} {
    set code [setting code $trim::default_code]
    if {![string is double -strict $code] || $code != int($code) || $code < 0 || $code > 31} {
        error "gain: trim code $code is not a whole number from 0 to 31"
    }
    set code [expr {int($code)}]

    # Take the input common mode and harness parameters of this run
    set trim::common_mode [setting vcm_in $trim::common_mode]
    set shown {}
    foreach name {rsource track_time} {
        set value [setting $name ""]
        if {$value ne ""} {
            dict set trim::params $name $value
        }
        lappend shown "$name [expr {$value eq "" ? "harness" : $value}]"
    }
    puts [format "gain: corner %s, vdd %s V, temp %s C, code %d, vcm_in %s V, %s" \
        $::env(SIGNOFF_CORNER) $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP) $code $trim::common_mode [join $shown ", "]]

    # Discard the settling conversions, then plus and minus 200 mV
    set windows [trim::simulate gain $code [concat $trim::settling {200 -200}]]
    set gain [trim::gain $windows]

    set inputs [lmap window $windows {dict get $window input_mv}]
    set dts [lmap window $windows {expr {[dict get $window dt] * 1e12}}]
    lassign [pulses::fit $inputs $dts] slope intercept
    foreach input $inputs dt $dts {
        puts [format "step %6.1f mV: dt = %.1f ps" $input $dt]
    }
    puts "trim_code = $code"
    puts [format "gain_ps_per_mv = %.3f" $gain]
    puts [format "offset_mv = %.3f" [expr {-$intercept / $slope}]]
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
