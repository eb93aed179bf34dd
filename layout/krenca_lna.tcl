# bounding box of a cell in its own um
proc bounds {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {expr {$value * 0.005}}]
}

# bounding box of the paint of one layer that a label sits on, through the subcells
proc extent {cell name layer} {
    load $cell
    select top cell
    expand
    select clear
    box values 0 0 0 0
    findlabel $name
    if {[lindex [box values] 2] == 0} {error "$cell has no pin $name"}
    select region $layer
    set values [select bbox]
    select clear
    return [lmap value $values {expr {$value * 0.005}}]
}

# the layer of a pin's label
proc pin_layer {cell name} {
    load $cell
    select clear
    box values 0 0 0 0
    findlabel $name
    select area label
    set layer [lindex [setlabel layer] 0]
    select clear
    return $layer
}

proc shifted {area dx dy} {
    lassign $area x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

proc halfway {low high} {
    expr {($low + $high) / 2.0}
}

# the first of the edges asked for that a pin lies on, within 1 um inside it
proc side {pin area choices what} {
    lassign $pin x1 y1 x2 y2
    lassign $area left low right high
    set distance [dict create left [expr {$x1 - $left}] bottom [expr {$y1 - $low}] \
        right [expr {$right - $x2}] top [expr {$high - $y2}]]
    foreach choice $choices {
        if {[dict get $distance $choice] > -0.003 && [dict get $distance $choice] < 1.0} {return $choice}
    }
    error "$what is not on the [join $choices { or }] edge of its cell"
}

proc via3 {x1 y1 x2 y2} {
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# cuts of a via3 area drawn by the via3 procedure over metal x by y: 0.2 cuts at 0.2
# spacing inside a 0.06 border
proc via3_cuts {x y} {
    set count 1
    foreach length [list $x $y] {
        set count [expr {$count * int(floor(($length - 0.2 - 0.12 + 0.2) / 0.4 + 1e-9))}]
    }
    return $count
}

proc top_pin {name layer index use class x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    # by name, because the vss bus holds the rfin pin
    port $name make $index
    port $name use $use
    port $name class $class
}

# plan
set bias_gap 4.0         ;# core to bias
set vss_height 4.0       ;# vss bus under both blocks, with the vbsf channel over it
set vss_clear 0.5        ;# bus to the blocks' bottom edges, joined only at their vss pins
set vdd_height 4.0       ;# vdd bus over both blocks
set vdd_clear 0.5
set bias_line 0.6        ;# metal4 of vbp and vbsf, which carry no dc
set slot_clear 0.5       ;# vdd metal4 to vbp where it crosses the tie
set tie_clear 0.4        ;# tie to the follower, clear of the core's vdd riser
set bias_current 1.0     ;# bound on the bias network's supply current, mA
set ibias_current 0.1
set sheet_m3 0.047       ;# ohm/sq, extract section of sky130A.tech
set sheet_m4 0.047
set budget_limit 0.1     ;# ohm, supply pin to a block

# blocks and their pins, read from their labels
set core_area [bounds krenca_core]
lassign $core_area core_left core_low core_right core_high
lassign [bounds krenca_bias] left low right high
set bias_x [expr {round(($core_right + $bias_gap - $left) * 200) / 200.0}]
set bias_area [shifted [list $left $low $right $high] $bias_x 0]
lassign $bias_area bias_left bias_low bias_right bias_high
foreach name {vin rfout vbp vbsf vdd vdd_follower vss} {
    set core_pin($name) [span krenca_core $name]
}
set vbp_line [extent krenca_core vbp metal3]
foreach name {vbp vbsf ibias pd vdd vss} {
    set bias_pin($name) [shifted [span krenca_bias $name] $bias_x 0]
}
foreach name {vbp ibias pd} {
    set bias_layer($name) [pin_layer krenca_bias $name]
    if {$bias_layer($name) ni {metal3 metal4}} {error "the bias's $name pin is on $bias_layer($name)"}
}

cellname create krenca_lna
load krenca_lna
select top cell
select area
delete
place krenca_core 0 0
place krenca_bias $bias_x 0

set vss_top [expr {min($core_low, $bias_low) - $vss_clear}]
set floor [expr {$vss_top - $vss_height}]
set vdd_bottom [expr {max($core_high, $bias_high) + $vdd_clear}]
set ceiling [expr {$vdd_bottom + $vdd_height}]

# vss: a bus under both blocks, tabs up into their vss pins
rect metal3 $core_left $floor $bias_right $vss_top
foreach block {core bias} {
    set pin [set ${block}_pin(vss)]
    side $pin [set ${block}_area] bottom "the vss pin of krenca_$block"
    lassign $pin x1 y1 x2 y2
    rect metal3 $x1 $vss_top $x2 [halfway $y1 $y2]
    set vss_length($block) [expr {$y1 - $floor}]
    set vss_width($block) [expr {$x2 - $x1}]
}

# rfin: metal2 from the core's vin pin straight down under the vss bus to the bottom edge
lassign $core_pin(vin) x1 y1 x2 y2
set rfin_left [expr {[halfway $x1 $x2] - 1.0}]
set rfin_right [expr {$rfin_left + 2.0}]
rect metal2 $rfin_left $floor $rfin_right $y2
via2 $rfin_left $y1 $rfin_right $y2

# vbsf: metal4 down from the core's pin, along the vss bus, up to the bias's pin; the bus
# lies between it and rfin where the two cross
set half_line [expr {$bias_line / 2}]
set vbsf_y [expr {$floor + 1.0}]
lassign $core_pin(vbsf) x1 y1 x2 y2
rect metal4 $x1 $y1 [expr {$x1 + 1.0}] $y2
via3 $x1 $y1 [expr {$x1 + 1.0}] $y2
set vbsf_from [expr {$x1 + 0.5}]
if {$vbsf_from + $half_line + 1.0 > $rfin_left} {error "the vbsf drop comes within 1 um of rfin"}
rect metal4 [expr {$vbsf_from - $half_line}] [expr {$vbsf_y - $half_line}] [expr {$vbsf_from + $half_line}] [halfway $y1 $y2]
lassign $bias_pin(vbsf) x1 y1 x2 y2
switch [side $bias_pin(vbsf) $bias_area {left bottom} "the bias's vbsf pin"] {
    left {
        # a metal3 stub out into the gap, landed there under the follower tie
        if {$y2 > [lindex $core_pin(vdd_follower) 1] - 1.0} {error "the bias's vbsf pin sits beside the follower tie"}
        # the landing is 1 um square, because a via3 area under 0.32 um gets no cuts
        set vbsf_to [expr {$bias_left - 1.5}]
        set pad [list [expr {$vbsf_to - 0.5}] [expr {[halfway $y1 $y2] - 0.5}] \
            [expr {$vbsf_to + 0.5}] [expr {[halfway $y1 $y2] + 0.5}]]
        rect metal3 [expr {$vbsf_to - 0.5}] $y1 $x2 $y2
        rect metal3 {*}$pad
        rect metal4 {*}$pad
        via3 {*}$pad
    }
    bottom {
        set vbsf_to [halfway $x1 $x2]
        rect metal4 $x1 $y1 $x2 $y2
        via3 $x1 $y1 $x2 $y2
    }
}
rect metal4 [expr {$vbsf_to - $half_line}] [expr {$vbsf_y - $half_line}] [expr {$vbsf_to + $half_line}] [halfway $y1 $y2]
rect metal4 [expr {$vbsf_from - $half_line}] [expr {$vbsf_y - $half_line}] \
    [expr {$vbsf_to + $half_line}] [expr {$vbsf_y + $half_line}]

# a vss metal4 line over the bus between the vbsf channel and the vin strap over the nmos
# row, which it would otherwise face on metal4 along the whole row
set shield_left [expr {$vbsf_from + $half_line + 0.5}]
set shield_right [expr {$vbsf_to - $half_line - 0.5}]
rect metal4 $shield_left [expr {$vss_top - 1.4}] $shield_right [expr {$vss_top - 0.4}]
via3 $shield_left [expr {$vss_top - 1.4}] $shield_right [expr {$vss_top - 0.4}]

# vbp: the core's metal3 line ends at the core's vdd riser, so metal4 leaves from its
# right end over the riser and the follower tie to the bias's pin
lassign $vbp_line - - line_right -
lassign $core_pin(vbp) - y1 - y2
set vbp_from [halfway $y1 $y2]
rect metal4 [expr {$line_right - 1.5}] $y1 $line_right $y2
via3 [expr {$line_right - 1.5}] $y1 $line_right $y2
side $bias_pin(vbp) $bias_area left "the bias's vbp pin"
lassign $bias_pin(vbp) x1 y1 x2 y2
set vbp_to [halfway $y1 $y2]
rect metal4 $x1 $y1 $x2 $y2
if {$bias_layer(vbp) eq "metal3"} {via3 $x1 $y1 $x2 $y2}
set jog [halfway $core_right $bias_left]
rect metal4 [expr {$line_right - 0.75}] [expr {$vbp_from - $half_line}] [expr {$jog + $half_line}] [expr {$vbp_from + $half_line}]
rect metal4 [expr {$jog - $half_line}] [expr {min($vbp_from, $vbp_to) - $half_line}] \
    [expr {$jog + $half_line}] [expr {max($vbp_from, $vbp_to) + $half_line}]
rect metal4 [expr {$jog - $half_line}] [expr {$vbp_to - $half_line}] [halfway $x1 $x2] [expr {$vbp_to + $half_line}]
set slot_low [expr {min($vbp_from, $vbp_to) - $half_line - $slot_clear}]
set slot_high [expr {max($vbp_from, $vbp_to) + $half_line + $slot_clear}]

# rfout: metal4 from the core's pin between the rows straight up over the pmos row to the
# top edge
lassign $core_pin(rfout) rfout_left rfout_low rfout_right rfout_high
rect metal4 $rfout_left $rfout_low $rfout_right $ceiling
via3 $rfout_left $rfout_low $rfout_right $rfout_high

# vdd: a bus over both blocks, a drop onto the core's vdd pin, a tie down the core's empty
# right side to the follower's drain pin, and a tab into the bias's rail; metal3 and
# metal4 in parallel, the metal4 parted where vbp crosses
lassign $core_pin(vdd) drop_left drop_low drop_right drop_high
lassign $core_pin(vdd_follower) - follower_low follower_right follower_high
set tie_left [expr {$drop_right + $tie_clear}]
set tie_right [expr {$bias_left - 1.4}]   ;# metal3 1.34 um clear of the bias's MIM
if {$follower_right < $tie_left + 2.0} {error "the core's vdd_follower pin does not reach the tie"}
if {$slot_low < $follower_high || $slot_high > $drop_low} {error "vbp crosses the tie outside its plain part"}
set vdd_pieces [list \
    [list $drop_left $vdd_bottom $bias_right $ceiling] \
    [list $drop_left [expr {$drop_high - 0.5}] $tie_right $vdd_bottom] \
    [list $tie_left $follower_low $tie_right $slot_low] \
    [list $tie_left $slot_high $tie_right $vdd_bottom]]
foreach piece $vdd_pieces {
    rect metal4 {*}$piece
    via3 {*}$piece
}
rect metal3 $tie_left $follower_low $tie_right $vdd_bottom
rect metal3 $drop_left [expr {$drop_high - 0.5}] $tie_right $vdd_bottom
side $bias_pin(vdd) $bias_area top "the bias's vdd pin"
lassign $bias_pin(vdd) rail_left rail_low rail_right rail_high
rect metal3 $rail_left [halfway $rail_low $rail_high] $rail_right $vdd_bottom

# resistance budgets, supply pin's edge to each block's pin, metal3 and metal4 in parallel
# where both run
set parallel [expr {1.0 / (1.0 / $sheet_m3 + 1.0 / $sheet_m4)}]
set tie_width [expr {$tie_right - $tie_left}]
set slot [expr {$slot_high - $slot_low}]
set budgets [list \
    vdd_core [expr {$parallel * ($ceiling - $drop_high) / ($drop_right - $drop_left)}] \
    vdd_follower [expr {($parallel * ($ceiling - $follower_high - $slot) + $sheet_m3 * $slot) / $tie_width}] \
    vdd_bias [expr {($sheet_m3 * ($vdd_bottom - $rail_high) + $parallel * $vdd_height) / ($rail_right - $rail_left)}] \
    vss_core [expr {$sheet_m3 * $vss_length(core) / $vss_width(core)}] \
    vss_bias [expr {$sheet_m3 * $vss_length(bias) / $vss_width(bias)}]]
set file [open krenca_lna.budget w]
foreach {name ohms} $budgets {
    puts [format "krenca_lna: %-12s %.4f ohm" $name $ohms]
    puts $file [format "%s %.4f" $name $ohms]
}
close $file
foreach {name ohms} $budgets {
    if {$ohms >= $budget_limit} {
        error [format "%s %.4f ohm, over its %.2f ohm budget" $name $ohms $budget_limit]
    }
}

# current check at ff_cold; metal3 alone is taken to carry each supply route
set core_vdd [expr {$ff_cold(MP1) + $ff_cold(MP2)}]
set core_vss [expr {$ff_cold(M1) + $ff_cold(M2)}]
carry "top vdd bus" [expr {$core_vdd + $ff_cold(M3) + $bias_current}] m3 $vdd_height
carry "top vdd drop to the core" $core_vdd m3 [expr {$drop_right - $drop_left}]
carry "top vdd tie to the follower" $ff_cold(M3) m3 $tie_width
carry "top vdd tie to the follower" $ff_cold(M3) via3 [via3_cuts $tie_width [expr {$slot_low - $follower_low}]]
carry "top vdd tab to the bias" $bias_current m3 [expr {$rail_right - $rail_left}]
carry "top vss bus" [expr {$core_vss + $bias_current}] m3 $vss_height
carry "top vss tab to the core" $core_vss m3 $vss_width(core)
carry "top vss tab to the bias" $bias_current m3 $vss_width(bias)
# the mixer's 2 kohm to ground at the output's 0.75 V, rounded up
carry "top rfout to the mixer" 0.5 m4 [expr {$rfout_right - $rfout_left}]
carry "top rfout to the mixer" 0.5 via3 [via3_cuts [expr {$rfout_right - $rfout_left}] [expr {$rfout_high - $rfout_low}]]

# pins, in the schematic's order; ibias and pd come out at the bias's right edge on their
# own layer, or drop on metal4 over the vss bus from its bottom edge
top_pin rfin metal2 1 signal input $rfin_left $floor $rfin_right [expr {$floor + 1.0}]
top_pin rfout metal4 2 signal output $rfout_left [expr {$ceiling - 1.0}] $rfout_right $ceiling
foreach name {ibias pd} index {3 4} {
    lassign $bias_pin($name) x1 y1 x2 y2
    switch [side $bias_pin($name) $bias_area {right bottom} "the bias's $name pin"] {
        right {top_pin $name $bias_layer($name) $index signal input $x1 $y1 $bias_right $y2}
        bottom {
            if {$x1 < $vbsf_to + 2.0} {error "the bias's $name pin lies left of the vbsf route"}
            rect metal4 $x1 $y1 $x2 $y2
            if {$bias_layer($name) eq "metal3"} {via3 $x1 $y1 $x2 $y2}
            rect metal4 $x1 $floor $x2 $y1
            top_pin $name metal4 $index signal input $x1 $floor $x2 [expr {$floor + 1.0}]
            if {$name eq "ibias"} {
                carry "top ibias drop" $ibias_current m4 [expr {$x2 - $x1}]
                carry "top ibias drop" $ibias_current via3 [via3_cuts [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
            }
        }
    }
}
top_pin vdd metal3 5 power inout $drop_left $vdd_bottom $bias_right $ceiling
top_pin vss metal3 6 ground inout $core_left $floor $bias_right $vss_top

save krenca_lna
# Magic 8.3 leaves the high-ohm poly implant (86/20) out of a cell's second GDS write, and
# the core's resistors were written once with the core. A DRC pass over them first
# restores it.
set drc_state [drc status]
drc on
select top cell
drc check
drc catchup
if {!$drc_state} {drc off}
gds write krenca_lna.gds
lef write krenca_lna.lef -pinonly
puts [format "krenca_lna: %.3f x %.3f um, krenca_bias at x %.3f" \
    [expr {$bias_right - $core_left}] [expr {$ceiling - $floor}] $bias_x]
