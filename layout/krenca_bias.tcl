# width (um) of one instance in a netlisted schematic, from its W parameter
proc instance_width {cell name} {
    set path [file join $::netlists $cell.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line [format {^X%s(\[[0-9]+\])? .* W=([0-9.]+)} $name] $text -> - width]} {
        error "$path gives no width for $name"
    }
    return $width
}

# a common-centroid pattern: half of each count spread evenly over the left half, the
# odd units in the middle, and the left half mirrored on the right
proc centroid_pattern {counts} {
    set total 0
    foreach {letter count} $counts {
        dict set halves $letter [expr {$count / 2}]
        dict set placed $letter 0
        incr total [expr {$count / 2}]
    }
    set half ""
    for {set index 1} {$index <= $total} {incr index} {
        set best ""
        set lag -1e9
        foreach {letter count} $halves {
            set behind [expr {double($index) * $count / $total - [dict get $placed $letter]}]
            if {$behind > $lag} {
                set best $letter
                set lag $behind
            }
        }
        append half $best
        dict incr placed $best
    }
    set middle ""
    foreach {letter count} $counts {
        if {$count % 2} {append middle $letter}
    }
    return "$half$middle[string reverse $half]"
}

# Routing levels of the band of metal3 under the bottom rows: level 0 lies in the vss
# rail, and each level above is one 0.5 um track at the rows' 0.9 um track pitch.
proc level {index} {
    set bottom [expr {0.7 + 0.9 * $index}]
    return [list $bottom [expr {$bottom + 0.5}]]
}

# A row whose tracks below lie on the band's levels. tracks: net level pairs, top first,
# one level apart. Without a centre, the row is raised until its top track sits on its
# level; with one, the top track is widened down to its level.
proc band_row {cell pattern unit owners tracks above {centre {}}} {
    set below {}
    set previous {}
    foreach {net index} $tracks {
        if {$previous ne {} && $index != $previous - 1} {error "$cell: tracks not on consecutive levels"}
        lappend below $net 0.5
        set previous $index
    }
    set checked [llength $::loads]
    set row [unit_row $cell $pattern $unit $owners $below $above]
    set outer_low [lindex [dict get $row outer] 1]
    set top_level [level [lindex $tracks 1]]
    if {$centre eq {}} {
        set centre [expr {[lindex $top_level 1] - $outer_low + 0.45}]
    } else {
        set width [expr {$centre + $outer_low - 0.45 - [lindex $top_level 0]}]
        if {$width < 0.5} {error "$cell: its top track does not reach level [lindex $tracks 1]"}
        lset below 1 $width
        set ::loads [lrange $::loads 0 [expr {$checked - 1}]]
        set row [unit_row $cell $pattern $unit $owners $below $above]
    }
    dict set row centre $centre
    return $row
}

# a placed row: its cell x and y and its orientation
proc put_row {cell x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
}

# span of a row's track in the cell
proc track_at {row side net y flip} {
    lassign [dict get $row $side $net] y1 y2
    if {$flip} {
        return [list [expr {$y - $y2}] [expr {$y - $y1}]]
    }
    return [list [expr {$y + $y1}] [expr {$y + $y2}]]
}

# via3 over the overlap of a metal4 strap and a metal3 track, inset for both enclosures
proc via3 {x1 y1 x2 y2} {
    rect via3 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# cuts of a via3 area: 0.2 cuts at 0.2 spacing inside a 0.06 border
proc via3_cuts {x y} {
    set count 1
    foreach length [list $x $y] {
        set count [expr {$count * int(floor(($length - 0.1 - 0.12 + 0.2) / 0.4 + 1e-9))}]
    }
    return $count
}

# a metal4 strap at x1 x2 through the given metal3 spans, with a via3 on each
proc strap {x1 x2 spans} {
    set low 1e9
    set high -1e9
    foreach span $spans {
        lassign $span y1 y2
        via3 $x1 $y1 $x2 $y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    rect m4 $x1 $low $x2 $high
}

# metal1 to metal3 over a ring
proc stack_to_m3 {x y1 y2} {
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    rect m2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.07}] [expr {$x + 0.14}] [expr {$y2 - 0.07}]
}

# extent of a cell in um
proc cell_box {cell} {
    set edit [cellname list self]
    load $cell
    select top cell
    set values [lmap value [box values] {expr {$value * 0.005}}]
    select clear
    load $edit
    return $values
}

proc port_label {name layer x1 y1 x2 y2 index use} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name c $layer
    port $name make $index
    port $name use $use
}

# pc (licon) area of one gate head of a row's first unit, counted as Magic cuts it:
# 0.17 cuts at 0.17 spacing with no border
proc licons_per_head {cell row unit} {
    load $cell
    set width [dict get $unit w]
    set pitch [contact_pitch [dict get $unit l]]
    set gate [expr {[lindex [dict get $row ring] 0] + ([string match *pfet* [dict get $unit model]] ? 0.5 : 0.4) \
        + 0.145 + $pitch / 2}]
    set x1 [expr {$gate - $pitch / 2 + 0.1}]
    set x2 [expr {$gate + $pitch / 2 - 0.1}]
    select clear
    box values {*}[lmap value [list $x1 [expr {$width / 2.0}] $x2 [expr {$width / 2.0 + 0.6}]] {format %.3fum $value}]
    select area pc
    set area [select bbox]
    select clear
    if {[llength $area] != 4 || [lindex $area 2] <= [lindex $area 0]} {error "$cell: no gate contact at its first unit's head"}
    set count 1
    foreach {low high} [list [lindex $area 0] [lindex $area 2] [lindex $area 1] [lindex $area 3]] {
        set length [expr {($high - $low) * 0.005}]
        set count [expr {$count * int(floor(($length + 0.17) / 0.34 + 1e-9))}]
    }
    return $count
}

# Source strap of one device drawn as a row's units, from the li of its source contacts
# to the track, in ohms. Each contact's current enters evenly along the finger and runs
# in the generator's 0.23 um of metal1, then in metal1 and metal2 together over the
# landing, then down the metal2 stripe and through the via2 cuts on the track. The
# contacts share the current as their fingers do, so they count as sum(I^2 R) / I^2.
proc source_ohms {row unit net units} {
    # sheet (ohm/sq) and cut (ohm) resistances, extract section of libs.tech/magic/sky130A.tech
    set sheet 0.125
    set cut_mcon 9.3
    set cut_via1 4.5
    set cut_via2 3.41

    set width [expr {double([dict get $unit w])}]
    set fingers [dict get $unit nf]
    set landing [expr {min(2.5, $width / 2.0)}]
    set bare [expr {$width - $landing}]
    set mcons [expr {int(floor(($width - 0.12 - 0.17) / 0.36 + 1e-9)) + 1}]
    set vias1 [expr {int(floor(($landing - 0.2 - 0.11 + 0.17) / 0.32 + 1e-9))}]
    set bare_sheet [expr {$sheet / 0.23}]
    set landed_sheet [expr {1.0 / (0.26 / $sheet + 0.3 / $sheet)}]
    set on_finger [expr {$cut_mcon / $mcons + $cut_via1 / $vias1 + ($bare_sheet * $bare ** 3 \
        + $landed_sheet * ($width ** 3 - $bare ** 3)) / (3 * $width ** 2)}]
    lassign [dict get $row below $net] y1 y2
    set stripe [expr {$sheet * (-$width / 2 - ($y1 + $y2) / 2) / 0.3}]
    set contact [expr {$on_finger + $stripe + $cut_via2 / [via2_cuts 0.48 [expr {$y2 - $y1}]]}]
    set shares 0.0
    for {set index 0} {$index <= $fingers} {incr index 2} {
        set share [expr {($index == 0 || $index == $fingers ? 1.0 : 2.0) / $fingers}]
        set shares [expr {$shares + $share ** 2}]
    }
    return [expr {$contact * $shares / $units}]
}

proc draw_bias {} {
    # unit counts
    set cell krenca_bias
    foreach name {MN0 MN1 MN2 MPR0 MPR1 MPD MR0 MR1 MI0 MI1 MS0 MS1 MS2 MS3} {
        set units($name) [unit_count $cell $name]
    }

    # unit geometry of each row; MI0 is drawn as switch units in parallel
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set replica_unit [dict create model sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 2 extra {min_allc 0}]
    set nswitch_unit [dict create model $nfet w 1 l 0.15 nf 1]
    set pswitch_unit [dict create model $pfet w 1 l 0.15 nf 1]
    set diode_unit [dict create model sky130_fd_pr__pfet_01v8_lvt w 5 l 0.5 nf 1]
    set mirror_unit [dict create model $nfet w 5 l 2 nf 1]
    set pmos_unit [dict create model $pfet w 10 l 1 nf 1]
    set units(MI0) [expr {int(round($units(MI0) * [instance_width $cell MI0] / [dict get $pswitch_unit w]))}]

    # dc branch currents in mA at ff_cold, the corner of most current, rounded up
    # (records/branch_currents.sp: MN1 and MPD 0.1998, MN2 and MPR0 0.0498, MPR1 and the
    # replica 0.2586); MS0 sinks the 100 uA reference in power-down
    array set current {MN0 0.1 MN1 0.2 MN2 0.05 MPD 0.2 MPR0 0.05 MPR1 0.26 MR 0.26 MS0 0.1}

    # rows; the replica's fingers on the core's nmos finger span, y 6.315 to 11.315
    set replica_centre 8.815

    set mr0 [band_row ${cell}_mr0 D[string repeat A $units(MR0)]D \
        [dict merge $replica_unit {body vss}] \
        [list A [list drain rep gate rep source vss current $current(MR)]] \
        {rep 2 vbsf 1 vss 0} {rep 0.5} $replica_centre]
    set mr1 [band_row ${cell}_mr1 D[string repeat B $units(MR1)]D \
        [dict merge $replica_unit {body rep island vdd}] \
        [list B [list drain vbsf gate vbsf source rep current $current(MR)]] \
        {rep 2 vbsf 1} {vbsf 0.5} $replica_centre]

    set nswitch [band_row ${cell}_nswitch \
        D[string repeat I $units(MI1)][string repeat S $units(MS0)][string repeat F $units(MS3)]D \
        [dict merge $nswitch_unit {body vss}] \
        [list I {drain pdb gate pd source vss current 0.0} \
            S [list drain ibias gate pd source vss current $current(MS0)] \
            F {drain vbsf gate pd source vss current 0.0}] \
        {pdb 6 vdd 5 ibias 4 vbpd 3 vbr 2 vbsf 1 vss 0} {pd 0.5}]
    set pswitch [band_row ${cell}_pswitch \
        D[string repeat I $units(MI0)][string repeat P $units(MS1)][string repeat R $units(MS2)]D \
        [dict merge $pswitch_unit {body vdd}] \
        {I {drain pdb gate pd source vdd current 0.0} \
            P {drain vbp gate pdb source vdd current 0.0} \
            R {drain vbr gate pdb source vdd current 0.0}} \
        {vbp 7 pdb 6 vdd 5 ibias 4 vbpd 3 vbr 2 vbsf 1} {pd 0.5 pdb 0.5}]
    set diode [band_row ${cell}_diode D[string repeat P $units(MPD)]D \
        [dict merge $diode_unit {body vdd}] \
        [list P [list drain vbpd gate vbpd source vdd current [expr {$current(MPD) / $units(MPD)}]]] \
        {vdd 5 ibias 4 vbpd 3 vbr 2 vbsf 1} {vbpd 0.5}]

    set mirror_pattern D[centroid_pattern [list A $units(MN0) B $units(MN1) C $units(MN2)]]D
    set mirror [band_row ${cell}_mirror $mirror_pattern \
        [dict merge $mirror_unit {body vss}] \
        [list A [list drain ibias gate ibias source vss current [expr {$current(MN0) / $units(MN0)}]] \
            B [list drain vbpd gate ibias source vss current [expr {$current(MN1) / $units(MN1)}]] \
            C [list drain vbr gate ibias source vss current [expr {$current(MN2) / $units(MN2)}]]] \
        {ibias 4 vbpd 3 vbr 2 vbsf 1 vss 0} {ibias 0.5}]

    # the 2-D centroid of the pmos mirror: two rows, each a common centroid of its half
    set pmos_owners [list A [list drain vbr gate vbr source vdd current [expr {$current(MPR0) / $units(MPR0)}]] \
        B [list drain vbsf gate vbr source vdd current [expr {$current(MPR1) / $units(MPR1)}]]]
    set pmos_pattern(low) D[centroid_pattern [list A [expr {($units(MPR0) + 1) / 2}] B [expr {($units(MPR1) + 1) / 2}]]]D
    set pmos_pattern(high) D[centroid_pattern [list A [expr {$units(MPR0) / 2}] B [expr {$units(MPR1) / 2}]]]D
    foreach side {low high} {
        set pmos($side) [unit_row ${cell}_pmos_$side $pmos_pattern($side) [dict merge $pmos_unit {body vdd}] $pmos_owners \
            {vbr 0.5 vbsf 0.5 vdd 1.0} {vbr 0.5}]
    }

    # passives: the 32 x 32 um cap as two halves of the same area, side by side, and the
    # bent resistor, whose Magic length is nx l less 1.2567 um for each bend. Its l is
    # rounded to 10 nm, because a half length off the 5 nm grid adds 0.35 um to the
    # extracted length.
    set cap_side [expr {round(sqrt(32.0 * 32.0 / 2.0) * 100) / 100.0}]
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side nx 2]
    set resistor_length 35.0
    set bends 3
    set resistor_l [expr {round(($resistor_length + 1.2567 * $bends) / ($bends + 1) * 100) / 100.0}]
    set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l $resistor_l nx [expr {$bends + 1}] snake 1 guard 1]

    # the generators' geometry for these sizes, from each cell's centre, checked against
    # the cells' extents: the cap's metal4 top plates and bottom-plate via3 columns, and
    # the resistor's li heads at the legs' lower ends and its guard ring below them
    set cap_width 50.18
    set cap_height 23.03
    set top_plates {-24.695 -2.455 0.995 23.235}
    set plate_reach 11.12
    set columns {-1.1 24.59}
    set column_reach 11.455
    set leg_end [expr {ceil($resistor_l / 2 / 0.005 - 1e-6) * 0.005}]
    set heads [list -1.245 1.245 [expr {-$leg_end}] [expr {2.16 - $leg_end}]]
    set guard [expr {-$leg_end - 0.565}]
    foreach {name expected} [list $cap [list [expr {-$cap_width / 2}] [expr {-$cap_height / 2}] \
            [expr {$cap_width / 2}] [expr {$cap_height / 2}]] \
            $resistor [list -2.25 [expr {-$leg_end - 0.83}] 2.25 [expr {$leg_end + 0.83}]]] {
        foreach value [cell_box $name] want $expected {
            if {abs($value - $want) > 0.003} {error "$cell: $name is not drawn as this script expects"}
        }
    }

    # floorplan: the bottom rows from the left edge, the mirror row last, with the vdd
    # riser after MR1 and the resistor after the pmos switches; the pmos rows over the
    # mirror row right of the cap, the upper one upside down so that the two gate tracks
    # meet
    set x 0.0
    foreach {name row after} [list mr0 $mr0 0.6 mr1 $mr1 1.6 nswitch $nswitch 1.0 pswitch $pswitch 5.6 \
            diode $diode 1.0 mirror $mirror 0.0] {
        set left($name) $x
        set x [expr {$x + [dict get $row width] + $after}]
    }
    set pmos_left [expr {$cap_width + 0.6}]
    set width [expr {max($x, $pmos_left + [dict get $pmos(low) width])}]
    if {$left(mirror) - 1.0 > $pmos_left - 0.3} {error "$cell: the bottom rows reach under the pmos rows"}
    set mirror_top [expr {[dict get $mirror centre] + [dict get $mirror high]}]
    set pmos_y(low) [expr {$mirror_top + 0.4 - [dict get $pmos(low) low]}]
    set gate_join [expr {$pmos_y(low) + [dict get $pmos(low) high]}]
    set pmos_y(high) [expr {$gate_join + 0.4 + [dict get $pmos(high) high]}]
    set vdd_low [expr {$pmos_y(high) - [dict get $pmos(high) low] - 1.0}]
    set height [expr {$vdd_low + 1.5}]
    # cap centre: the metal3 plates 1.2 um under the vdd rail (capm.11 wants 1.34 um from
    # the mim layer, which lies 0.2 um inside the plate)
    set cap_y [expr {$vdd_low - 1.2 - $cap_height / 2}]

    cellname create $cell
    load $cell
    select top cell
    select area
    delete

    foreach name {mr0 mr1 nswitch pswitch diode mirror} {
        put_row ${cell}_$name $left($name) [dict get [set $name] centre]
    }
    put_row ${cell}_pmos_low $pmos_left $pmos_y(low)
    put_row ${cell}_pmos_high $pmos_left $pmos_y(high) 1
    box values 0 0 0 0
    getcell $cap child 0 0 parent [format %.3fum [expr {$cap_width / 2}]] [format %.3fum $cap_y]
    set resistor_x [expr {$left(pswitch) + [dict get $pswitch width] + 2.8}]
    set resistor_y [expr {[lindex [level 7] 1] + 0.9 + $resistor_l / 2}]
    box values 0 0 0 0
    getcell $resistor child 0 0 parent [format %.3fum $resistor_x] [format %.3fum $resistor_y]

    # rails
    rect m3 0 0 $width 1.2
    rect m3 0 $vdd_low $width $height

    # band joins between neighbours
    set order {mr0 mr1 nswitch pswitch diode mirror}
    foreach one [lrange $order 0 end-1] other [lrange $order 1 end] {
        set x1 [expr {$left($one) + [dict get [set $one] width] - 0.4}]
        set x2 [expr {$left($other) + 0.1}]
        dict for {net span} [dict get [set $one] below] {
            if {![dict exists [set $other] below $net]} continue
            lassign [track_at [set $one] below $net [dict get [set $one] centre] 0] low1 high1
            lassign [track_at [set $other] below $net [dict get [set $other] centre] 0] low2 high2
            rect m3 $x1 [expr {max($low1, $low2)}] $x2 [expr {min($high1, $high2)}]
        }
    }
    # vdd of the bottom rows: the switch row's vdd track runs on to the island's n-tap ring
    # and rises in metal3 to the left cap plate, whose own via3 column is the way up
    lassign [level 5] low high
    set ring_x [expr {$left(mr1) + [lindex [dict get $mr1 outer] 2] - 0.37}]
    rect m3 [expr {$ring_x - 0.2}] $low [expr {$left(nswitch) + 0.1}] $high
    stack_to_m3 $ring_x $low $high
    set riser [expr {$left(nswitch) - 0.8}]
    set plate_low [expr {$cap_y - $cap_height / 2}]
    rect m3 [expr {$riser - 0.3}] $low [expr {$riser + 0.3}] [expr {$plate_low + 0.5}]
    carry "bias vdd band" $current(MPD) m3 0.5
    carry "bias vdd riser" $current(MPD) m3 0.6

    # cap: the bottom plates' via3 columns up to the vdd rail, the top plates joined under
    # the cap on metal4, and the vbp pin on the left plate
    foreach column $columns {
        set x1 [expr {$cap_width / 2 + $column}]
        set x2 [expr {$x1 + 0.48}]
        rect m4 $x1 [expr {$cap_y + $plate_reach}] $x2 $height
        via3 $x1 $vdd_low $x2 $height
    }
    carry "bias cap column" $current(MPD) m4 0.48
    carry "bias cap column" $current(MPD) via3 [via3_cuts 0.48 [expr {$height - $vdd_low}]]
    set join_high [expr {$cap_y - $column_reach - 0.3}]
    set join_low [expr {$join_high - 0.5}]
    set bottom_top [expr {$resistor_y + $leg_end + 0.83}]
    foreach name {mr0 mr1 nswitch pswitch diode} {
        set bottom_top [expr {max($bottom_top, [dict get [set $name] centre] + [dict get [set $name] high])}]
    }
    if {$bottom_top > $join_low - 0.4} {error "$cell: the bottom rows reach the cap"}
    foreach {x1 x2} $top_plates {
        rect m4 [expr {$cap_width / 2 + $x1}] $join_low [expr {$cap_width / 2 + $x2}] [expr {$cap_y - $plate_reach}]
    }
    rect m4 [expr {$cap_width / 2 + [lindex $top_plates 0]}] $join_low \
        [expr {$cap_width / 2 + [lindex $top_plates end]}] $join_high
    # vbp beside the core's vbp line
    set vbp_pin {31.4 32.0}
    if {[lindex $vbp_pin 0] < $cap_y - $plate_reach || [lindex $vbp_pin 1] > $cap_y + $plate_reach} {
        error "$cell: vbp pin off the cap plate"
    }
    rect m4 0 [lindex $vbp_pin 0] 1.0 [lindex $vbp_pin 1]

    # resistor: heads to vbp at level 7 and vbpd at level 3, the guard ring to the vss rail
    set pswitch_right [expr {$left(pswitch) + [dict get $pswitch width]}]
    set head_low [expr {$resistor_y + [lindex $heads 2]}]
    set head_high [expr {$resistor_y + [lindex $heads 3]}]
    foreach net {vbp vbpd} head [lrange $heads 0 1] {
        set x [expr {$resistor_x + $head}]
        rect mcon [expr {$x - 0.085}] [expr {$head_low + 0.1}] [expr {$x + 0.085}] [expr {$head_high - 0.1}]
        rect m1 [expr {$x - 0.16}] $head_low [expr {$x + 0.16}] $head_high
        rect via1 [expr {$x - 0.13}] [expr {$head_low + 0.05}] [expr {$x + 0.13}] [expr {$head_high - 0.05}]
        lassign [level [expr {$net eq "vbp" ? 7 : 3}]] low high
        rect m2 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $head_high
        rect via2 [expr {$x - 0.14}] [expr {$low + 0.07}] [expr {$x + 0.14}] [expr {$high - 0.07}]
        if {$net eq "vbp"} {rect m3 [expr {$pswitch_right - 0.4}] $low [expr {$x + 0.3}] $high}
    }
    set ring_y [expr {$resistor_y + $guard}]
    rect mcon [expr {$resistor_x - 1.7}] [expr {$ring_y - 0.085}] [expr {$resistor_x + 1.7}] [expr {$ring_y + 0.085}]
    rect m1 [expr {$resistor_x - 1.85}] [expr {$ring_y - 0.15}] [expr {$resistor_x + 1.85}] [expr {$ring_y + 0.15}]
    rect via1 [expr {$resistor_x - 0.13}] [expr {$ring_y - 0.13}] [expr {$resistor_x + 0.13}] [expr {$ring_y + 0.13}]
    rect m2 [expr {$resistor_x - 0.16}] 0.3 [expr {$resistor_x + 0.16}] [expr {$ring_y + 0.16}]
    rect via2 [expr {$resistor_x - 0.14}] 0.4 [expr {$resistor_x + 0.14}] 1.0

    # vbp from level 7 up to the joined top plates
    lassign [level 7] low high
    strap [expr {$pswitch_right + 0.3}] [expr {$pswitch_right + 1.1}] [list [list $low $high]]
    rect m4 [expr {$pswitch_right + 0.3}] $low [expr {$pswitch_right + 1.1}] $join_high

    # pd: from the bottom edge through the nmos switches' gate track to the pmos ones'
    set pd_x [expr {$left(nswitch) + 1.2}]
    set pd_low [track_at $nswitch above pd [dict get $nswitch centre] 0]
    set pd_high [track_at $pswitch above pd [dict get $pswitch centre] 0]
    via3 [expr {$pd_x - 0.5}] [lindex $pd_low 0] [expr {$pd_x + 0.5}] [lindex $pd_low 1]
    rect m4 [expr {$pd_x - 0.5}] 0 [expr {$pd_x + 0.5}] [lindex $pd_high 1]
    set pd_end [expr {$left(pswitch) + 1.5}]
    rect m4 [expr {$pd_x - 0.5}] [lindex $pd_high 0] $pd_end [lindex $pd_high 1]
    via3 [expr {$pd_end - 1.0}] [lindex $pd_high 0] $pd_end [lindex $pd_high 1]

    # pmos rows: gate tracks merged, straps down to the mirror row's vbr and vbsf tracks,
    # and the lower row's vdd track tied up to the rail every 10 um
    set pmos_right [expr {$pmos_left + [dict get $pmos(low) width]}]
    rect m3 $pmos_left [expr {$gate_join - 0.5}] $pmos_right [expr {$gate_join + 0.9}]
    set mirror_y [dict get $mirror centre]
    foreach net {vbr vbsf} {
        set spans [list [track_at $mirror below $net $mirror_y 0] [track_at $pmos(low) below $net $pmos_y(low) 0]]
        if {$net eq "vbsf"} {lappend spans [track_at $pmos(high) below $net $pmos_y(high) 1]}
        set x1 [expr {$pmos_left + ($net eq "vbr" ? 1.5 : 3.2)}]
        strap $x1 [expr {$x1 + 1.0}] $spans
    }
    carry "bias vbsf strap" $current(MPR1) m4 1.0
    carry "bias vbsf strap" $current(MPR1) via3 [via3_cuts 1.0 0.5]
    carry "bias vbr strap" $current(MPR0) m4 1.0
    set vdd_track [track_at $pmos(low) below vdd $pmos_y(low) 0]
    set ties 0
    for {set x1 [expr {$pmos_left + 6.0}]} {$x1 < $pmos_right - 3.0} {set x1 [expr {$x1 + 10.0}]} {
        strap $x1 [expr {$x1 + 1.0}] [list $vdd_track [list $vdd_low $height]]
        incr ties
    }
    set row_vdd [expr {($current(MPR0) + $current(MPR1)) / 2}]
    carry "bias pmos vdd tie" $row_vdd m4 1.0
    carry "bias pmos vdd tie" $row_vdd via3 [via3_cuts 1.0 [expr {[lindex $vdd_track 1] - [lindex $vdd_track 0]}]]

    # the band carries the replica's current from the strap to MR1, MPD's to MN1, the
    # reference to MS0 in power-down, and MPR0's to MN2
    carry "bias vbsf band" $current(MPR1) m3 0.5
    carry "bias rep band" $current(MR) m3 0.5
    carry "bias vbpd band" $current(MPD) m3 0.5
    carry "bias ibias band" $current(MS0) m3 0.5
    carry "bias vbr band" $current(MPR0) m3 0.5
    carry "bias vss rail" [expr {$current(MN0) + $current(MN1) + $current(MN2) + $current(MR)}] m3 1.2
    carry "bias vdd rail" [expr {$current(MPD) + $current(MPR0) + $current(MPR1)}] m3 1.5

    # ibias: the mirror row's metal4 diode join runs on to the right edge; the reference
    # enters there, and MPR0's current passes the pmos rows' joins
    lassign [track_at $mirror below ibias $mirror_y 0] ibias_low
    lassign [track_at $mirror above ibias $mirror_y 0] - ibias_high
    rect m4 [expr {$left(mirror) + [dict get $mirror width] - 1.7}] $ibias_low $width $ibias_high
    carry "bias ibias pin" $current(MN0) m4 1.0
    carry "bias ibias pin" $current(MN0) via3 [via3_cuts 1.0 0.5]
    carry "bias pmos vbr join" $current(MPR0) via3 [via3_cuts 1.0 0.5]

    # pins, in the schematic's port order
    lassign [track_at $mr0 below vbsf $replica_centre 0] vbsf_low vbsf_high
    rect m3 0 $vbsf_low 1.0 $vbsf_high
    set index 0
    foreach {name layer x1 y1 x2 y2 use} [list \
            ibias metal4 [expr {$width - 1.0}] $ibias_low $width $ibias_high signal \
            pd metal4 [expr {$pd_x - 0.5}] 0 [expr {$pd_x + 0.5}] 1.0 signal \
            vbp metal4 0 [lindex $vbp_pin 0] 1.0 [lindex $vbp_pin 1] signal \
            vbsf metal3 0 $vbsf_low 1.0 $vbsf_high signal \
            vdd metal3 0 $vdd_low $width $height power \
            vss metal3 0 0 $width 1.2 ground] {
        port_label $name $layer $x1 $y1 $x2 $y2 [incr index] $use
    }

    # island of MR1: the p-well inside the n-well ring over the deep n-well edge
    lassign [dict get $mr1 outer] x1 y1 x2 y2
    set island_width [expr {$x2 - $x1 - 2 * 1.43}]
    set island_height [expr {$y2 - $y1 - 2 * 1.43}]

    save $cell
    gds write $cell.gds

    # budget: one finger line for each model and gate length, the island and the straps
    set budget [open $cell.budget w]
    foreach {name unit row} [list mirror $mirror_unit $mirror nswitch $nswitch_unit $nswitch \
            pmos_low $pmos_unit $pmos(low) pswitch $pswitch_unit $pswitch diode $diode_unit $diode \
            mr0 $replica_unit $mr0] {
        set model [dict get $unit model]
        puts $budget [format "finger %s %g %g %d" $model [dict get $unit l] [dict get $unit w] \
            [licons_per_head ${cell}_$name $row $unit]]
    }
    puts $budget [format "island rep vdd %.2f %.2f" [expr {$island_width * $island_height}] \
        [expr {2 * ($island_width + $island_height)}]]
    # straps over 1 ohm in series with a device that sets a bias: the replica's sources and
    # the vbp diode's; the mirrors' units carry micro-amps alike, and every other strap
    # leads to a current source or a gate
    foreach {name row unit net device} [list mr0_source $mr0 $replica_unit vss MR0 \
            mr1_source $mr1 $replica_unit rep MR1 \
            mpd_source $diode $diode_unit vdd MPD] {
        puts $budget [format "%s %.4f" $name [source_ohms $row $unit $net $units($device)]]
    }
    close $budget
    load $cell

    set offsets {}
    foreach {name row} [list mirror $mirror pmos_low $pmos(low) pmos_high $pmos(high)] {
        set pairs {}
        dict for {letter offset} [dict get $row centroid] {
            if {$letter ne "D"} {lappend pairs "$letter [format %.3f [expr {abs($offset) < 0.0005 ? 0.0 : $offset}]]"}
        }
        lappend offsets "$name [join $pairs {, }]"
    }
    puts "krenca_bias: mirror $mirror_pattern, pmos $pmos_pattern(low) and $pmos_pattern(high)"
    puts "krenca_bias: centroid offsets in um: [join $offsets {; }]"
    puts [format "krenca_bias: %.3f x %.3f um, %d vdd ties" $width $height $ties]
}

draw_bias
