# Enable toggle operating-point check

source [file join [file dirname [info script]] .. tcl operating_point.tcl]

# Check that the run started from its operating point
#
# The deck prints the reference at t = 0 over its value just before en falls.
if {[catch {
    set log [file join $env(SIGNOFF_DIR) run.log]
    op::check_log $log
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^start_ratio = (\S+)$} $text -> ratio] || ![string is double -strict $ratio]} {
        error "op: $log has no start_ratio"
    }
    set error_pct [expr {100.0 * abs($ratio - 1.0)}]
    puts [format "reference_start_error_pct = %.4f" $error_pct]
    op::check_reference $error_pct enable
} message]} {
    puts stderr "enable: $message"
    exit 1
}
