# Record tables from signoff sim runs

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# List the logs of one bench under a signoff sim output folder
proc logs {folder bench name} {
    set found [lsort [glob -nocomplain -directory [file join $folder spec $bench] -- */$name]]
    if {![llength $found]} {
        error "records: no $name of bench $bench under $folder"
    }
    return $found
}

# Take one printed figure, failing where it is absent
proc figure {text name path {occurrence 0}} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    set value [lindex $values [expr {2 * $occurrence + 1}]]
    if {$value eq "" || ![string is double -strict $value]} {
        error "records: $path has no figure $name"
    }
    return $value
}

# Turn a setting such as 240n into a number
proc number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum])$} $text -> mantissa suffix]} {
        return [expr {$mantissa * [dict get $scales $suffix]}]
    }
    if {![string is double -strict $text]} {
        error "records: setting $text is not a number"
    }
    return $text
}

# Read the settings and figures of every gain run in a folder
proc gain_runs {folder} {
    set runs {}
    foreach path [logs $folder gain command.log] {
        set text [read_text $path]
        if {![regexp -line {^gain: (.*)$} $text -> settings]} {
            error "records: $path has no settings line"
        }
        set run [dict create log $path]
        foreach pair [split $settings ,] {
            lassign [string trim $pair] key value
            dict set run $key $value
        }
        foreach name {trim_code gain_ps_per_mv offset_mv} {
            dict set run $name [figure $text $name $path]
        }
        lappend runs $run
    }
    return $runs
}

# Pick the one run whose setting matches a value
proc pick {runs key value} {
    set found {}
    foreach run $runs {
        set setting [dict get $run $key]
        if {$setting ne "harness" && [number $setting] == [number $value]} {
            lappend found $run
        }
    }
    if {[llength $found] != 1} {
        error "records: [llength $found] gain runs with $key $value, expected 1"
    }
    return [lindex $found 0]
}

proc percent {value reference} {
    return [expr {100.0 * ($value - $reference) / $reference}]
}

# Print the code chosen by a trim run for one process
proc code {folder process} {
    foreach path [logs $folder trim command.log] {
        set text [read_text $path]
        if {[regexp -line "^trim: searching at corner $process\$" $text]} {
            puts [figure $text trim_code $path]
            return
        }
    }
    error "records: no trim run for corner $process under $folder"
}

# Gain after a 27 C trim and the reference current at -40, 27 and 85 C
proc drift {folder data commit} {
    set temperatures {-40 27 85}
    set rows {}
    foreach process {tt ss ff} {
        set runs [gain_runs [file join $folder gain_$process]]
        set gains [lmap temp $temperatures {dict get [pick $runs temp $temp] gain_ps_per_mv}]
        set codes [lsort -unique [lmap run $runs {dict get $run trim_code}]]
        if {[llength $codes] != 1} {
            error "records: gain runs at $process differ in code ($codes)"
        }

        # Take iref at code 12 from biasdc
        set currents {}
        foreach temp $temperatures {
            set found ""
            foreach path [logs [file join $folder biasdc] biasdc run.log] {
                set deck [read_text [file join [file dirname $path] run.sp]]
                if {[regexp -line "^\\* run at $process\\M" $deck] && [regexp -line {^\.temp (\S+)$} $deck -> at] && $at == $temp} {
                    set found [figure [read_text $path] iref_ua $path 0]
                }
            }
            if {$found eq ""} {
                error "records: no biasdc run at $process and $temp C"
            }
            lappend currents $found
        }
        lappend rows [list $process $codes $gains $currents]
    }

    puts "\nGain after a 27 C trim, ps/mV (core extracted)"
    puts [format "%-8s %5s %9s %9s %9s %9s %9s" process code -40C 27C 85C "-40C %" "85C %"]
    foreach row $rows {
        lassign $row process code gains
        lassign $gains cold room hot
        puts [format "%-8s %5d %9.3f %9.3f %9.3f %+9.2f %+9.2f" $process $code $cold $room $hot \
            [percent $cold $room] [percent $hot $room]]
    }
    puts "\nReference current iref at code 12, uA (biasdc, bias schematic)"
    puts [format "%-8s %9s %9s %9s %9s %9s" process -40C 27C 85C "-40C %" "85C %"]
    foreach row $rows {
        lassign $row process code gains currents
        lassign $currents cold room hot
        puts [format "%-8s %9.4f %9.4f %9.4f %+9.2f %+9.2f" $process $cold $room $hot \
            [percent $cold $room] [percent $hot $room]]
    }

    set channel [open $data w]
    puts $channel "# gain drift after a 27 C trim, core extracted"
    puts $channel "# run: make drift"
    puts $channel "# commit: $commit"
    puts $channel "# process code temp_c gain_ps_per_mv iref_ua"
    foreach row $rows {
        lassign $row process code gains currents
        foreach temp $temperatures gain $gains current $currents {
            puts $channel "$process $code $temp $gain $current"
        }
    }
    close $channel
    puts "\nrecords: wrote $data"
}

# One table row a setting, against the sweep's reference
proc sweep {runs title key values reference {unit ""}} {
    set base [dict get [pick $runs $key $reference] gain_ps_per_mv]
    puts "\n$title, against $reference$unit"
    puts [format "%-10s %12s %9s %11s" $key "gain ps/mV" "change %" "offset mV"]
    foreach value $values {
        set run [pick $runs $key $value]
        set gain [dict get $run gain_ps_per_mv]
        puts [format "%-10s %12.3f %+9.3f %+11.3f" $value$unit $gain [percent $gain $base] [dict get $run offset_mv]]
    }
}

# Gain and offset at tt and code 12 with one condition changed
proc sensitivity {folder} {
    sweep [gain_runs [file join $folder rsource]] "Source resistance a side" rsource {0 100 1000} 0 " Ohm"
    sweep [gain_runs [file join $folder vcm_in]] "Input common mode" vcm_in {0.8 0.9 1.0} 0.9 " V"
    set runs [gain_runs [file join $folder track_time]]
    sweep $runs "Track time (clk high) at 2 MHz" track_time {240n 250n 260n} 250n
    set slope [expr {[percent [dict get [pick $runs track_time 260n] gain_ps_per_mv] [dict get [pick $runs track_time 240n] gain_ps_per_mv]] / 20.0}]
    puts [format "gain change per ns of track time: %+.4f %%" $slope]
    sweep [gain_runs [file join $folder vdd]] "Supply at 27 C" vdd {1.62 1.8 1.98} 1.8 " V"
}

# Gain at a few trim codes
proc codes {folder} {
    set runs [gain_runs [file join $folder code]]
    puts "\nGain against trim code at tt (core extracted)"
    puts [format "%5s %12s %11s" code "gain ps/mV" "offset mV"]
    foreach code {0 8 16 24 31} {
        set run [pick $runs code $code]
        puts [format "%5d %12.3f %+11.3f" $code [dict get $run gain_ps_per_mv] [dict get $run offset_mv]]
    }
}

set command [lindex $argv 0]
if {$command ni {code drift sensitivity codes} || [catch {$command {*}[lrange $argv 1 end]} message]} {
    if {![info exists message]} {
        set message "records: unknown command '$command'"
    }
    puts stderr $message
    exit 1
}
