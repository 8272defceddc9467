# Operating point checks

namespace eval op {
    variable limit_pct 0.02
}

# Refuse a run that did not start from a found operating point
#
# When gmin and source stepping both fail, ngspice starts the transient from
# a transient operating point and says so only in a note. The run then looks
# normal, but its latches can start metastable.
proc op::check_log {path} {
    if {![file readable $path]} {
        error "op: cannot read the ngspice log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach note {"Transient op started" "source stepping failed"} {
        if {[string first $note $text] >= 0} {
            error "op: no operating point was found (\"$note\" in $path)"
        }
    }
    if {[string first "Initial Transient Solution" $text] < 0} {
        error "op: $path holds no initial transient solution"
    }
}

# Reference at t = 0 against its settled value, in percent of the latter
#
# values is the drop across the reference's degeneration resistor, and
# settled the time of a settled sample (the end of the last track phase).
proc op::reference_error {times values settled} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "op: the reference waveform has [llength $values] values for [llength $times] times"
    }
    if {[lindex $times 0] != 0} {
        error "op: the reference waveform starts at [lindex $times 0] s, not at 0"
    }
    set end [pulses::sample $times $values $settled]
    if {$end <= 0} {
        error "op: the settled reference is [format %.4g $end] V, so the bias is off"
    }
    return [expr {100.0 * abs([lindex $values 0] / $end - 1.0)}]
}

# Refuse a reference start error beyond the limit
#
# The limit is a tenth of the warm-up row's 0.2%, so that a bench which
# discards fewer conversions than the trim procedure carries no warm-up error.
proc op::check_reference {error_pct what} {
    variable limit_pct
    if {$error_pct > $limit_pct} {
        error [format "op: %s: the reference at t = 0 is %.4f%% off its settled value, more than %.2f%%, so the operating point did not converge" \
            $what $error_pct $limit_pct]
    }
}
