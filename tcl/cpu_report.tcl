# CPU time of a sign-off run

namespace eval cpu {
    variable ticks 100
}

# Seconds of user and system time in one ngspice stat line
#
# Every deck ends by printing /proc/self/stat of its own ngspice process, whose
# 14th and 15th fields are its user and system time in clock ticks.
proc cpu::seconds {line} {
    variable ticks
    if {![regexp {^\s*\d+ \(ngspice\) \S+ (.*)$} $line -> rest]} {
        return ""
    }
    set fields [regexp -all -inline {\S+} $rest]
    if {[llength $fields] < 12} {
        error "cpu: stat line with [llength $fields] fields after the state"
    }
    lassign [lrange $fields 10 11] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "cpu: stat line without integer times: $line"
    }
    return [expr {($user + $system) / double($ticks)}]
}

# Sum the ngspice records of every log under a folder
#
# ngspice ends its progress lines with a carriage return, so a record can
# follow one on the same line.
proc cpu::folder {path} {
    set total 0.0
    set records 0
    set logs [glob -nocomplain -types f -directory $path *.log]
    foreach folder [glob -nocomplain -types d -directory $path *] {
        lassign [folder $folder] seconds count
        set total [expr {$total + $seconds}]
        incr records $count
    }
    foreach log $logs {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        foreach line [split [string map [list \r \n] $text] \n] {
            set seconds [seconds $line]
            if {$seconds ne ""} {
                set total [expr {$total + $seconds}]
                incr records
            }
        }
    }
    return [list $total $records]
}

# Seconds in one line of bash's times, such as 1m2.345s 0m0.678s
proc cpu::times {line} {
    set total 0.0
    set found 0
    foreach {all minutes seconds} [regexp -all -inline {(\d+)m([0-9.]+)s} $line] {
        set total [expr {$total + 60 * $minutes + $seconds}]
        incr found
    }
    if {$found != 2} {
        error "cpu: cannot read the times line '$line'"
    }
    return $total
}

# Report each bench and fault of one run folder
proc cpu::report {out} {
    set missing {}
    set benches 0.0
    puts "cpu: ngspice CPU seconds in $out"
    foreach bench [lsort [glob -nocomplain -types d -directory [file join $out spec] *]] {
        set row [format "cpu:   %-12s" [file tail $bench]]
        set sum 0.0
        foreach corner [lsort [glob -nocomplain -types d -directory $bench *]] {
            lassign [folder $corner] seconds records
            if {$records == 0} {
                lappend missing [file join [file tail $bench] [file tail $corner]]
                append row [format " %s no record" [file tail $corner]]
                continue
            }
            append row [format " %s %.0f" [file tail $corner] $seconds]
            set sum [expr {$sum + $seconds}]
        }
        puts [format "%s, %.0f in all" $row $sum]
        set benches [expr {$benches + $sum}]
    }
    foreach fault [lsort [glob -nocomplain -types d -directory [file join $out faults] *]] {
        set spec [file join $fault run spec]
        if {![file isdirectory $spec]} {
            puts [format "cpu:   fault %s runs no bench" [file tail $fault]]
            continue
        }
        lassign [folder $spec] seconds records
        if {$records == 0} {
            lappend missing fault/[file tail $fault]
        }
        puts [format "cpu:   fault %s %.0f" [file tail $fault] $seconds]
        set benches [expr {$benches + $seconds}]
    }
    puts [format "cpu:   ngspice in all %.0f" $benches]
    return $missing
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/cpu_report.tcl OUT_FOLDER TIMES_BEFORE TIMES_AFTER"
        exit 2
    }
    lassign $argv out before after
    if {[catch {
        set cpu::ticks [exec getconf CLK_TCK]
        set missing [cpu::report $out]
        set run [expr {[cpu::times $after] - [cpu::times $before]}]
        puts [format "cpu: %s took %.0f CPU seconds (user and system, every process)" [file tail $out] $run]
    } message]} {
        puts stderr $message
        exit 1
    }
    if {[llength $missing]} {
        puts stderr "cpu: no CPU record in [join $missing {, }]"
        exit 1
    }
}
