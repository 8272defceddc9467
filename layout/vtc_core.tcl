# vtc_core layout

# Paint shapes on the 5 nm grid
proc snapped {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snapped [expr {min($x1, $x2)}]]
    set right [snapped [expr {max($x1, $x2)}]]
    set bottom [snapped [expr {min($y1, $y2)}]]
    set top [snapped [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc centred {x y width height} {
    set left [snapped [expr {$x - $width / 2.0}]]
    set bottom [snapped [expr {$y - $height / 2.0}]]
    box values ${left}um ${bottom}um [snapped [expr {$left + $width}]]um [snapped [expr {$bottom + $height}]]um
}

# Place contacts with pads that meet the minimum areas
set pad {li 0.23 m1 0.3 m2 0.36 m3 0.5 m4 0.5 m5 1.6}
proc cut {lower x y} {
    switch $lower {
        li { centred $x $y 0.17 0.17; sky130::mcon_draw }
        m1 { centred $x $y 0.26 0.26; sky130::via1_draw }
        m2 { centred $x $y 0.28 0.28; sky130::via2_draw }
        m3 { centred $x $y 0.32 0.32; sky130::via3_draw }
        m4 { centred $x $y 1.18 1.18; sky130::via4_draw }
    }
}

proc stack {x y from to} {
    global pad
    set layers {li m1 m2 m3 m4 m5}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set index $first} {$index <= $last} {incr index} {
        set layer [lindex $layers $index]
        set size [dict get $pad $layer]
        centred $x $y $size $size
        paint $layer
        if {$index < $last} { cut $layer $x $y }
    }
}

# Keep contacts to the width of what they land on
proc ringtie {x y} {
    centred $x $y 0.17 0.17
    paint mcon
    centred $x $y 0.3 0.3
    paint m1
}

proc narrowvia {x y} {
    centred $x $y 0.26 0.26
    paint via1
    centred $x $y 0.26 0.36
    paint m1
    paint m2
}

# Label nets and ports
proc tag {layer x y name {index 0}} {
    centred $x $y 0.1 0.1
    label $name c $layer
    if {$index > 0} { port make $index }
}

# Call the kit's generators and cells
proc device {kind args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
}

proc place {cell x y {orient 0}} {
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    return [getcell $cell $orient child 0 0]
}

# Record where each net reaches its channel track
# A stub runs on to the track of its twin on the other side when that lies farther,
# so that both sides carry stubs of one length across the same tracks.
array set reach {}
set twins {sdp sdn sdn sdp cdp cdn cdn cdp rsp rsn rsn rsp}
proc tap {channel net x from} {
    global track reach twins
    set y [dict get $track($channel) $net]
    set end $y
    if {[dict exists $twins $net] && [dict exists $track($channel) [dict get $twins $net]]} {
        set other [dict get $track($channel) [dict get $twins $net]]
        if {abs($other - $from) > abs($y - $from)} { set end $other }
    }
    vwire m1 $x $from $end 0.23
    cut m1 $x $y
    lappend reach($channel,$net) $x
}

proc tracks {channel} {
    global track reach
    dict for {net y} $track($channel) {
        if {![info exists reach($channel,$net)]} continue
        set xs $reach($channel,$net)
        hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
    }
}

# Draw finger groups with gate contacts on top
proc fingers {kind w l nf x pad flip drain source} {
    set finger [expr {double($w) / $nf}]
    set cell [device $kind w $finger l $l nf $nf guard 0 botc 0]
    set y [expr {$pad - $finger / 2.0 - 0.12}]
    place $cell $x $y [expr {$flip ? "h" : 0}]
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set offset [expr {($k - $nf / 2.0) * $pitch}]
        set cx [expr {$flip ? $x - $offset : $x + $offset}]
        lappend columns $cx [expr {$k % 2 ? $source : $drain}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set offset [expr {($k - ($nf - 1) / 2.0) * $pitch}]
        lappend gates [expr {$flip ? $x - $offset : $x + $offset}]
    }
    set half [expr {max($l - 0.02, 0.29) / 2.0}]
    set left [expr {[tcl::mathfunc::min {*}$gates] - $half}]
    set right [expr {[tcl::mathfunc::max {*}$gates] + $half}]
    return [list columns $columns bottom [expr {$pad - 0.275 - $finger}] left $left right $right]
}

# Tie a dummy's gate and diffusions together
proc tie {group pad} {
    set xs {}
    foreach {cx net} [dict get $group columns] { lappend xs $cx }
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$pad - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] [expr {$pad + 0.115}]
}

# Strap the gate contacts of a group
proc strap {group pad} {
    rect m1 [dict get $group left] [expr {$pad - 0.115}] [dict get $group right] [expr {$pad + 0.115}]
}

# Take every column down to its track
proc drops {group channel} {
    set done {}
    foreach {cx net} [dict get $group columns] {
        if {$net eq "vss" && "vss" in $done} continue
        tap $channel $net $cx [dict get $group bottom]
        lappend done $net
    }
}

cellname create vtc_core
load vtc_core
snap internal

# Set the channel heights, bottom to top
set track(bottom) {vss 3.6 rsp1 4.3 rsn1 5.0 rsref3 5.7 rsref1 6.4}
set track(resistors) {rsref4 24.9 rsref2 25.5 vss 26.1 rsp 26.7 sdp 27.3 rsref 27.9 sdn 28.5 rsn 29.1 vss2 29.7 refs 30.3}
set track(sinks) {ngate 33.975 iref 34.575 vss 35.175 rsp 35.775 sdp 36.375 rsref 36.975 sdn 37.575 rsn 38.175 vss2 38.775 refs 39.375}
set track(cascodes) {ngate 43.025 iref 43.625 refs 44.225 vss 44.825 sdp 45.425 cdp 46.025 vdd 46.625 cdn 47.225 sdn 47.825 vss2 48.425 capp 49.025 capn 49.025}
set padB 33.275
set padA 42.325
set padC 58.075
set vssTrunk 62.2
set vddTrunk 63.6
set arrayBase 76.0
set arrayTop [expr {$arrayBase + 70.88}]

# Draw the sink rows, reference in the middle, dummies at both ends
set roles {
    P {sdp rsp ngate} N {sdn rsn ngate} R {refs rsref iref} D {vss vss vss}
}
proc sinkRow {groups pad channel gateChannel} {
    global roles
    set widths {}
    foreach group $groups { lappend widths [expr {[string index $group 1] * 4.29 + 0.29}] }
    set middle [expr {[llength $groups] / 2}]
    set places [lrepeat [llength $groups] 0.0]
    for {set k [expr {$middle + 1}]} {$k < [llength $groups]} {incr k} {
        lset places $k [expr {[lindex $places [expr {$k - 1}]] + ([lindex $widths [expr {$k - 1}]] + [lindex $widths $k]) / 2.0 + 0.4}]
        lset places [expr {2 * $middle - $k}] [expr {-[lindex $places $k]}]
    }
    set gateTaps {}
    foreach group $groups x $places {
        set kind [string index $group 0]
        set nf [string index $group 1]
        lassign [dict get $roles $kind] drain source gate
        set flip [expr {$x > 0.1}]
        set made [fingers nfet_01v8 [expr {2 * $nf}] 4 $nf $x $pad $flip $drain $source]
        drops $made $channel
        if {$kind eq "D"} { tie $made $pad; continue }
        strap $made $pad
        lappend gateTaps $gate $x $made
    }
    # Join neighbouring straps of one gate net, then take each piece to its track
    set last {}
    foreach {gate x made} $gateTaps {
        if {$last ne {} && [lindex $last 0] eq $gate} {
            rect m1 [lindex $last 1] [expr {$pad - 0.115}] [dict get $made left] [expr {$pad + 0.115}]
        } else {
            tap $gateChannel $gate $x $pad
        }
        set last [list $gate [dict get $made right]]
    }
}
sinkRow {D1 N3 P2 N2 R3 P2 N2 P3 D1} $padB resistors sinks
sinkRow {D1 P3 N3 P2 R3 N2 P3 N3 D1} $padA sinks cascodes

# Draw the steering switches and cascodes, interdigitated about the reference cascode
proc steering {x flip kind} {
    global padC
    switch $kind {
        DS { set made [fingers nfet_01v8_lvt 8 0.15 1 $x $padC $flip vss vss]; tie $made $padC }
        DC { set made [fingers nfet_01v8_lvt 4 0.5 1 $x $padC $flip vss vss]; tie $made $padC }
        ONP { set made [fingers nfet_01v8_lvt 8 0.15 1 $x $padC $flip capp cdp] }
        OFFP { set made [fingers nfet_01v8_lvt 8 0.15 1 $x $padC $flip vdd cdp] }
        ONN { set made [fingers nfet_01v8_lvt 8 0.15 1 $x $padC $flip capn cdn] }
        OFFN { set made [fingers nfet_01v8_lvt 8 0.15 1 $x $padC $flip vdd cdn] }
        CP { set made [fingers nfet_01v8_lvt 4 0.5 1 $x $padC $flip cdp sdp] }
        CN { set made [fingers nfet_01v8_lvt 4 0.5 1 $x $padC $flip cdn sdn] }
        RC { set made [fingers nfet_01v8_lvt 12.8 0.5 2 $x $padC $flip iref refs] }
    }
    drops $made cascodes
    return $made
}
steering 0 0 RC
for {set i 0} {$i < 8} {incr i} {
    set x [expr {1.9 + 1.5 * $i}]
    steering [expr {-$x}] 0 [expr {$i % 2 ? "CP" : "CN"}]
    steering $x 1 [expr {$i % 2 ? "CN" : "CP"}]
}
foreach {x left right} {13.9 DC DC 15.4 OFFP OFFN 16.9 ONP ONN 18.4 DS DS} {
    steering [expr {-$x}] 0 $left
    steering $x 1 $right
}
rect m1 -12.64 [expr {$padC - 0.115}] 12.64 [expr {$padC + 0.115}]

# Draw the degeneration resistors in one row, dummies at both ends
set resistorY 15.5
set unitR [device res_high_po_2p85 l 13.5]
set resistorPlan {
    -5 {vss vss} -4 {rsref4 rsref3} -3 {rsp rsp1} -2 {vss rsn1} -1 {rsref2 rsref1}
    0 {rsref rsref1} 1 {rsref2 rsref3} 2 {vss rsp1} 3 {rsn rsn1} 4 {rsref4 vss} 5 {vss vss}
}
set rowBColumns {}
foreach key [array names reach resistors,*] { lappend rowBColumns {*}$reach($key) }
foreach {k nets} $resistorPlan {
    set x [expr {4.7 * $k}]
    place $unitR $x $resistorY
    lassign $nets top bottom
    # Keep the stub clear of the sink columns that come down from above
    set best 0
    set clear -1
    foreach offset {-1.0 -0.5 0.0 0.5 1.0} {
        set near 99
        foreach column $rowBColumns { set near [expr {min($near, abs($x + $offset - $column))}] }
        if {$near > $clear} { set clear $near; set best $offset }
    }
    tap resistors $top [expr {$x + $best}] [expr {$resistorY + 7.75}]
    tap bottom $bottom $x [expr {$resistorY - 7.75}]
    ringtie [expr {$x + 1.95}] [expr {$resistorY - 9.395}]
    tap bottom vss [expr {$x + 1.95}] [expr {$resistorY - 9.395}]
}

# Link the channels on metal3
proc link {net x channels} {
    global track reach
    set ys {}
    foreach channel $channels {
        set y [dict get $track($channel) $net]
        cut m2 $x $y
        lappend reach($channel,$net) $x
        lappend ys $y
    }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}
link rsp -27.0 {resistors sinks}
link rsn 27.0 {resistors sinks}
link rsref -27.8 {resistors sinks}
link refs 27.8 {resistors sinks cascodes}
link sdp -28.6 {resistors sinks cascodes}
link sdn 28.6 {resistors sinks cascodes}
link ngate -50.0 {sinks cascodes}
link ngate 31.5 {sinks}
link iref 32.3 {sinks cascodes}

# Run the supply trunks up both edges
foreach side {-1 1} {
    vwire m3 [expr {$side * $vssTrunk}] 0.5 $arrayTop 1.0
    vwire m3 [expr {$side * $vddTrunk}] 0.5 $arrayTop 0.8
    foreach channel {bottom resistors sinks cascodes} { link vss [expr {$side * $vssTrunk}] $channel }
    foreach channel {resistors sinks cascodes} { link vss2 [expr {$side * $vssTrunk}] $channel }
    link vdd [expr {$side * $vddTrunk}] cascodes
}

# Tie the substrate under the channel ground tracks
foreach channel {resistors sinks cascodes} {
    set y [dict get $track($channel) vss]
    centred 0 $y 100.0 0.17
    sky130::subconn_draw
    foreach side {-1 1} {
        stack [expr {49.8 * $side}] $y li m2
    }
}

# Lay the cascode bias resistor along the bottom edge, and its diode
set rb [device res_high_po_0p35 l 120]
place $rb 0 2.0 90
tap bottom vss -61.0 2.0
ringtie -58.0 2.78
tap bottom vss -58.0 2.78
set bias [device nfet_01v8_lvt w 0.42 l 4 nf 1 guard 1]
place $bias 55.5 8.0
stack 57.645 8.0 m1 m3
hwire m3 8.0 57.645 61.0 0.3
vwire m3 61.0 8.0 4.5 0.3
stack 61.0 4.5 m1 m3
vwire m1 61.0 4.5 2.0 0.3
rect m1 53.24 7.9 53.7 8.6
vwire m1 53.5 8.5 9.6 0.3
stack 53.5 9.6 m1 m3
vwire m3 53.5 9.6 58.7 0.3
stack 53.5 58.7 m1 m3
hwire m1 58.7 0.0 53.5 0.3
rect m1 -0.3 $padC 0.3 58.7
ringtie 55.5 7.005
tap bottom vss 55.5 7.005

# Place the gate-line filter beside the resistor row
set filterC [device cap_mim_m3_1 w 26 l 26]
place $filterC -44.0 17.0
rect m3 -57.93 10.0 [expr {-$vssTrunk}] 14.0
stack -50.0 [dict get $track(sinks) ngate] m3 m4
vwire m4 -50.0 [dict get $track(sinks) ngate] 29.7 0.5
set filterR [device res_high_po_0p35 l 4.3]
place $filterR 30.0 12.0
vwire m3 31.5 [dict get $track(sinks) ngate] 18.0 0.3
stack 31.5 18.0 m1 m3
hwire m1 18.0 30.0 31.5 0.3
vwire m1 30.0 18.0 16.0 0.25
vwire m1 30.0 8.0 6.6 0.25
hwire m1 6.6 30.0 32.3 0.3
stack 32.3 6.6 m1 m3
vwire m3 32.3 6.6 [dict get $track(sinks) iref] 0.3
ringtie 29.4 7.205
tap bottom vss 29.4 7.205

# Place the done latches and the window inverter in one row of kit cells, mirrored
set rowY 60.3
set lanes {setp 63.8 convp 63.8 donebp 64.5 convbp 64.5 donep 65.2 offdp 65.2
    detp 65.9 win 65.9 winb 66.6 onp 67.3 offp 68.0 ondp 68.7 en 64.5 enb 69.4}
set cellPins {
    tapvpwrvgnd_1 {0.46 {}}
    inv_1 {1.38 {A {0.445 1.19} Y {0.905 1.19}}}
    nand2_1 {1.38 {B {0.225 1.19} Y {0.685 1.19} A {1.145 1.19}}}
    nor2_1 {1.38 {B {0.23 1.19} Y {0.68 0.56} A {1.15 1.19}}}
    buf_1 {1.38 {A {0.23 1.19} X {1.14 1.87}}}
}
set logic {
    tapvpwrvgnd_1 {}
    inv_1 {A det Y set}
    nand2_1 {A set B doneb Y done}
    nand2_1 {A win B done Y doneb}
    nor2_1 {A winb B done Y conv}
    inv_1 {A conv Y convb}
    nand2_1 {A convb B offd Y on}
    nand2_1 {A conv B ond Y off}
    buf_1 {A off X offd}
    buf_1 {A on X ond}
}
array set ends {}
proc laneOf {net} {
    global lanes
    if {[dict exists $lanes $net]} { return [dict get $lanes $net] }
    return [dict get $lanes [string range $net 0 end-1]p]
}
proc pin {net x y} {
    global ends
    set lane [laneOf $net]
    centred $x $y 0.17 0.17
    paint mcon
    narrowvia $x $y
    vwire m2 $x $y $lane 0.26
    cut m2 $x $lane
    lappend ends($net) $x
}
foreach side {-1 1} suffix {p n} {
    set x -14.03
    foreach {name nets} $logic {
        lassign [dict get $cellPins $name] width pins
        set origin [expr {$side < 0 ? $x : -$x}]
        place sky130_fd_sc_hd__$name $origin $rowY [expr {$side < 0 ? 0 : "h"}]
        foreach {pinName place} $pins {
            set net [dict get $nets $pinName]
            if {$net ni {win winb}} { set net $net$suffix }
            lassign $place px py
            pin $net [expr {$side < 0 ? $x + $px : -($x + $px)}] [expr {$rowY + $py}]
        }
        set x [expr {$x + $width}]
    }
}
place sky130_fd_sc_hd__tapvpwrvgnd_1 -1.15 $rowY
place sky130_fd_sc_hd__inv_1 -0.69 $rowY
place sky130_fd_sc_hd__tapvpwrvgnd_1 0.69 $rowY
pin win -0.245 [expr {$rowY + 1.19}]
pin winb 0.215 [expr {$rowY + 1.19}]

# Place the enable inverter at the outer end of the positive row
place sky130_fd_sc_hd__inv_1 -15.41 $rowY
pin en -14.965 [expr {$rowY + 1.19}]
pin enb -14.505 [expr {$rowY + 1.19}]
lappend ends(en) -12.9

# Strap the logic supplies back to the trunks on their own
foreach side {-1 1} {
    hwire m1 $rowY [expr {$side * 14.03}] [expr {$side * $vssTrunk}] 0.48
    stack [expr {$side * $vssTrunk}] $rowY m1 m3
    hwire m1 59.4 [expr {$side * 13.8}] [expr {$side * $vddTrunk}] 0.3
    stack [expr {$side * $vddTrunk}] 59.4 m1 m3
    stack [expr {$side * 13.8}] 59.4 m1 m2
    vwire m2 [expr {$side * 13.8}] 59.4 [expr {$rowY + 2.72}] 0.26
    stack [expr {$side * 13.8}] [expr {$rowY + 2.72}] m1 m2
}

# Draw the gated detectors beside their capacitor taps, mirrored
foreach side {-1 1} suffix {p n} {
    set flipped [expr {$side > 0}]
    set turn [list [expr {$flipped ? "90h" : 90}] [expr {$flipped ? "270h" : 270}]]
    set at [list [expr {$side * 45.0}] 69.0 [expr {$side * 40.0}] 71.75 [expr {$side * 54.5}] 65.15 [expr {$side * 54.5}] 62.3 [expr {$side * 47.5}] 65.15]
    place [device pfet_01v8_lvt w 27 l 1.5 nf 1 guard 1] [lindex $at 0] [lindex $at 1] [lindex $turn 1]
    place [device pfet_01v8 w 6 l 0.15 nf 1 guard 1] [lindex $at 2] [lindex $at 3] [lindex $turn 1]
    place [device nfet_01v8_lvt w 6 l 1.5 nf 1 guard 1] [lindex $at 4] [lindex $at 5] [lindex $turn 0]
    place [device nfet_01v8 w 3 l 0.15 nf 1 guard 1] [lindex $at 6] [lindex $at 7] [lindex $turn 0]
    place [device nfet_01v8 w 0.42 l 0.15 nf 1 guard 1] [lindex $at 8] [lindex $at 9] [lindex $turn 0]
    place [device cap_mim_m3_1 w 6 l 6] [expr {$side * 22.0}] 61.3 [expr {$flipped ? "h" : 0}]

    # Link the stacked strips in series
    vwire m1 [expr {$side * 40.0}] 69.895 71.53 0.3
    vwire m1 [expr {$side * 53.5}] 66.045 68.105 0.3
    vwire m1 [expr {$side * 55.0}] 62.52 64.255 0.3
    vwire m1 [expr {$side * 47.5}] 65.37 68.105 0.3

    # Tap the capacitor lines to the input gates
    stack [expr {$side * 61.0}] 69.0 m1 m4
    hwire m1 69.0 [expr {$side * 61.0}] [expr {$side * 58.82}] 0.3
    stack [expr {$side * 61.0}] 65.15 m1 m4
    hwire m1 65.15 [expr {$side * 61.0}] [expr {$side * 57.775}] 0.3

    # Run the detector ground and supply lines
    hwire m1 61.0 [expr {$side * $vssTrunk}] [expr {$side * 18.8}] 0.3
    stack [expr {$side * $vssTrunk}] 61.0 m1 m3
    vwire m1 [expr {$side * 54.5}] 62.08 61.0 0.3
    vwire m1 [expr {$side * 47.5}] 64.93 61.0 0.3
    foreach {x y} {54.5 61.51 46.8 64.36 51.2 63.685} {
        ringtie [expr {$side * $x}] $y
        vwire m1 [expr {$side * $x}] $y 61.0 0.3
    }
    stack [expr {$side * 18.8}] 61.0 m1 m3
    hwire m1 73.3 [expr {$side * $vddTrunk}] [expr {$side * 30.5}] 0.3
    stack [expr {$side * $vddTrunk}] 73.3 m1 m3
    vwire m1 [expr {$side * 40.0}] 71.97 73.3 0.3
    foreach {x y} {30.67 69.0 42.0 72.54} {
        ringtie [expr {$side * $x}] $y
        vwire m1 [expr {$side * $x}] $y 73.3 0.3
    }

    # Route the output to its capacitor and latch, and the gate drives back
    stack [expr {$side * 45.0}] 68.105 m1 m2
    vwire m2 [expr {$side * 45.0}] 68.105 [dict get $lanes detp] 0.26
    cut m2 [expr {$side * 45.0}] [dict get $lanes detp]
    lappend ends(det$suffix) [expr {$side * 45.0}]
    vwire m4 [expr {$side * 22.73}] 63.5 [dict get $lanes detp] 0.5
    stack [expr {$side * 22.73}] [dict get $lanes detp] m3 m4
    lappend ends(det$suffix) [expr {$side * 22.73}]
    # Draw small gate contacts out beyond the diffusion before the via
    foreach {from to y} {52.725 52.0 62.3 47.015 45.9 65.15 36.68 36.0 71.75} {
        hwire m1 $y [expr {$side * $from}] [expr {$side * $to}] 0.23
    }

    # Fill the unused gate contacts to the minimum area
    foreach {from to y} {43.32 43.75 71.75 56.275 56.7 62.3 47.985 48.4 65.15} {
        hwire m1 $y [expr {$side * $from}] [expr {$side * $to}] 0.23
    }
    foreach {net x y} {on 52.0 62.3 off 45.9 65.15 off 36.0 71.75 on 16.9 58.075 off 15.4 58.075} {
        set lane [dict get $lanes ${net}p]
        cut m1 [expr {$side * $x}] $y
        vwire m2 [expr {$side * $x}] $y $lane 0.26
        cut m2 [expr {$side * $x}] $lane
        lappend ends($net$suffix) [expr {$side * $x}]
    }
}

# Hang the capacitor pull-downs from the enable lane beside the outer dummies, mirrored
set pullDownTop [device nfet_01v8 w 0.42 l 0.5 nf 1 guard 1 botc 0]
set enableLane [dict get $lanes enb]
foreach side {-1 1} net {capp capn} {
    set x [expr {$side * 20.5}]
    place $pullDownTop $x 50.755
    tap cascodes $net [expr {$side * 20.895}] 50.6
    hwire m1 50.6 [expr {$side * 20.105}] [expr {$side * 18.62}] 0.23
    ringtie [expr {$side * 19.535}] 50.6
    vwire m1 $x 51.085 51.75 0.23
    narrowvia $x 51.75
    vwire m2 $x 51.75 $enableLane 0.3
    cut m2 $x $enableLane
    lappend ends(enb) $x
}

# Take the enable line down the centre line to a run under the resistor channel
# The capacitor tracks and drops fence in everything above the cascode channel, so the
# line leaves through the gap between the two on switches and crosses neither net.
set enableRun 23.7
vwire m2 0.8 59.05 $enableLane 0.26
cut m2 0.8 $enableLane
lappend ends(enb) 0.8
cut m2 0.8 59.05
hwire m3 59.05 0.0 0.8 0.3
vwire m3 0.0 $enableRun 59.05 0.3
cut m2 0.0 $enableRun
hwire m2 $enableRun -45.785 45.785 0.3

# Pull the sink drains down at the open ends of the sink channel, mirrored
set pullDown [device nfet_01v8 w 0.42 l 0.5 nf 1 guard 1]
foreach side {-1 1} net {sdp sdn} {
    set x [expr {$side * 45.3}]
    place $pullDown $x 38.5 90
    tap sinks $net $x 38.1
    ringtie $x 39.465
    tap sinks vss2 $x 39.465
    set gateX [expr {$x + $side * 0.485}]
    vwire m1 $gateX $enableRun 38.5 0.23
    cut m1 $gateX $enableRun
}

# Pull the reference and the gate line down beside the filter resistor
foreach {x groundX} {27.8 26.9 35.0 36.6} {
    place $pullDown $x 21.3 90
    ringtie $x 20.335
    vwire m1 $x 20.335 20.9 0.23
    hwire m1 20.335 $x $groundX 0.23
    tap resistors vss $groundX 20.335
    hwire m1 21.3 [expr {$x + 0.485}] [expr {$x + 0.95}] 0.23
    narrowvia [expr {$x + 0.95}] 21.3
    vwire m2 [expr {$x + 0.95}] 21.3 $enableRun 0.26
}

# Reach the reference link and the gate-line link from the drains
vwire m1 27.8 21.7 22.9 0.23
stack 27.8 22.9 m1 m3
vwire m3 27.8 22.9 [dict get $track(resistors) refs] 0.3
vwire m1 35.0 21.7 22.6 0.23
hwire m1 22.6 31.5 35.0 0.23
stack 31.5 22.6 m1 m3

# Run each lane across its ends
foreach net [array names ends] {
    hwire m3 [laneOf $net] [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)] 0.3
}

# Draw the capacitor array, common centroid, in a ring of grounded dummies
# Each top plate is contacted along a strip only (ccov 15), because Magic counts all
# top metal over the bottom plate as wiring, although the plate screens it. The strip
# lies on the outer side in the upper row and on the inner side in the lower row, so
# that the stubs of one column pass each other.
set outer [device cap_mim_m3_1 w 15.6 l 15.6 ccov +15]
set inner [device cap_mim_m3_1 w 15.6 l 15.6 ccov -15]
set columns {-45 -27 -9 9 27 45}
set rowY [list [expr {$arrayBase + 8}] [expr {$arrayBase + 25}] [expr {$arrayBase + 45.88}] [expr {$arrayBase + 62.88}]]
set plan {
    {D D D D D D}
    {D B A B A D}
    {D A B A B D}
    {D D D D D D}
}
set upper [lindex $rowY 2]
set bus(capp) [expr {$upper - 9.14}]
set bus(capn) [expr {$upper - 11.74}]
set shield [expr {$upper - 10.44}]
set stubs {capp {} capn {}}
foreach y $rowY row $plan rowIndex {0 1 2 3} {
    foreach x $columns kind $row {
        set side [expr {$x < 0 ? -1 : 1}]
        set orient [expr {$side < 0 ? 0 : "h"}]
        if {$kind eq "D"} {
            place $inner $x $y $orient
            rect m4 [expr {$x - 6.7 * $side}] [expr {$y - 3}] [expr {$x - 8.4 * $side}] [expr {$y + 3}]
            continue
        }
        # Reach the bus on metal5 from the row on its own side of the gap
        set net [expr {$kind eq "A" ? "capp" : "capn"}]
        if {$rowIndex == 2} {
            place $outer $x $y $orient
            set stubX [expr {$x + 7.19 * $side}]
            set from [expr {$y - 5.5}]
        } else {
            place $inner $x $y $orient
            set stubX [expr {$x - 5.73 * $side}]
            set from [expr {$y + 5.5}]
        }
        cut m4 $stubX $from
        cut m4 $stubX $bus($net)
        vwire m5 $stubX $from $bus($net) 1.6
        dict lappend stubs $net $stubX
    }
}

# Join the bottom plates in one metal3 sheet
rect m3 [expr {-$vssTrunk - 0.5}] $arrayBase [expr {$vssTrunk + 0.5}] $arrayTop

# Run equal buses out at opposite sides, onto drops of equal length
set span [expr {[tcl::mathfunc::max {*}[lmap x [dict get $stubs capp] {expr {abs($x)}}]] + 0.9}]
set drop 61.0
set capY [dict get $track(cascodes) capp]
foreach net {capp capn} side {-1 1} {
    hwire m4 $bus($net) [expr {$side * $drop}] [expr {-$side * $span}] 1.4
    vwire m4 [expr {$side * $drop}] $bus(capp) $capY 1.4
    stack [expr {$side * $drop}] $capY m2 m4
    lappend reach(cascodes,$net) [expr {$side * $drop}]
}

# Shield the buses from each other with a grounded line
hwire m4 $shield -59.5 59.5 0.5
foreach x {-59.2 -40.0 -18.0 0.0 18.0 40.0 59.2} { cut m3 $x $shield }

# Draw the channel tracks
foreach channel {bottom resistors sinks cascodes} { tracks $channel }

# Label the ports in the schematic's order, then the inner nets that benches probe
foreach {layer x y name} {
    m4 -61.0 90.0 capp  m4 61.0 90.0 capn  m3 -5.0 65.9 win  m3 -13.0 64.5 en
    m3 32.3 20.0 iref  m3 53.5 30.0 ibc  m3 -10.5 65.2 donep  m3 10.5 65.2 donen
    m3 -63.6 100.0 vdd  m3 -62.2 100.0 vss
} index {1 2 3 4 5 6 7 8 9 10} {
    tag $layer $x $y $name $index
}
foreach {layer x y name} {
    m3 -30.0 65.9 detp  m3 30.0 65.9 detn  m3 -30.0 67.3 onp  m3 30.0 67.3 onn
    m3 -30.0 68.0 offp  m3 30.0 68.0 offn  m2 -20.0 45.425 sdp  m2 20.0 47.825 sdn
    m2 -20.0 35.775 rsp  m2 20.0 38.175 rsn  m2 -5.0 46.025 cdp  m2 5.0 47.225 cdn
    m2 -20.0 43.025 ngate  m2 -20.0 36.975 rsref
} {
    tag $layer $x $y $name
}
