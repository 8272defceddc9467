# Top-level schematic against the deck

namespace eval topcheck {}

# Read the poisevtc subcircuit of a SPICE file into ports and instances
proc topcheck::read_deck {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports {}
    set instances [dict create]
    set inside 0
    set found 0
    set number 0
    foreach line $lines {
        incr number
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "poisevtc"} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return [list $ports $instances]
        }

        # Split off parameters, and drop the default multiplier that capa.sym adds
        set fields {}
        set parameters {}
        foreach word $words {
            if {[string first = $word] >= 0} {
                if {$word ne "m=1"} {
                    lappend parameters $word
                }
            } else {
                lappend fields $word
            }
        }
        set name [lindex $fields 0]
        switch -- [string index $name 0] {
            x {
                if {[llength $fields] < 3} {
                    error "$path line $number: cannot parse '$line'"
                }
                set nodes [lrange $fields 1 end-1]
                set cell [lindex $fields end]
            }
            c {
                if {[llength $fields] != 4} {
                    error "$path line $number: cannot parse '$line'"
                }
                set nodes [lrange $fields 1 2]
                set cell [lindex $fields 3]
            }
            default {
                error "$path line $number: cannot parse '$line'"
            }
        }
        if {[dict exists $instances $name]} {
            error "$path line $number: $name appears twice"
        }
        dict set instances $name [list $nodes $cell [lsort $parameters]]
    }
    if {!$found} {
        error "$path has no .subckt poisevtc"
    }
    error "$path: .subckt poisevtc has no .ends"
}

# Compare the deck with the netlisted schematic and stop at the first difference
proc topcheck::compare {reference drawn} {
    lassign [read_deck $reference] reference_ports reference_instances
    lassign [read_deck $drawn] drawn_ports drawn_instances

    # Ports in order
    set count [expr {max([llength $reference_ports], [llength $drawn_ports])}]
    for {set index 0} {$index < $count} {incr index} {
        set expected [lindex $reference_ports $index]
        set found [lindex $drawn_ports $index]
        if {$expected ne $found} {
            if {$expected eq ""} { set expected "(none)" }
            if {$found eq ""} { set found "(none)" }
            error "port [expr {$index + 1}] is $expected in $reference but $found in $drawn"
        }
    }

    # Instances, nodes and cells, in any order
    foreach name [lsort [dict keys $reference_instances]] {
        if {![dict exists $drawn_instances $name]} {
            error "instance $name of $reference is missing from $drawn"
        }
        lassign [dict get $reference_instances $name] nodes cell parameters
        lassign [dict get $drawn_instances $name] drawn_nodes drawn_cell drawn_parameters
        if {$nodes ne $drawn_nodes} {
            error "instance $name connects to '$nodes' in $reference but '$drawn_nodes' in $drawn"
        }
        if {$cell ne $drawn_cell} {
            error "instance $name is $cell in $reference but $drawn_cell in $drawn"
        }
        if {$parameters ne $drawn_parameters} {
            error "instance $name has '$parameters' in $reference but '$drawn_parameters' in $drawn"
        }
    }
    foreach name [lsort [dict keys $drawn_instances]] {
        if {![dict exists $reference_instances $name]} {
            error "instance $name of $drawn is not in $reference"
        }
    }
    return "[llength $reference_ports] ports and [dict size $reference_instances] instances match"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh topcheck.tcl reference.spice drawn.spice"
        exit 2
    }
    lassign $argv reference drawn
    puts "topcheck: $reference against $drawn"
    if {[catch {topcheck::compare $reference $drawn} message]} {
        puts "topcheck: FAIL, $message"
        exit 1
    }
    puts "topcheck: pass, $message"
}
