# Model records over every code and a fine sweep

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

namespace eval records {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Build the runner against the fit kept for one corner
proc records::runner {corner} {
    variable root
    set folder [file join $root build model $corner]
    foreach name {poisevtc_params.svh corner.txt} {
        if {![file exists [file join $folder $name]]} {
            error "records: no model fit kept for $corner ([file join $folder $name] is missing), run make model CORNER=$corner"
        }
    }
    set channel [open [file join $folder corner.txt] r]
    set conditions [read $channel]
    close $channel
    if {![dict exists $conditions vdd]} {
        error "records: [file join $folder corner.txt] names no supply"
    }
    return [list [fit::build $folder] $folder [dict get $conditions vdd]]
}

# Average relative error of one side's conversion time against its own line, in %
proc records::relative {inputs times} {
    lassign [pulses::fit $inputs $times] slope intercept
    set sum 0.0
    foreach x $inputs t $times {
        set line [expr {$slope * $x + $intercept}]
        if {$line <= 0} {
            error "records: the fitted conversion time is not positive at $x mV"
        }
        set sum [expr {$sum + abs($t - $line) / $line}]
    }
    return [expr {100.0 * $sum / [llength $inputs]}]
}

# The same error from a transistor ramp's waveform, after its discarded conversions
proc records::ramp_file {path discarded vdd} {
    set wave [pulses::read $path]
    set windows [lrange [pulses::pairs $wave -track v(xdut.trk) -vinp v(vinp_src) -vinn v(vinn_src) -vdd $vdd] $discarded end]
    set inputs {}
    set times {}
    foreach window $windows {
        if {[dict get $window outp] eq ""} {
            error "records: missing pulse at [dict get $window input_mv] mV in $path"
        }
        lappend inputs [dict get $window input_mv]
        lappend times [expr {1e12 * ([dict get $window outp] - [dict get $window start])}]
    }
    puts [format "%s: %d conversions, average relative error of the p side's time %.5f %%" $path [llength $inputs] [relative $inputs $times]]
}

# Gain against every code at each corner
proc records::codes {corners} {
    variable root
    set table [dict create]
    foreach corner $corners {
        puts "records: gain at every code, $corner"
        lassign [runner $corner] binary folder vdd
        dict set table $corner [fit::model_gains $binary $folder $vdd]
    }
    set channel [open [file join $root build model codes.txt] w]
    puts $channel "code [join $corners { }]"
    puts "code  [join [lmap corner $corners {format %8s $corner}] { }]"
    for {set code 0} {$code < 32} {incr code} {
        set row [lmap corner $corners {format %8.3f [lindex [dict get $table $corner] $code]}]
        puts $channel "$code [join $row { }]"
        puts [format "%4d  %s" $code [join $row { }]]
    }
    close $channel
}

# 501 steps over plus and minus 250 mV at the code nearest 40 ps/mV
proc records::linearity {corners} {
    variable root
    set channel [open [file join $root build model linearity.txt] w]
    puts $channel "corner input_mv dt_ps deviation_ps"
    foreach corner $corners {
        lassign [runner $corner] binary folder vdd
        set gains [fit::model_gains $binary $folder $vdd]
        set code 0
        for {set k 1} {$k < 32} {incr k} {
            if {abs([lindex $gains $k] - $fit::target) < abs([lindex $gains $code] - $fit::target)} {
                set code $k
            }
        }
        puts "records: 501-point sweep at $corner, code $code"
        set conversions [list $code 0 $code 0 $code 0]
        for {set step 0} {$step <= 500} {incr step} {
            lappend conversions $code [expr {-250.0 + $step}]
        }
        set windows [lrange [fit::simulate $binary $folder sweep $conversions $vdd] 3 end]
        set inputs {}
        set dts {}
        set times {}
        foreach window $windows {
            if {![string is double -strict [dict get $window dt]]} {
                error "records: missing pulse at [dict get $window input_mv] mV at $corner"
            }
            lappend inputs [dict get $window input_mv]
            lappend dts [dict get $window dt]
            lappend times [dict get $window tp]
        }
        lassign [pulses::fit $inputs $dts] slope intercept
        foreach x $inputs y $dts {
            puts $channel [format "%s %.1f %.4f %.5f" $corner $x $y [expr {$y - $slope * $x - $intercept}]]
        }

        puts [format "%s: code %d, gain %.3f ps/mV, linearity %.4f %% of span, average relative error of the p side's time %.5f %%" \
            $corner $code $slope [pulses::linearity $inputs $dts] [relative $inputs $times]]
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set what [lindex $argv 0]
    if {$what eq "ramp" && [llength $argv] == 4} {
        set script [list records::ramp_file {*}[lrange $argv 1 end]]
    } elseif {$what in {codes linearity} && [llength $argv] >= 2} {
        set script [list records::$what [lrange $argv 1 end]]
    } else {
        puts stderr "usage: tclsh tcl/model_records.tcl codes|linearity CORNER... or ramp WAVEFORM DISCARDED VDD"
        exit 2
    }
    if {[catch $script message]} {
        puts stderr $message
        exit 1
    }
}
