# Pulse-pair measurement

namespace eval pulses {
    namespace export read crossings pairs fit linearity worst errors
}

# Read an ngspice wrdata file with one time column and vector names
proc pulses::read {path} {
    if {![file readable $path]} {
        error "pulses: cannot read waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "pulses: $path holds [llength $lines] lines, too few for a waveform"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "pulses: $path has no header line starting with time"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row 1
    set previous -inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "pulses: $path line $row has [llength $fields] fields, expected $width (truncated?)"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "pulses: $path line $row has a value that is not a number: $field"
            }
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "pulses: $path line $row goes back in time ($time after $previous)"
        }
        set previous $time
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [lindex $fields $i]
        }
    }

    set wave [dict create]
    foreach name $names column $columns {
        dict set wave $name $column
    }
    return $wave
}

# Fetch one named column, failing clearly where it is absent
proc pulses::column {wave name} {
    if {![dict exists $wave $name]} {
        error "pulses: waveform has no column $name (has [dict keys $wave])"
    }
    return [dict get $wave $name]
}

# Times where a signal crosses a level, linearly interpolated
proc pulses::crossings {times values level edge} {
    set result {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($edge eq "rise" && $rising) || ($edge eq "fall" && $falling)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $result
}

# Value of a signal at a time, linearly interpolated
proc pulses::sample {times values at} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $at} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
    error "pulses: time $at lies beyond the waveform's end"
}

# First crossing inside a window, or an empty string
proc pulses::first_in {edges start end} {
    foreach t $edges {
        if {$t > $start && $t < $end} {
            return $t
        }
    }
    return ""
}

# Measure every conversion window of a waveform
#
# A window runs from a falling crossing of the clock to its next rising
# crossing. Options: -clock -track -outp -outn -sign -vinp -vinn name the
# columns, -vdd the supply (threshold at half of it).
proc pulses::pairs {wave args} {
    set options [dict create -clock v(clk) -track "" -outp v(outp) -outn v(outn) \
        -sign v(sign) -vinp v(vinp) -vinn v(vinn) -vdd 1.8]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "pulses: unknown option $key"
        }
        dict set options $key $value
    }
    set level [expr {[dict get $options -vdd] / 2.0}]
    set times [column $wave time]

    set clock [column $wave [dict get $options -clock]]
    set falls [crossings $times $clock $level fall]
    set rises [crossings $times $clock $level rise]
    set outp_rises [crossings $times [column $wave [dict get $options -outp]] $level rise]
    set outn_rises [crossings $times [column $wave [dict get $options -outn]] $level rise]
    set sign [column $wave [dict get $options -sign]]
    set vinp [column $wave [dict get $options -vinp]]
    set vinn [column $wave [dict get $options -vinn]]
    set track_rises {}
    if {[dict get $options -track] ne ""} {
        set track_rises [crossings $times [column $wave [dict get $options -track]] $level rise]
    }

    set result {}
    foreach start $falls {
        set end ""
        foreach t $rises {
            if {$t > $start} {
                set end $t
                break
            }
        }
        if {$end eq ""} {
            break
        }

        # Take the input at the sampling instant
        set input_mv [expr {1000.0 * ([sample $times $vinp $start] - [sample $times $vinn $start])}]

        # Take sign where tracking starts
        set track_start $end
        if {[llength $track_rises]} {
            set found [first_in $track_rises $end [expr {$end + 50e-9}]]
            if {$found eq ""} {
                error "pulses: no track edge within 50 ns of the clock edge at $end"
            }
            set track_start $found
        }
        set sign_level [expr {[sample $times $sign $track_start] / [dict get $options -vdd]}]

        set tp [first_in $outp_rises $start $end]
        set tn [first_in $outn_rises $start $end]
        set dt ""
        if {$tp ne "" && $tn ne ""} {
            set dt [expr {$tp - $tn}]
        }
        lappend result [dict create start $start end $end input_mv $input_mv \
            outp $tp outn $tn dt $dt sign $sign_level]
    }
    if {[llength $result] == 0} {
        error "pulses: the waveform holds no whole conversion window"
    }
    return $result
}

# Least-squares line through points
proc pulses::fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "pulses: a fit needs two or more points with one value each"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "pulses: a fit needs two different inputs"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    return [list $slope $intercept]
}

# Largest magnitude of a list
proc pulses::worst {values} {
    if {[llength $values] == 0} {
        error "pulses: no values to pick a worst from"
    }
    set largest 0.0
    foreach v $values {
        if {abs($v) > abs($largest)} {
            set largest $v
        }
    }
    return $largest
}

# Largest deviation from the best-fit line, in percent of the fitted span
proc pulses::linearity {xs ys} {
    lassign [fit $xs $ys] slope intercept
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    set span [expr {abs($slope * ($xmax - $xmin))}]
    if {$span == 0} {
        error "pulses: the fitted output span is zero"
    }
    set deviations {}
    foreach x $xs y $ys {
        lappend deviations [expr {$y - ($slope * $x + $intercept)}]
    }
    return [expr {100.0 * abs([worst $deviations]) / $span}]
}

# Count conversion errors over measured windows
#
# A window counts once if a pulse is missing, if its time difference does not
# move the way the input moved since the last window (steps under 1 mV are not
# judged), or if sign is wrong where the input lies beyond the dead band.
proc pulses::errors {windows {dead_band_mv 25.0}} {
    set count 0
    set previous ""
    foreach window $windows {
        set input [dict get $window input_mv]
        set dt [dict get $window dt]
        set bad 0
        if {$dt eq ""} {
            set bad 1
        } else {
            if {$previous ne "" && [dict get $previous dt] ne ""} {
                set step [expr {$input - [dict get $previous input_mv]}]
                set change [expr {$dt - [dict get $previous dt]}]
                if {abs($step) >= 1.0 && $step * $change <= 0} {
                    set bad 1
                }
            }
        }
        if {abs($input) > $dead_band_mv} {
            set high [expr {[dict get $window sign] > 0.5}]
            if {$high != ($input > 0)} {
                set bad 1
            }
        }
        incr count $bad
        set previous $window
    }
    return $count
}

package provide pulses 1.0
