# Behavioural model fit and check

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 500e-9
    variable input_mv 200.0
    variable core_codes {6 25}
    variable core_settling 1
    variable hold 500e-9
    variable target 40.0
}

# Read every "name = number" line of a log into a dict
proc fit::figures {text} {
    set result [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Fetch a figure that a run must have printed
proc fit::need {figures name what} {
    if {![dict exists $figures $name]} {
        error "model_fit: the $what run printed no $name"
    }
    return [dict get $figures $name]
}

# Write a deck around a body, run ngspice and return its figures
proc fit::spice {name title body} {
    global env
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $title
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"

    # End the control section with the run's CPU record
    set last [string last ".endc" $body]
    if {$last < 0} {
        error "model_fit: the $name deck has no control section"
    }
    puts $channel [string replace $body $last $last+4 "shell cat /proc/\$\$/stat\n.endc"]
    puts $channel ".end"
    close $channel

    puts "model_fit: running $name"
    set log [file join $folder $name.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^Error.*$} $text found]} {
        if {![info exists found]} {
            set found $message
        }
        error "model_fit: ngspice failed in $name ($found), see $log"
    }
    return [figures $text]
}

# Trim pins of a code as supply or ground
proc fit::pins {code} {
    set pins {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend pins [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
    }
    return [join $pins " "]
}

# Reference current at every trim code
#
# The 32 biases and their 2/2 nfet diodes are the dac bench's own array,
# so the line that the model takes is the one that the dac_line row judges.
# The diode holds iref near 1 V like the core's cascoded reference, and the
# line I = Iu (Nb + code) is fitted through the 32 currents. Only the line's
# shape is used, so the diode's offset from the real reference does not enter
# the model.
proc fit::bias {} {
    variable root
    set body "vdd vdd 0 {vdd}\n.include [file join $root benches bias_codes.sp]\n"
    append body ".control\nop\n"
    for {set code 0} {$code < 32} {incr code} {
        append body "let current = i(v.xload$code.vm)\necho \"iref_$code = \$&current\"\n"
    }
    append body ".endc\n"
    set figures [spice bias "poisevtc model fit, reference at every code" $body]

    set codes {}
    set currents {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
        lappend currents [need $figures iref_$code bias]
    }
    lassign [pulses::fit $codes $currents] unit base_current
    if {$unit <= 0} {
        error "model_fit: the reference falls as the code rises"
    }
    set residual 0.0
    foreach code $codes current $currents {
        set deviation [expr {abs($current - $unit * ($code + $base_current / $unit)) / $unit}]
        set residual [expr {max($residual, $deviation)}]
    }
    return [dict create unit $unit base [expr {$base_current / $unit}] residual_units $residual currents $currents]
}

# Clock source through a kit inverter as in the benches
proc fit::clock {} {
    return "vclock clock_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)\nxclock clock_src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1\n"
}

# Buffer gain and its settling through the sampler, one track phase
#
# The core loads the sampler with win held low, so its capacitors start
# from the level a conversion leaves, set by .ic, and keep what the sampler leaves. One
# polarity is enough, because the circuit without mismatch is symmetric.
# The run starts from the operating point, so a hold of 500 ns before the
# track phase is enough for the buffer to sit at its settled level.
proc fit::buffer {rest} {
    variable input_mv
    variable hold
    set half [expr {$input_mv / 2000.0}]
    set close [expr {$hold + 250e-9}]
    set body "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
    append body ".include [file join $fit::root benches solver.sp]\n"
    append body "vclock clock_src 0 pwl(0 {vdd} $hold {vdd} [expr {$hold + 1e-9}] 0 $close 0 [expr {$close + 1e-9}] {vdd})\n"
    append body "xclock clock_src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1\n"
    append body "vinp sp 0 [expr {0.9 + $half}]\nvinn sn 0 [expr {0.9 - $half}]\n"
    append body "rinp sp vinp {rsource}\nrinn sn vinn {rsource}\n"
    append body "xbias en 0 0 vdd vdd 0 iref ibc ibota ibcmfb vcm_ref vdd 0 bias\n"
    append body "xfbnet vinp vinn inp inn bufp bufn 0 fbnet\n"
    append body "xota inp inn bufp bufn cmc ibota en vdd 0 ota\n"
    append body "xcmfb bufp bufn vcm_ref cmc ibcmfb en vdd 0 cmfb\n"
    append body "xclockgen clk en trk trkb win vdd 0 clockgen\n"
    append body "xsampler bufp bufn capp capn trk trkb vdd 0 sampler\n"
    append body "xcore capp capn 0 en iref ibc donep donen vdd 0 vtc_core\n"
    foreach {net load} {inp 10f inn 10f bufp 40f bufn 40f capp 5f capn 5f trk 40f trkb 40f win 15f iref 15f} {
        append body "cw_$net $net 0 $load\n"
    }
    append body ".ic v(capp)=$rest v(capn)=$rest\n.param rsource=100\n"
    append body ".tran 0.1n [expr {$close + 150e-9}] 0 {max_step}\n.control\nrun\nlet half = v(vdd)\[0\] / 2\n"
    set before [expr {$hold - 100e-9}]
    set middle [expr {$hold + 100e-9}]
    append body "let before = $before\nlet middle = $middle\nlet settled = [expr {$hold - 50e-9}]\n"
    append body {
* edges of the one track phase and of win around it
meas tran clk_rise when v(clk)=$&half rise=1 td=$&before
meas tran clk_fall when v(clk)=$&half fall=1 td=$&middle
meas tran trk_rise when v(trk)=$&half rise=1 td=$&before
meas tran trk_fall when v(trk)=$&half fall=1 td=$&middle
meas tran win_fall when v(win)=$&half fall=1 td=$&before
meas tran win_rise when v(win)=$&half rise=1 td=$&middle
let trk_close_ns = 1e9*(trk_rise - clk_rise)
let trk_open_ns = 1e9*(trk_fall - clk_fall)
let win_rise_ns = 1e9*(win_rise - clk_fall)
let win_fall_ns = 1e9*(win_fall - clk_rise)
let track_ns = 1e9*(trk_fall - trk_rise)
echo "trk_close_ns = $&trk_close_ns"
echo "trk_open_ns = $&trk_open_ns"
echo "win_rise_ns = $&win_rise_ns"
echo "win_fall_ns = $&win_fall_ns"
echo "track_ns = $&track_ns"

* buffer outputs settled before tracking, capacitors held after it
let held = trk_fall + 5n
meas tran bp find v(bufp) at=$&settled
meas tran bn find v(bufn) at=$&settled
meas tran cp find v(capp) at=$&held
meas tran cn find v(capn) at=$&held
let early = trk_fall - 50n
meas tran earlyp find v(capp) at=$&early
meas tran earlyn find v(capn) at=$&early
let buffer_diff_v = bp - bn
let held_diff_v = cp - cn
let early_diff_v = earlyp - earlyn
let buffer_cm_v = (bp + bn)/2
echo "buffer_diff_v = $&buffer_diff_v"
echo "held_diff_v = $&held_diff_v"
echo "early_diff_v = $&early_diff_v"
echo "buffer_cm_v = $&buffer_cm_v"
.endc
}
    set figures [spice buffer "poisevtc model fit, buffer and sampler" $body]
    op::check_log [file join $::env(SIGNOFF_DIR) buffer.log]
    set input [expr {$input_mv / 1000.0}]
    set buffer_gain [expr {[need $figures buffer_diff_v buffer] / $input}]
    set sampled [expr {[need $figures held_diff_v buffer] / $input}]
    set early [expr {[need $figures early_diff_v buffer] / $input}]
    set track [expr {[need $figures track_ns buffer] * 1e-9}]

    # Fit the settling through the last 50 ns of tracking
    #
    # The sample is not the buffer's dc gain settled exponentially, because
    # the capacitors pull the buffer's common mode down and its differential
    # gain recovers with it. The model's A is therefore the value that the
    # capacitor differential settles towards, fitted with its time constant.
    set ratio [expr {$early / $sampled}]
    set before [expr {$track - 50e-9}]
    if {$ratio <= 0 || $ratio >= 1} {
        error "model_fit: the sample at 50 ns before the hold is [format %.4f $early] against [format %.4f $sampled], which no settling fits"
    }
    set low 1e-10
    set high 1e-6
    for {set pass 0} {$pass < 100} {incr pass} {
        set tau [expr {sqrt($low * $high)}]
        set model [expr {(1.0 - exp(-$before / $tau)) / (1.0 - exp(-$track / $tau))}]
        if {$model > $ratio} {
            set low $tau
        } else {
            set high $tau
        }
    }
    set gain [expr {$sampled / (1.0 - exp(-$track / $tau))}]
    return [dict create gain $gain buffer_gain $buffer_gain sampled $sampled tau $tau track $track \
        cm [need $figures buffer_cm_v buffer] \
        trk_close [expr {[need $figures trk_close_ns buffer] * 1e-9}] \
        trk_open [expr {[need $figures trk_open_ns buffer] * 1e-9}] \
        win_rise [expr {[need $figures win_rise_ns buffer] * 1e-9}] \
        win_fall [expr {[need $figures win_fall_ns buffer] * 1e-9}]]
}

# Input steps of one side as a pwl, one level a conversion
proc fit::steps {levels} {
    variable period
    set points [list 0 [lindex $levels 0]]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set at [expr {$k * $period - $period / 4.0}]
        lappend points [expr {$at - 0.5e-9}] [lindex $levels [expr {$k - 1}]] [expr {$at + 0.5e-9}] [lindex $levels $k]
    }
    return [join $points " "]
}

# Core at two codes, each with its own bias, fed from stiff buffer outputs
#
# The sampler output reaches the core through a 0 V source, so the charge
# into the capacitor node is measured without the sampler's own nodes.
#
# The run starts from the operating point, so one settling conversion leaves
# the capacitors where every later conversion starts from.
proc fit::core {cm swing} {
    variable core_codes
    variable core_settling
    variable period
    set settle [lrepeat $core_settling $cm]
    set levels_p [concat $settle [list [expr {$cm + $swing / 2.0}] [expr {$cm - $swing / 2.0}]]]
    set levels_n [concat $settle [list [expr {$cm - $swing / 2.0}] [expr {$cm + $swing / 2.0}]]]
    set stop [expr {[llength $levels_p] * $period}]
    set measured [list $core_settling [expr {$core_settling + 1}]]

    set body "vdd vdd 0 {vdd}\nven en 0 {vdd}\n[clock]"
    append body ".include [file join $fit::root benches solver.sp]\n"
    foreach code $core_codes {
        set c c$code
        append body "xbias_$c en [pins $code] iref_$c ibc_$c ibota_$c ibcmfb_$c vcm_$c vdd 0 bias\n"
        # Load the unused OTA and cmfb currents with 2/2 diodes, so the bias
        # outputs sit near their working levels and do not rail
        append body "xloadota_$c ibota_$c ibota_$c 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1\n"
        append body "xloadcmfb_$c ibcmfb_$c ibcmfb_$c 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1\n"
        append body "vsrcp_$c srcp_$c 0 pwl([steps $levels_p])\nvsrcn_$c srcn_$c 0 pwl([steps $levels_n])\n"
        append body "rsrcp_$c srcp_$c bufp_$c 100\nrsrcn_$c srcn_$c bufn_$c 100\n"
        append body "xclockgen_$c clk en trk_$c trkb_$c win_$c vdd 0 clockgen\n"
        append body "xsampler_$c bufp_$c bufn_$c sp_$c sn_$c trk_$c trkb_$c vdd 0 sampler\n"
        append body "vqp_$c sp_$c capp_$c 0\nvqn_$c sn_$c capn_$c 0\n"
        append body "xcore_$c capp_$c capn_$c win_$c en iref_$c ibc_$c donep_$c donen_$c vdd 0 vtc_core\n"
        append body "xarbiter_$c donep_$c donen_$c win_$c en outp_$c outn_$c sign_$c vdd 0 arbiter\n"
        # Load each output with the TDC's buf_2 and 50 fF, the harness's 30 fF
        # plus the 20 fF wire that spice/poisevtc.spice puts on each pin
        foreach out {outp outn sign} {
            append body "xl${out}_$c ${out}_$c 0 0 vdd vdd l${out}_$c sky130_fd_sc_hd__buf_2\nc${out}_$c ${out}_$c 0 50f\n"
        }
        foreach {net load} {bufp 40f bufn 40f capp 5f capn 5f trk 40f trkb 40f win 15f iref 15f donep 15f donen 15f} {
            append body "cw_${net}_$c ${net}_$c 0 $load\n"
        }
    }

    # Hold the largest step at 0.5 ns, because meas integ sums the saved points
    # by the trapezoid rule, and with the 5 ns step it read the charge 0.5% low
    append body ".tran 0.1n $stop 0 0.5n\n.control\nrun\nlet half = v(vdd)\[0\] / 2\n"

    foreach code $core_codes {
        set c c$code
        foreach k $measured {
            set start [expr {$k * $period}]
            set window [expr {$start + $period / 2.0 - 5e-9}]
            set held [expr {$start + $period / 2.0 + 5e-9}]
            append body "meas tran tw_${c}_$k when v(win_$c)=\$&half rise=1 td=$window\n"
            foreach side {p n} {
                set name ${c}_${side}_$k
                append body "meas tran vs_$name find v(cap${side}_$c) at=\$&tw_${c}_$k\n"
                append body "meas tran td_$name when v(done${side}_$c)=\$&half rise=1 td=\$&tw_${c}_$k\n"
                append body "meas tran to_$name when v(out${side}_$c)=\$&half rise=1 td=\$&tw_${c}_$k\n"
                append body "meas tran tt_$name when v(xcore_$c.det${side})=\$&half rise=1 td=\$&tw_${c}_$k\n"
                append body "meas tran vt_$name find v(cap${side}_$c) at=\$&tt_$name\n"
                append body "meas tran v0_$name find v(cap${side}_$c) at=$start\n"
                append body "meas tran q_$name integ i(vq${side}_$c) from=$start to=$held\n"
                append body "let ramp_$name = td_$name - tw_${c}_$k\n"
                append body "let out_$name = to_$name - td_$name\n"
                foreach quantity {vs vt v0 q ramp out} {
                    append body "echo \"${quantity}_$name = \$&${quantity}_$name\"\n"
                }
                            }

            # Ramp slope over an upper and a lower band of the side that starts high
            set side [expr {$k == $core_settling ? "p" : "n"}]
            set name ${c}_${side}_$k
            append body "let upper_hi = vs_$name - 0.06\nlet upper_lo = vs_$name - 0.06 - 0.4*(vs_$name - vt_$name - 0.12)\n"
            append body "let lower_hi = vt_$name + 0.06 + 0.4*(vs_$name - vt_$name - 0.12)\nlet lower_lo = vt_$name + 0.06\n"
            append body "meas tran ta_$name when v(cap${side}_$c)=\$&upper_hi fall=1 td=\$&tw_${c}_$k\n"
            append body "meas tran tb_$name when v(cap${side}_$c)=\$&upper_lo fall=1 td=\$&tw_${c}_$k\n"
            append body "meas tran tc_$name when v(cap${side}_$c)=\$&lower_hi fall=1 td=\$&tw_${c}_$k\n"
            append body "meas tran te_$name when v(cap${side}_$c)=\$&lower_lo fall=1 td=\$&tw_${c}_$k\n"
            append body "let slope_upper_$c = (upper_hi - upper_lo)/(tb_$name - ta_$name)\n"
            append body "let slope_lower_$c = (lower_hi - lower_lo)/(te_$name - tc_$name)\n"
            append body "let level_upper_$c = (upper_hi + upper_lo)/2\nlet level_lower_$c = (lower_hi + lower_lo)/2\n"
            foreach quantity {slope_upper slope_lower level_upper level_lower} {
                append body "echo \"${quantity}_${c}_$k = \$&${quantity}_$c\"\n"
            }
        }
    }

    # Reference of each copy at t = 0 and at the end of the last track phase
    set settled [expr {$stop - $period / 2.0 - 1e-9}]
    foreach code $core_codes {
        set c c$code
        append body "let ref_start_$c = v(xcore_$c.rsref)\[0\]\n"
        append body "meas tran ref_end_$c find v(xcore_$c.rsref) at=$settled\n"
        append body "echo \"ref_start_$c = \$&ref_start_$c\"\necho \"ref_end_$c = \$&ref_end_$c\"\n"
    }
    append body ".endc\n"
    set figures [spice core "poisevtc model fit, core at two codes" $body]

    # Check that the run started from its operating point
    op::check_log [file join $::env(SIGNOFF_DIR) core.log]
    set worst 0.0
    foreach code $core_codes {
        set error [op::reference_error [list 0 $settled] \
            [list [need $figures ref_start_c$code core] [need $figures ref_end_c$code core]] $settled]
        op::check_reference $error "core run at code $code"
        set worst [expr {max($worst, $error)}]
    }
    dict set figures reference_start_error_pct $worst
    return $figures
}

# Ramp time from a start level to the trip, the sink's current rising by
# lambda per volt above the trip
proc fit::ramp {capacitance current lambda over} {
    if {$over <= 0} {
        return 0.0
    }
    set conductance [expr {$lambda * $current}]
    if {abs($lambda * $over) < 1e-9} {
        return [expr {$capacitance * $over / $current}]
    }
    return [expr {$capacitance / $conductance * log(1.0 + $conductance * $over / $current)}]
}

# Sink current that makes the ramp-time difference of two start levels
proc fit::current {capacitance lambda over_high over_low difference} {
    set current [expr {$capacitance * ($over_high - $over_low) / $difference}]
    for {set pass 0} {$pass < 50} {incr pass} {
        set model [expr {[ramp $capacitance $current $lambda $over_high] - [ramp $capacitance $current $lambda $over_low]}]
        set current [expr {$current * $model / $difference}]
    }
    return $current
}

# Capacitance, sink current, trip and delay of each side from the core run
#
# The model has one trip level a side for every code, so the sink's current
# is referred to that level, and the delay takes up what moves with the code.
proc fit::core_parameters {figures bias} {
    variable core_codes
    variable core_settling
    set first $core_settling
    set second [expr {$core_settling + 1}]
    set base [dict get $bias base]
    set result [dict create]
    set units {}
    set lambdas {}
    foreach side {p n} {
        set high [expr {$side eq "p" ? $first : $second}]
        set low [expr {$side eq "p" ? $second : $first}]

        # Take the charge into the node between the two levels
        set caps {}
        set trips {}
        foreach code $core_codes {
            set c c$code
            set qh [need $figures q_${c}_${side}_$high core]
            set ql [need $figures q_${c}_${side}_$low core]
            set dh [expr {[need $figures vs_${c}_${side}_$high core] - [need $figures v0_${c}_${side}_$high core]}]
            set dl [expr {[need $figures vs_${c}_${side}_$low core] - [need $figures v0_${c}_${side}_$low core]}]
            lappend caps [expr {($qh - $ql) / ($dh - $dl)}]
            lappend trips [need $figures vt_${c}_${side}_$high core] [need $figures vt_${c}_${side}_$low core]
        }
        dict set result cap_$side [expr {([tcl::mathop::+ {*}$caps]) / [llength $caps]}]
        dict set result trip_$side [expr {([tcl::mathop::+ {*}$trips]) / [llength $trips]}]

        # Take the sink's rise with level from the bands of the high start
        set trip [dict get $result trip_$side]
        foreach code $core_codes {
            set c c$code
            set ratio [expr {[need $figures slope_upper_${c}_$high core] / [need $figures slope_lower_${c}_$high core]}]
            set upper [expr {[need $figures level_upper_${c}_$high core] - $trip}]
            set lower [expr {[need $figures level_lower_${c}_$high core] - $trip}]
            lappend lambdas [expr {($ratio - 1.0) / ($upper - $ratio * $lower)}]
        }
    }
    set lambda [expr {max(0.0, ([tcl::mathop::+ {*}$lambdas]) / [llength $lambdas])}]
    dict set result lambda $lambda

    # Solve each side's current at each code, then its delay beyond the ramp
    foreach side {p n} {
        set high [expr {$side eq "p" ? $first : $second}]
        set low [expr {$side eq "p" ? $second : $first}]
        set cap [dict get $result cap_$side]
        set trip [dict get $result trip_$side]
        set delays {}
        set outs {}
        foreach code $core_codes {
            set c c$code
            set over_high [expr {[need $figures vs_${c}_${side}_$high core] - $trip}]
            set over_low [expr {[need $figures vs_${c}_${side}_$low core] - $trip}]
            set ramp_high [need $figures ramp_${c}_${side}_$high core]
            set ramp_low [need $figures ramp_${c}_${side}_$low core]
            set current [current $cap $lambda $over_high $over_low [expr {$ramp_high - $ramp_low}]]
            dict set result current_${side}_$code $current
            lappend units [expr {$current / ($base + $code)}]
            foreach over [list $over_high $over_low] ramp [list $ramp_high $ramp_low] {
                lappend delays [expr {$ramp - [ramp $cap $current $lambda $over]}]
            }
            lappend outs [need $figures out_${c}_${side}_$high core] [need $figures out_${c}_${side}_$low core]
        }
        dict set result delay_$side [expr {([tcl::mathop::+ {*}$delays]) / [llength $delays]}]
        dict set result delay_spread_$side [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]
        dict set result out_$side [expr {([tcl::mathop::+ {*}$outs]) / [llength $outs]}]
    }

    # Take the level each conversion leaves on the capacitors
    set rests {}
    foreach code $core_codes {
        foreach side {p n} {
            foreach k [list $first $second] {
                lappend rests [need $figures v0_c${code}_${side}_$k core]
            }
        }
    }
    dict set result rest [expr {([tcl::mathop::+ {*}$rests]) / [llength $rests]}]

    # Put the sink on the reference's line through both codes and both sides
    set unit [expr {([tcl::mathop::+ {*}$units]) / [llength $units]}]
    dict set result unit $unit
    dict set result unit_spread_pct [expr {100.0 * ([tcl::mathfunc::max {*}$units] - [tcl::mathfunc::min {*}$units]) / $unit}]
    return $result
}

# Parameter overrides for the model, one per line
proc fit::parameters {buffer core bias vdd} {
    set currents {}
    for {set code 0} {$code < 32} {incr code} {
        lappend currents [format %.6e [expr {[dict get $core unit] * ([dict get $bias base] + $code)}]]
    }
    set lines {}
    lappend lines [format ".GAIN(%.6f)" [dict get $buffer gain]]
    lappend lines [format ".TAU_TRACK(%.6e)" [dict get $buffer tau]]
    lappend lines [format ".VCM_RATIO(%.6f)" [expr {[dict get $buffer cm] / $vdd}]]
    lappend lines [format ".CAP_P(%.6e)" [dict get $core cap_p]]
    lappend lines [format ".CAP_N(%.6e)" [dict get $core cap_n]]
    lappend lines ".I_SINK('{[join $currents {, }]})"
    lappend lines [format ".LAMBDA_SINK(%.6f)" [dict get $core lambda]]
    lappend lines [format ".TRIP_RATIO_P(%.6f)" [expr {[dict get $core trip_p] / $vdd}]]
    lappend lines [format ".TRIP_RATIO_N(%.6f)" [expr {[dict get $core trip_n] / $vdd}]]
    lappend lines [format ".DELAY_P(%.6e)" [dict get $core delay_p]]
    lappend lines [format ".DELAY_N(%.6e)" [dict get $core delay_n]]
    lappend lines [format ".TRK_CLOSE(%.6e)" [dict get $buffer trk_close]]
    lappend lines [format ".TRK_OPEN(%.6e)" [dict get $buffer trk_open]]
    lappend lines [format ".WIN_RISE(%.6e)" [dict get $buffer win_rise]]
    lappend lines [format ".WIN_FALL(%.6e)" [dict get $buffer win_fall]]
    lappend lines [format ".OUT_DELAY(%.6e)" [expr {([dict get $core out_p] + [dict get $core out_n]) / 2.0}]]
    return [join $lines ",\n"]
}

# Build the model's runner against one parameter file
proc fit::build {folder} {
    variable root
    set objects [file join $folder obj]
    puts "model_fit: building the model in Verilator"
    set status [catch {exec sh -c "verilator --binary --timing -O1 -Wall -Wno-DECLFILENAME +incdir+$folder --top-module poisevtc_run -Mdir '$objects' -o poisevtc_run '$root/model/poisevtc.sv' '$root/model/poisevtc_run.sv' > '$folder/verilator.log' 2>&1"} message]
    set binary [file join $objects poisevtc_run]
    if {$status || ![file executable $binary]} {
        error "model_fit: Verilator failed ($message), see $folder/verilator.log"
    }
    return $binary
}

# Run the model over conversions of (code, input in mV) and return its windows
proc fit::simulate {binary folder name conversions vdd} {
    set stimulus [file join $folder $name.stim]
    set channel [open $stimulus w]
    foreach {code input} $conversions {
        puts $channel "$code [expr {round($input * 1000.0)}]"
    }
    close $channel
    set vdd_mv [expr {round($vdd * 1000.0)}]
    if {[catch {exec $binary +stimulus=$stimulus +vdd_mv=$vdd_mv 2>@1} text]} {
        error "model_fit: the model run $name failed: [string range $text 0 400]"
    }
    set windows {}
    foreach {line k code input dt tp sign valid} [regexp -all -inline -line {^conversion (\d+) code (\d+) input_uv (-?\d+) dt_ps (\S+) tp_ps (\S+) sign (\d) valid (\d)$} $text] {
        lappend windows [dict create code $code input_mv [expr {$input / 1000.0}] dt $dt tp $tp sign $sign valid $valid]
    }
    if {[llength $windows] != [llength $conversions] / 2} {
        error "model_fit: the model run $name gave [llength $windows] conversions, expected [expr {[llength $conversions] / 2}]"
    }
    return $windows
}

# Gain of the model at every code, each after three discarded conversions
proc fit::model_gains {binary folder vdd} {
    variable input_mv
    set conversions {}
    for {set code 0} {$code < 32} {incr code} {
        lappend conversions $code 0 $code 0 $code 0 $code $input_mv $code [expr {-$input_mv}]
    }
    set windows [simulate $binary $folder codes $conversions $vdd]
    set gains {}
    for {set code 0} {$code < 32} {incr code} {
        set inputs {}
        set dts {}
        foreach window [lrange $windows [expr {5 * $code + 3}] [expr {5 * $code + 4}]] {
            if {![dict get $window valid] || ![string is double -strict [dict get $window dt]]} {
                error "model_fit: the model gave no valid pulse pair at code $code"
            }
            lappend inputs [dict get $window input_mv]
            lappend dts [dict get $window dt]
        }
        lappend gains [lindex [pulses::fit $inputs $dts] 0]
    }
    return $gains
}

# Fit at this corner, run the model and the transistors, compare their gains
proc fit::main {} {
    global env
    variable root
    variable target
    variable input_mv
    set vdd $env(SIGNOFF_VDD)
    set folder $env(SIGNOFF_DIR)
    puts "model_fit: fitting at corner $env(SIGNOFF_CORNER)"

    set bias [bias]
    puts [format "model_fit: reference unit %.4f uA, base %.3f units, largest deviation %.3f units" \
        [expr {[dict get $bias unit] * 1e6}] [dict get $bias base] [dict get $bias residual_units]]

    set core_figures [core [expr {0.65 * $vdd}] [expr {0.93 * 2.0 * $input_mv / 1000.0}]]
    set core [core_parameters $core_figures $bias]
    puts [format "core_reference_start_error_pct = %.4f" [dict get $core_figures reference_start_error_pct]]
    set buffer [buffer [dict get $core rest]]

    # Write the parameters where the model's runner and the records find them
    set text [parameters $buffer $core $bias $vdd]
    set channel [open [file join $folder poisevtc_params.svh] w]
    puts $channel $text
    close $channel
    set kept [file join $root build model $env(SIGNOFF_CORNER)]
    file mkdir $kept
    file copy -force [file join $folder poisevtc_params.svh] $kept
    set channel [open [file join $kept corner.txt] w]
    puts $channel "vdd $vdd temp $env(SIGNOFF_TEMP)"
    close $channel

    # Report the parameters
    puts [format "buffer_dc_gain = %.5f" [dict get $buffer buffer_gain]]
    puts [format "buffer_gain = %.5f" [dict get $buffer gain]]
    puts [format "sampled_gain = %.5f" [dict get $buffer sampled]]
    puts [format "tau_track_ns = %.3f" [expr {[dict get $buffer tau] * 1e9}]]
    puts [format "track_ns = %.3f" [expr {[dict get $buffer track] * 1e9}]]
    puts [format "vcm_ratio = %.5f" [expr {[dict get $buffer cm] / $vdd}]]
    puts [format "cap_p_pf = %.5f" [expr {[dict get $core cap_p] * 1e12}]]
    puts [format "cap_n_pf = %.5f" [expr {[dict get $core cap_n] * 1e12}]]
    puts [format "sink_unit_ua = %.5f" [expr {[dict get $core unit] * 1e6}]]
    puts [format "sink_base_units = %.4f" [dict get $bias base]]
    puts [format "sink_unit_spread_pct = %.4f" [dict get $core unit_spread_pct]]
    puts [format "dac_deviation_units = %.4f" [dict get $bias residual_units]]
    puts [format "sink_lambda_per_v = %.5f" [dict get $core lambda]]
    puts [format "trip_p_v = %.5f" [dict get $core trip_p]]
    puts [format "trip_n_v = %.5f" [dict get $core trip_n]]
    puts [format "delay_p_ns = %.4f" [expr {[dict get $core delay_p] * 1e9}]]
    puts [format "delay_n_ns = %.4f" [expr {[dict get $core delay_n] * 1e9}]]
    puts [format "delay_spread_ps = %.2f" [expr {1e12 * max([dict get $core delay_spread_p], [dict get $core delay_spread_n])}]]
    puts [format "out_delay_ns = %.4f" [expr {([dict get $core out_p] + [dict get $core out_n]) / 2e-9}]]
    foreach name {trk_close trk_open win_rise win_fall} {
        puts [format "${name}_ns = %.4f" [expr {[dict get $buffer $name] * 1e9}]]
    }

    # Run the model at every code and pick the code nearest the target
    set binary [build $folder]
    set gains [model_gains $binary $folder $vdd]
    set code 0
    for {set k 1} {$k < 32} {incr k} {
        if {abs([lindex $gains $k] - $target) < abs([lindex $gains $code] - $target)} {
            set code $k
        }
    }
    puts [format "model_gain_code0_ps_per_mv = %.4f" [lindex $gains 0]]
    puts [format "model_gain_code12_ps_per_mv = %.4f" [lindex $gains 12]]
    puts [format "model_gain_code31_ps_per_mv = %.4f" [lindex $gains 31]]
    puts "model_code = $code"

    # Compare with the whole macro on transistors at that code
    #
    # The run starts from the operating point, so one settling conversion
    # leaves the capacitors where every later conversion starts from.
    set windows [trim::simulate transistors $code [list 0 $input_mv [expr {-$input_mv}]] 1]
    puts [format "reference_start_error_pct = %.4f" $trim::reference_error]
    set measured [trim::gain $windows]
    set model [lindex $gains $code]
    set error [expr {100.0 * ($model - $measured) / $measured}]
    puts [format "model_gain_ps_per_mv = %.4f" $model]
    puts [format "transistor_gain_ps_per_mv = %.4f" $measured]
    puts [format "gain_error_signed_pct = %.4f" $error]
    puts [format "gain_error_pct = %.4f" [expr {abs($error)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main} message]} {
        puts stderr $message
        exit 1
    }
}
