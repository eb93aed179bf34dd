proc draw_nmos_array {m1_units m2_units m3_units straps_file} {
    set cell krenca_core_nmos
    set drc_state [drc status]
    drc off

    # unit device
    set finger_width 5.0     ;# unit W 10 in nf 2
    set finger_length 0.15
    set pitch 0.48           ;# contact pitch the kit's generator draws at L 0.15
    set dummy_gap 0.56       ;# contact to contact across a diffusion break, 0.145 + 0.27 + 0.145
    set ring_gap 0.53        ;# p-tap centre to the nearest contact, 0.085 + 0.3 + 0.145
    set tap_to_well 0.215    ;# p-tap centre to an n-well edge, 0.085 + 0.13
    set well_outside 0.4     ;# n-well ring past the deep n-well edge
    set well_inside 1.03     ;# and over it

    # typical current of one unit (mA): M1 3.1 mA in 12, M2 10 mA in 35, M3 1.9 mA in 7
    set unit_current [dict create M1 [expr {3.1 / 12}] M2 [expr {10.0 / 35}] M3 [expr {1.9 / 7}]]
    foreach name {M1 M2 M3} {
        set total_$name [expr {[dict get $unit_current $name] * [set [string tolower $name]_units]}]
    }

    # sheet (ohm/sq) and cut (ohm) resistances, extract section of libs.tech/magic/sky130A.tech
    set sheet_m1 0.125
    set sheet_m2 0.125
    set sheet_m3 0.047
    set sheet_m4 0.047
    set cut_mcon 9.3
    set cut_via1 4.5
    set cut_via2 3.41
    global limit

    # vertical plan, the fingers span y0 to y1
    set y0 4.65
    set y1 [expr {$y0 + $finger_width}]
    set strap_top 2.9                        ;# vss strap, m2 under the stripes
    set strap_m3_top 2.55                    ;# m3 on it, 2.5 um of m2 and m3 carry 12.6 mA sideways
    set ring_low [expr {$y0 - 2.0}]          ;# under the strap, tied to it by via1
    set ring_high [expr {$y1 + 1.65}]        ;# above the via stacks of the upper gate bar
    set vin_low [list [expr {$strap_m3_top + 0.3}] [expr {$y0 - 0.15}]]
    set vin_high [list [expr {$y1 + 0.15}] [expr {$y1 + 1.35}]]
    set vx_strap [list [expr {$y1 + 1.65}] [expr {$y1 + 3.15}]]     ;# 1.5 um m3, 0.25 would carry 1.6 mA a side
    set rfout_strap [list [expr {$y1 + 3.45}] [expr {$y1 + 6.45}]]  ;# 3 um m3 for resistance, 0.8 would carry 5 mA a side
    set collector_low [expr {$y1 + 6.6}]
    set top [expr {$y1 + 8.45}]

    set stripe 0.15          ;# half width of the m2 stripe on every source and drain contact
    set landing 2.5          ;# m2 and via1 cover only the half of a finger where its stripe leaves
    set via1_half 0.13       ;# half width of a via1 area, 0.15 cut and 0.055 enclosure
    set via2_half 0.14       ;# half width of a via2 area, 0.2 cut and 0.04 enclosure

    # helpers
    set rect {{layer x1 y1 x2 y2} {
        set values {}
        foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
            lappend values [format %.3fum [expr {round($value * 200) / 200.0}]]
        }
        box values {*}$values
        paint $layer
    }}
    set place {{target parameters x y} {
        # the generator draws at the origin, so draw in a scratch cell and flatten it in place
        set scratch ${target}_scratch
        if {[cellname list exists $scratch] != 0} {cellname delete $scratch}
        cellname create $scratch
        pushstack $scratch
        sky130::sky130_fd_pr__nfet_01v8_lvt_draw \
            [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] $parameters]
        popstack
        select clear
        box values 0 0 0 0
        set instance [getcell $scratch child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
        flatten -doinplace $instance
        cellname delete $scratch
    }}
    set dummy_ties {{end direction ring_x reach pitch y0 y1} {
        # poly bridge to one gate contact on the outer finger, all tied to the ring in m1
        set inner_finger [expr {$end + $direction * $pitch / 2}]
        set outer_finger [expr {$end + $direction * 1.5 * $pitch}]
        set outer [expr {$end + $direction * 2 * $pitch}]
        set shapes [list [list poly [expr {$inner_finger - $direction * 0.075}] [expr {$y1 + 0.11}] \
            [expr {$outer_finger + $direction * 0.165}] [expr {$y1 + 0.44}]]]
        foreach layer {pc mcon} {
            lappend shapes [list $layer [expr {$outer_finger - 0.085}] [expr {$y1 + 0.19}] \
                [expr {$outer_finger + 0.085}] [expr {$y1 + 0.36}]]
        }
        lappend shapes [list li [expr {$outer_finger - 0.165}] [expr {$y1 + 0.19}] \
            [expr {$outer_finger + 0.165}] [expr {$y1 + 0.36}]]
        lappend shapes [list m1 [expr {$outer_finger - $direction * 0.145}] [expr {$y1 + 0.16}] \
            $ring_x [expr {$y1 + 0.39}]]
        lappend shapes [list m1 [expr {$outer - 0.13}] [expr {$y1 - 0.3}] [expr {$outer + 0.13}] [expr {$y1 + 0.39}]]
        lappend shapes [list m1 [expr {$reach - $direction * 0.13}] [expr {$y0 - 0.3}] $ring_x [expr {$y0 + 0.1}]]
    }}
    set landing_shapes {{x low high half} {
        list [list m1 [expr {$x - $half}] $low [expr {$x + $half}] $high] \
            [list via1 [expr {$x - $half}] [expr {$low + 0.1}] [expr {$x + $half}] [expr {$high - 0.1}]]
    }}
    # a second licon on every gate head, 0.17 beyond the generator's own, with its mcon
    # 0.19 beyond the generator's mcon; it halves the contact part of a finger's gate
    # resistance, about 36 of 206 ohm
    set head_poly 0.78
    set head_li 0.72
    set second_contacts {{x edge sign} {
        list [list pc [expr {$x - 0.085}] [expr {$edge + $sign * 0.53}] [expr {$x + 0.085}] [expr {$edge + $sign * 0.70}]] \
            [list mcon [expr {$x - 0.085}] [expr {$edge + $sign * 0.55}] [expr {$x + 0.085}] [expr {$edge + $sign * 0.72}]]
    }}
    set cuts {{length size space} {
        expr {max(1, int(floor(($length - $size) / ($size + $space) + 1e-9)) + 1)}
    }}

    set device [dict create w $finger_width l $finger_length m 1 guard 0 \
        topc 1 botc 1 viasrc 100 viadrn 100 viagate 100 diffcov 100 polycov 100]
    # min_allc 0 gives every finger a gate contact at both ends. The heads then sit closer
    # than poly spacing, and the gate bars drawn below merge them.
    dict set device min_allc 0
    set dummy [dict merge $device [dict create nf 2 topc 0 botc 0 viagate 0]]

    # finger order of the left half, outer end to inner end
    set pairs1 [expr {$m1_units / 2}]
    set pairs2 [expr {$m2_units / 2}]
    set pairs [expr {$pairs1 + $pairs2}]
    set order [lrepeat $pairs M2]
    for {set index 0} {$index < $pairs1} {incr index} {
        lset order [expr {int(floor(($index + 0.5) * $pairs / $pairs1))}] M1
    }
    # an odd count leaves one finger of each half alone at a diffusion end, M1's at the
    # outer end and M2's next to the island, so that each half mirrors the other exactly
    if {$m1_units % 2} {
        set kinds {D.M1 S}
        set owners {M1}
    } else {
        set kinds {S}
        set owners {}
    }
    foreach owner $order {
        lappend owners $owner $owner
        lappend kinds D.$owner S
    }
    if {$m2_units % 2} {
        lappend owners M2
        lappend kinds D.M2
    }
    set fingers [llength $owners]

    # horizontal plan of the left half, the right half is its mirror image
    set ring_left 0.5
    set outer_end [expr {$ring_left + $ring_gap + 2 * $pitch}]
    if {[lindex $kinds 0] eq "S"} {set first $outer_end} else {set first [expr {$outer_end + $dummy_gap}]}
    set contacts {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend contacts [expr {$first + $index * $pitch}]
    }
    set last [lindex $contacts end]
    if {[lindex $kinds end] eq "S"} {set inner_end $last} else {set inner_end [expr {$last + $dummy_gap}]}
    set ring_right [expr {$inner_end + 2 * $pitch + $ring_gap}]
    set sources {}
    set drains {}
    foreach x $contacts kind $kinds {
        if {$kind eq "S"} {lappend sources $x} else {lappend drains $x}
    }

    # top pins, left to right: vx, rfout, g3, vdd_follower, vdd
    # vx rises in m2 between the half's last drain stripe and the island, with rfout beside it
    # in m3. The rfout pin carries MP2's current (M2's less M3's), and only counts far from
    # the 5:1 ratio need the gap to the island widened for it.
    set vx_left [expr {[lindex $drains end] + $stripe + 0.14}]
    set vx_pin [list $vx_left [expr {$vx_left + 1.5}]]              ;# 1.1 um of m2 would carry 3.1 mA
    set rfout_need [expr {max(1.5, ($total_M2 - $total_M3) / $limit(m3))}]
    set g3_from_ring [expr {2 * $tap_to_well + $well_outside + $well_inside + $ring_gap - 0.4}]
    set widen [expr {max(0.0, $rfout_need + 0.6 - ($ring_right + $g3_from_ring - [lindex $vx_pin 1]))}]
    set widen [expr {ceil($widen * 200) / 200.0}]

    # island at the centre, at the deep n-well rules from the halves
    set well_left [expr {$ring_right + $tap_to_well + $widen}]
    set deep_left [expr {$well_left + $well_outside}]
    set island_left [expr {$deep_left + $well_inside + $tap_to_well}]
    set island_first [expr {$island_left + $ring_gap + 2 * $pitch}]
    set island_contacts {}
    set island_kinds {}
    for {set index 0} {$index <= 2 * $m3_units} {incr index} {
        lappend island_contacts [expr {$island_first + $index * $pitch}]
        lappend island_kinds [expr {$index % 2 ? "D" : "S"}]
    }
    set island_last [lindex $island_contacts end]
    set center [lindex $island_contacts $m3_units]
    set width [expr {2 * $center}]
    set island_right [expr {$width - $island_left}]
    set deep_right [expr {$width - $deep_left}]
    set island_low [expr {$y0 - 1.25}]       ;# ring m1 0.15 clear of M3's gate bars
    set island_high [expr {$y1 + 1.25}]
    set deep_low [expr {$island_low - $tap_to_well - $well_inside}]
    set deep_high [expr {$island_high + $tap_to_well + $well_inside}]

    # fresh cell
    if {[cellname list exists $cell] != 0} {
        load $cell
        select top cell
        erase *
        select area
        delete
    } else {
        cellname create $cell
        load $cell
    }

    # devices
    set finger_middle [expr {$y0 + $finger_width / 2}]
    foreach {parameters x} [list \
            [dict merge $device [dict create nf $fingers]] [expr {($first + $last) / 2}] \
            $dummy [expr {$outer_end - $pitch}] \
            $dummy [expr {$inner_end + $pitch}]] {
        apply $place $cell $parameters $x $finger_middle
        apply $place $cell $parameters [expr {$width - $x}] $finger_middle
    }
    apply $place $cell [dict merge $device [dict create nf [expr {2 * $m3_units}]]] $center $finger_middle
    apply $place $cell $dummy [expr {$island_first - $pitch}] $finger_middle
    apply $place $cell $dummy [expr {$island_last + $pitch}] $finger_middle

    # taps
    # A p-tap guard ring on vss surrounds each half, holding the array's body at its source
    # and collecting substrate current, and one side of it stands between the half and the
    # island. The n-well ring on the deep n-well edge is tapped all round and tied to vdd.
    # The p-tap ring inside the island is M3's body, on rfout.
    set tap_rings [list \
        [list $ring_left $ring_low $ring_right $ring_high] \
        [list [expr {$width - $ring_right}] $ring_low [expr {$width - $ring_left}] $ring_high] \
        [list $island_left $island_low $island_right $island_high]]
    foreach tap_ring $tap_rings {
        box values {*}[lmap value $tap_ring {format %.3fum $value}]
        sky130::subconn_guard_draw
    }
    box values {*}[lmap value [list $deep_left $deep_low $deep_right $deep_high] {format %.3fum $value}]
    sky130::deep_nwell_draw
    # the kit draws the n-taps 0.03 outside the deep n-well edge
    lappend tap_rings [list [expr {$deep_left - 0.03}] [expr {$deep_low - 0.03}] \
        [expr {$deep_right + 0.03}] [expr {$deep_high + 0.03}]]
    foreach tap_ring $tap_rings {
        lassign $tap_ring left low right high
        foreach side [list $low $high] {
            apply $rect mcon [expr {$left + 0.3}] [expr {$side - 0.085}] [expr {$right - 0.3}] [expr {$side + 0.085}]
            apply $rect m1 [expr {$left - 0.15}] [expr {$side - 0.15}] [expr {$right + 0.15}] [expr {$side + 0.15}]
        }
        foreach side [list $left $right] {
            apply $rect mcon [expr {$side - 0.085}] [expr {$low + 0.3}] [expr {$side + 0.085}] [expr {$high - 0.3}]
            apply $rect m1 [expr {$side - 0.15}] [expr {$low - 0.15}] [expr {$side + 0.15}] [expr {$high + 0.15}]
        }
    }

    # left half, painted again mirrored for the right half
    set shapes {}

    # gate bars at both finger ends, via stacks to the vin buses over the stripes' free side
    set finger_first [expr {$first + $pitch / 2}]
    set finger_last [expr {$last - $pitch / 2}]
    foreach {edge sign stacks} [list $y1 1 $sources $y0 -1 $drains] {
        lappend shapes [list poly [expr {$finger_first - 0.165}] [expr {$edge + $sign * 0.11}] \
            [expr {$finger_last + 0.165}] [expr {$edge + $sign * $head_poly}]]
        lappend shapes [list li [expr {$finger_first - 0.165}] [expr {$edge + $sign * 0.19}] \
            [expr {$finger_last + 0.165}] [expr {$edge + $sign * $head_li}]]
        for {set index 0} {$index < $fingers} {incr index} {
            lappend shapes {*}[apply $second_contacts [expr {$finger_first + $index * $pitch}] $edge $sign]
        }
        set bar_left [expr {min($finger_first - 0.145, [lindex $stacks 0] - 0.18)}]
        set bar_right [expr {max($finger_last + 0.145, [lindex $stacks end] + 0.18)}]
        lappend shapes [list m1 $bar_left [expr {$edge + $sign * 0.16}] $bar_right [expr {$edge + $sign * 0.75}]]
        foreach x $stacks {
            lappend shapes [list via1 [expr {$x - $via1_half}] [expr {$edge + $sign * 0.30}] \
                [expr {$x + $via1_half}] [expr {$edge + $sign * 0.56}]]
            lappend shapes [list m2 [expr {$x - $stripe}] [expr {$edge + $sign * 0.25}] \
                [expr {$x + $stripe}] [expr {$edge + $sign * 0.95}]]
            lappend shapes [list via2 [expr {$x - $via2_half}] [expr {$edge + $sign * 0.62}] \
                [expr {$x + $via2_half}] [expr {$edge + $sign * 0.90}]]
        }
    }

    # vin buses, tied at both ends of the half over the dummies
    set tie_outer [list [expr {$outer_end - 2 * $pitch - 0.2}] [expr {$outer_end - $pitch + 0.2}]]
    set tie_inner [list [expr {$inner_end + $pitch - 0.2}] [expr {$inner_end + 2 * $pitch + 0.2}]]
    lappend shapes [list m3 [lindex $tie_outer 0] [lindex $vin_high 0] [lindex $tie_inner 1] [lindex $vin_high 1]]
    foreach tie [list $tie_outer $tie_inner] {
        lappend shapes [list m3 [lindex $tie 0] [lindex $vin_low 0] [lindex $tie 1] [lindex $vin_high 1]]
    }

    # dummies, a dummy on its own diffusion also ties its inner contact
    foreach {end direction ring_x} [list $outer_end -1 $ring_left $inner_end 1 $ring_right] {
        if {$end == $first || $end == $last} {set reach [expr {$end + $direction * $pitch}]} else {set reach $end}
        lappend shapes {*}[apply $dummy_ties $end $direction $ring_x $reach $pitch $y0 $y1]
    }

    # stripes: sources down to the vss strap, drains up to their own strap; sources and drains
    # share no length of m2 over the fingers, which keeps rfout and vx off vss and vin
    foreach x $contacts kind $kinds {
        if {$kind eq "S"} {
            lappend shapes {*}[apply $landing_shapes $x $y0 [expr {$y0 + $landing}] $via1_half]
            lappend shapes [list m2 [expr {$x - $stripe}] $strap_top [expr {$x + $stripe}] [expr {$y0 + $landing}]]
            continue
        }
        lappend shapes {*}[apply $landing_shapes $x [expr {$y1 - $landing}] $y1 $via1_half]
        if {$kind eq "D.M1"} {lassign $vx_strap low high} else {lassign $rfout_strap low high}
        lappend shapes [list m2 [expr {$x - $stripe}] [expr {$y1 - $landing}] [expr {$x + $stripe}] [expr {$high - 0.05}]]
        lappend shapes [list via2 [expr {$x - $via2_half}] [expr {$low + 0.1}] [expr {$x + $via2_half}] [expr {$high - 0.1}]]
    }

    # ring to the vss strap
    lappend shapes [list via1 [expr {$ring_left + 0.3}] [expr {$ring_low - $via1_half}] \
        [expr {$ring_right - 0.3}] [expr {$ring_low + $via1_half}]]

    foreach shape $shapes {
        lassign $shape layer left low right high
        apply $rect $layer $left $low $right $high
        apply $rect $layer [expr {$width - $left}] $low [expr {$width - $right}] $high
    }

    # island gate bars, tied on both sides by m2 beside the dummies
    set tie_left [expr {$island_first - 2 * $pitch}]
    set tie_right [expr {$width - $tie_left}]
    foreach {edge sign} [list $y1 1 $y0 -1] {
        apply $rect poly [expr {$island_first + $pitch / 2 - 0.165}] [expr {$edge + $sign * 0.11}] \
            [expr {$island_last - $pitch / 2 + 0.165}] [expr {$edge + $sign * $head_poly}]
        apply $rect li [expr {$island_first + $pitch / 2 - 0.165}] [expr {$edge + $sign * 0.19}] \
            [expr {$island_last - $pitch / 2 + 0.165}] [expr {$edge + $sign * $head_li}]
        for {set index 0} {$index < 2 * $m3_units} {incr index} {
            foreach shape [apply $second_contacts [expr {$island_first + ($index + 0.5) * $pitch}] $edge $sign] {
                apply $rect {*}$shape
            }
        }
        apply $rect m1 [expr {$island_first + $pitch / 2 - 0.145}] [expr {$edge + $sign * 0.16}] \
            [expr {$island_last - $pitch / 2 + 0.145}] [expr {$edge + $sign * 0.95}]
        # the bar reaches the ties above the dummies' gate contacts
        apply $rect m1 [expr {$tie_left - 0.18}] [expr {$edge + $sign * 0.53}] \
            [expr {$tie_right + 0.18}] [expr {$edge + $sign * 0.95}]
        foreach x [list $tie_left $tie_right] {
            apply $rect via1 [expr {$x - $via1_half}] [expr {$edge + $sign * 0.61}] \
                [expr {$x + $via1_half}] [expr {$edge + $sign * 0.87}]
        }
    }
    foreach x [list $tie_left $tie_right] {
        apply $rect m2 [expr {$x - 0.2}] [expr {$y0 - 0.95}] [expr {$x + 0.2}] [expr {$y1 + 0.95}]
    }

    # island dummies on rfout
    foreach {end direction ring_x} [list $island_first -1 $island_left $island_last 1 $island_right] {
        foreach shape [apply $dummy_ties $end $direction $ring_x [expr {$end + $direction * $pitch}] $pitch $y0 $y1] {
            apply $rect {*}$shape
        }
    }

    # island stripes: sources up to the rfout strap and onto the p-tap ring, drains to the collector
    lassign $rfout_strap low high
    foreach x $island_contacts kind $island_kinds {
        foreach shape [apply $landing_shapes $x [expr {$y1 - $landing}] $y1 $via1_half] {
            apply $rect {*}$shape
        }
        if {$kind eq "S"} {
            apply $rect m2 [expr {$x - $stripe}] [expr {$y1 - $landing}] [expr {$x + $stripe}] [expr {$high - 0.05}]
            apply $rect via2 [expr {$x - $via2_half}] [expr {$low + 0.1}] [expr {$x + $via2_half}] [expr {$high - 0.1}]
            apply $rect via1 [expr {$x - $via1_half}] [expr {$island_high - $via1_half}] \
                [expr {$x + $via1_half}] [expr {$island_high + $via1_half}]
        } else {
            apply $rect m2 [expr {$x - $stripe}] [expr {$y1 - $landing}] [expr {$x + $stripe}] $top
        }
    }

    # vss strap and vin buses
    apply $rect m2 0 0 $width $strap_top
    apply $rect m3 0 0 $width $strap_m3_top
    apply $rect via2 0.3 0.3 [expr {$width - 0.3}] [expr {$ring_low - 0.5}]
    set vin_right [expr {$width - [lindex $tie_outer 0]}]
    apply $rect m3 0 [lindex $vin_low 0] $vin_right [lindex $vin_low 1]
    # the upper bus also crosses the island, in parallel with the lower one
    apply $rect m3 [lindex $tie_inner 0] [lindex $vin_high 0] [expr {$width - [lindex $tie_inner 0]}] [lindex $vin_high 1]

    # metal4 on both vin buses; the lower one also covers the vss strap, where it adds only
    # input capacitance to ground
    set vin_m4_low [list 0 [lindex $vin_low 1]]
    set vin_m4_high $vin_high
    set vin_high_left [lindex $tie_outer 0]
    apply $rect m4 0 [lindex $vin_m4_low 0] $vin_right [lindex $vin_m4_low 1]
    apply $rect via3 0.1 [expr {[lindex $vin_low 0] + 0.1}] [expr {$vin_right - 0.1}] [expr {[lindex $vin_low 1] - 0.1}]
    apply $rect m4 $vin_high_left [lindex $vin_m4_high 0] [expr {$width - $vin_high_left}] [lindex $vin_m4_high 1]
    apply $rect via3 [expr {$vin_high_left + 0.1}] [expr {[lindex $vin_high 0] + 0.1}] \
        [expr {$width - $vin_high_left - 0.1}] [expr {[lindex $vin_high 1] - 0.1}]

    # vx and rfout straps
    set m1_drains {}
    set m2_drains {}
    foreach x $contacts kind $kinds {
        switch $kind {
            D.M1 {lappend m1_drains $x [expr {$width - $x}]}
            D.M2 {lappend m2_drains $x [expr {$width - $x}]}
        }
    }
    set m1_drains [lsort -real $m1_drains]
    set m2_drains [lsort -real $m2_drains]
    apply $rect m3 [expr {[lindex $m1_drains 0] - 0.3}] [lindex $vx_strap 0] \
        [expr {[lindex $m1_drains end] + 0.3}] [lindex $vx_strap 1]
    apply $rect m3 [expr {[lindex $m2_drains 0] - 0.3}] [lindex $rfout_strap 0] \
        [expr {[lindex $m2_drains end] + 0.3}] [lindex $rfout_strap 1]

    # top pins
    set g3_pin [list [expr {$tie_left - 0.4}] [expr {$tie_left + 0.6}]]
    set rfout_pin [list [expr {[lindex $vx_pin 1] + 0.3}] [expr {[lindex $g3_pin 0] - 0.3}]]
    set island_drains {}
    foreach x $island_contacts kind $island_kinds {
        if {$kind eq "D"} {lappend island_drains $x}
    }
    set follower_pin [list [expr {[lindex $island_drains 0] - $stripe}] [expr {[lindex $island_drains end] + $stripe}]]
    set vdd_pin [list [expr {$island_right + 0.3}] [expr {$island_right + 1.3}]]

    lassign $vx_strap low high
    apply $rect m2 [lindex $vx_pin 0] $low [lindex $vx_pin 1] $top
    apply $rect via2 [expr {[lindex $vx_pin 0] + 0.1}] [expr {$low + 0.1}] \
        [expr {[lindex $vx_pin 1] - 0.1}] [expr {$high - 0.1}]
    apply $rect m3 [lindex $rfout_pin 0] [lindex $rfout_strap 1] [lindex $rfout_pin 1] $top
    apply $rect m2 [lindex $g3_pin 0] [expr {$y1 + 0.5}] [lindex $g3_pin 1] $top
    apply $rect m2 [lindex $follower_pin 0] $collector_low [lindex $follower_pin 1] $top
    apply $rect m2 [lindex $vdd_pin 0] [expr {$deep_high - 0.2}] [lindex $vdd_pin 1] $top
    apply $rect via1 [expr {[lindex $vdd_pin 0] + 0.1}] [expr {$deep_high + 0.03 - $via1_half}] \
        [expr {[lindex $vdd_pin 1] - 0.1}] [expr {$deep_high + 0.03 + $via1_half}]

    set pin_low [expr {$top - 1.0}]
    set pins [list \
        vin m3 [list 0 [lindex $vin_low 0] 1.0 [lindex $vin_low 1]] \
        vss m3 [list 0 0 $width $strap_m3_top] \
        vx m2 [list [lindex $vx_pin 0] $pin_low [lindex $vx_pin 1] $top] \
        rfout m3 [list [lindex $rfout_pin 0] $pin_low [lindex $rfout_pin 1] $top] \
        g3 m2 [list [lindex $g3_pin 0] $pin_low [lindex $g3_pin 1] $top] \
        vdd_follower m2 [list [lindex $follower_pin 0] $pin_low [lindex $follower_pin 1] $top] \
        vdd m2 [list [lindex $vdd_pin 0] $pin_low [lindex $vdd_pin 1] $top]]
    foreach {name layer area} $pins {
        box values {*}[lmap value $area {format %.3fum $value}]
        label $name c $layer
        port make
    }
    box values 0 0 [format %.3fum $width] [format %.3fum $top]
    property FIXED_BBOX [box values]

    # strap budgets: each stripe from the contact's li up (the licon cut belongs to the
    # device model), then the shared strap to the pin, as sum(I*V) / I^2
    set mcons [apply $cuts [expr {$finger_width - 0.12}] 0.17 0.19]
    set vias1 [apply $cuts [expr {$landing - 0.2 - 0.11}] 0.15 0.17]
    foreach {name strap} [list vx $vx_strap rfout $rfout_strap] {
        set vias2_$name [apply $cuts [expr {[lindex $strap 1] - [lindex $strap 0] - 0.2 - 0.08}] 0.2 0.2]
    }
    # current enters evenly along the finger and runs in the generator's 0.23 um of m1, then in
    # m1 and m2 together over the landing: integral of r(s) s^2 ds over W^2 for a line fed evenly
    set bare [expr {$finger_width - $landing}]
    set bare_sheet [expr {$sheet_m1 / 0.23}]
    set landed_sheet [expr {1.0 / (2 * $via1_half / $sheet_m1 + 2 * $stripe / $sheet_m2)}]
    set on_finger [expr {$cut_mcon / $mcons + $cut_via1 / $vias1 + ($bare_sheet * $bare ** 3 \
        + $landed_sheet * ($finger_width ** 3 - $bare ** 3)) / (3 * $finger_width ** 2)}]
    set stripe_sheet [expr {$sheet_m2 / (2 * $stripe)}]
    set to_vss [expr {$on_finger + ($y0 - $strap_top) * $stripe_sheet}]
    set to_vx [expr {$on_finger + ([lindex $vx_strap 0] - $y1) * $stripe_sheet + $cut_via2 / $vias2_vx}]
    set to_rfout [expr {$on_finger + ([lindex $rfout_strap 0] - $y1) * $stripe_sheet + $cut_via2 / $vias2_rfout}]
    set to_collector [expr {$on_finger + ($collector_low - $y1) * $stripe_sheet}]

    set groups [dict create common_source {} m2_drain {} m1_drain {} m3_source {} m3_drain {} vin_bus {}]
    set peak 0.0
    for {set index 0} {$index <= $fingers} {incr index} {
        set current 0.0
        foreach neighbour [list [expr {$index - 1}] $index] {
            if {$neighbour >= 0 && $neighbour < $fingers} {
                set owner [lindex $owners $neighbour]
                set current [expr {$current + [dict get $unit_current $owner] / 2}]
            }
        }
        set peak [expr {max($peak, $current)}]
        set x [lindex $contacts $index]
        switch [lindex $kinds $index] {
            S {set group common_source; set resistance $to_vss}
            D.M1 {set group m1_drain; set resistance $to_vx}
            D.M2 {set group m2_drain; set resistance $to_rfout}
        }
        dict lappend groups $group [list $x $current $resistance] [list [expr {$width - $x}] $current $resistance]
    }
    set m3_finger [expr {[dict get $unit_current M3] / 2}]
    for {set index 0} {$index <= 2 * $m3_units} {incr index} {
        set x [lindex $island_contacts $index]
        if {[lindex $island_kinds $index] eq "D"} {
            dict lappend groups m3_drain [list $x [expr {2 * $m3_finger}] $to_collector]
        } elseif {$index == 0 || $index == 2 * $m3_units} {
            dict lappend groups m3_source [list $x $m3_finger $to_rfout]
        } else {
            dict lappend groups m3_source [list $x [expr {2 * $m3_finger}] $to_rfout]
        }
    }
    # gate current is alike in every finger, both buses carry it to the vin pin
    for {set index 0} {$index < $fingers} {incr index} {
        set x [expr {$finger_first + $index * $pitch}]
        dict lappend groups vin_bus [list $x 1.0 0.0] [list [expr {$width - $x}] 1.0 0.0]
    }
    # width of metal3 that conducts as both buses on both metals
    set vin_width 0.0
    foreach span [list $vin_low $vin_high $vin_m4_low $vin_m4_high] sheet [list $sheet_m3 $sheet_m3 $sheet_m4 $sheet_m4] {
        set vin_width [expr {$vin_width + ([lindex $span 1] - [lindex $span 0]) * $sheet_m3 / $sheet}]
    }

    set budget {{stripes pin sheet strap_width} {
        set total 0.0
        foreach entry $stripes {set total [expr {$total + [lindex $entry 1]}]}
        set sum 0.0
        foreach entry $stripes {
            lassign $entry position current resistance
            set drop [expr {$current * $resistance}]
            if {$pin ne ""} {
                foreach other $stripes {
                    lassign $other place share
                    if {($position - $pin) * ($place - $pin) > 0} {
                        set shared [expr {min(abs($position - $pin), abs($place - $pin))}]
                        set drop [expr {$drop + $share * $sheet * $shared / $strap_width}]
                    }
                }
            }
            set sum [expr {$sum + $current * $drop}]
        }
        list $total [expr {$sum / ($total * $total)}]
    }}
    set vx_riser [expr {$sheet_m2 * ($top - [lindex $vx_strap 1]) / ([lindex $vx_pin 1] - [lindex $vx_pin 0])}]
    set rfout_riser [expr {$sheet_m3 * ($top - [lindex $rfout_strap 1]) / ([lindex $rfout_pin 1] - [lindex $rfout_pin 0])}]
    set vx_width [expr {[lindex $vx_strap 1] - [lindex $vx_strap 0]}]
    set rfout_width [expr {[lindex $rfout_strap 1] - [lindex $rfout_strap 0]}]
    set plan [list \
        common_source {} 0 1 0 \
        m2_drain [expr {([lindex $rfout_pin 0] + [lindex $rfout_pin 1]) / 2}] $sheet_m3 $rfout_width $rfout_riser \
        m1_drain [expr {([lindex $vx_pin 0] + [lindex $vx_pin 1]) / 2}] $sheet_m3 $vx_width $vx_riser \
        m3_source {} 0 1 0 \
        m3_drain {} 0 1 0 \
        vin_bus 0 $sheet_m3 $vin_width 0]
    set budgets [dict create]
    foreach {name pin sheet strap_width riser} $plan {
        lassign [apply $budget [dict get $groups $name] $pin $sheet $strap_width] total ohms
        dict set budgets $name [expr {$ohms + $riser}]
    }
    if {[dict get $budgets common_source] >= 0.1} {
        error "common source [format %.4f [dict get $budgets common_source]] ohm, over its 0.1 ohm budget"
    }

    # current density at ff_cold, straps taken as if all their current came from one side;
    # a stripe carries the half units on both sides of its contact, an island drain a whole one
    global ff_cold
    foreach name {M1 M2 M3} {
        set hot($name) [expr {$ff_cold($name) / [set [string tolower $name]_units]}]
    }
    set stripe_peak $hot(M3)
    for {set index 0} {$index <= $fingers} {incr index} {
        set current 0.0
        foreach neighbour [list [expr {$index - 1}] $index] {
            if {$neighbour >= 0 && $neighbour < $fingers} {
                set current [expr {$current + $hot([lindex $owners $neighbour]) / 2}]
            }
        }
        set stripe_peak [expr {max($stripe_peak, $current)}]
    }
    # the vss strap's metal2 and metal3 share its current as their conductances
    set vss_m2 [expr {$strap_top / $sheet_m2}]
    set vss_m3 [expr {$strap_m3_top / $sheet_m3}]
    set vss_current [expr {$ff_cold(M1) + $ff_cold(M2)}]
    carry "nmos stripe" $stripe_peak m2 [expr {2 * $stripe}]
    carry "nmos stripe" $stripe_peak mcon $mcons
    carry "nmos stripe" $stripe_peak via1 $vias1
    carry "nmos stripe" $stripe_peak via2 [expr {min($vias2_vx, $vias2_rfout)}]
    carry "nmos vx strap" $ff_cold(M1) m3 $vx_width
    carry "nmos vx riser" $ff_cold(M1) m2 [expr {[lindex $vx_pin 1] - [lindex $vx_pin 0]}]
    carry "nmos vx riser" $ff_cold(M1) via2 [via2_cuts [expr {[lindex $vx_pin 1] - [lindex $vx_pin 0]}] $vx_width]
    carry "nmos rfout strap" $ff_cold(M2) m3 $rfout_width
    carry "nmos rfout pin" [expr {$ff_cold(M2) - $ff_cold(M3)}] m3 [expr {[lindex $rfout_pin 1] - [lindex $rfout_pin 0]}]
    carry "nmos vss strap" [expr {$vss_current * $vss_m2 / ($vss_m2 + $vss_m3)}] m2 $strap_top
    carry "nmos vss strap" [expr {$vss_current * $vss_m3 / ($vss_m2 + $vss_m3)}] m3 $strap_m3_top
    carry "nmos follower drain pin" $ff_cold(M3) m2 [expr {[lindex $follower_pin 1] - [lindex $follower_pin 0]}]

    # the p-well island is the deep n-well less the n-well ring over it
    set island_width [expr {$deep_right - $deep_left - 2 * $well_inside}]
    set island_height [expr {$deep_high - $deep_low - 2 * $well_inside}]
    set channel [open $straps_file w]
    puts $channel "finger sky130_fd_pr__nfet_01v8_lvt $finger_length [format %g $finger_width] 2"
    puts $channel [format "island rfout vdd %.2f %.2f" [expr {$island_width * $island_height}] \
        [expr {2 * ($island_width + $island_height)}]]
    foreach name {common_source m2_drain m1_drain m3_source m3_drain vin_bus} {
        puts $channel [format "%s %.4f" $name [dict get $budgets $name]]
    }
    close $channel

    if {$drc_state} {drc on}
    return $cell
}

proc draw_pmos_array {mp1_units mp2_units straps_file} {
    # lengths in nm on Magic's 5 nm grid, currents in mA
    set pitch 790              ;# finger pitch of the generator at L 0.5 with shared contacts
    set channel 5000           ;# W of one unit
    set device_offset 2500     ;# generator origin at the channel centre with gate contacts at both ends
    set contact_edge 145       ;# contact centre to diffusion end
    set dummies 2              ;# dummy fingers at each end of the row
    set ring_gap 500           ;# diffusion edge to tap ring centre, above the kit's 0.425 um
    set well_edge 265          ;# nwell beyond the tap ring centre, as the kit's nwell generator draws it
    set drain_width 900        ;# widest met2 that keeps 0.14 um to the source pads at this pitch
    set source_width 660       ;# met3 finger that stays off the drain met2 beside it
    set pad_top 205            ;# the generator's gate contact pads end this far from the channel
    set gate_bar_depth 1300    ;# bottom gate bar, deep enough for a via1 and via2 tap
    set top_bar_depth 900      ;# top gate bar, deep enough for a via1 run
    set top_line 1500          ;# met2 line over the top gate bar, 1.2 um wide for a low gate resistance
    set feed_width 600         ;# met2 down each side from that line to the vbp line
    set ring_drop 1750         ;# bottom ring centre, its met1 0.3 um clear of the gate bar
    set ring_rise 1800         ;# top ring centre, its met2 0.15 um clear of the top gate line
    set bus_drop 2100          ;# rfout bus top below the channel, clear of the well
    set strap_rise 1600        ;# vdd strap starts over the top ring
    set bus_gap 500            ;# met3 beside a bus over 3 um wide needs 0.4 um
    set pad_gap 2000           ;# between the vx and rfout pins, to keep their wires apart

    # typical unit currents: MP1 3.1 mA over 16 units, MP2 8.5 mA over 39
    set unit_current(a) [expr {3.1 / 16}]
    set unit_current(b) [expr {8.5 / 39}]

    # sheet and via resistances from the extract section of sky130A.tech (ohm per square, ohm per cut)
    set sheet(m2) 0.125
    set sheet(m3) 0.047
    set cut_ohms(mcon) 9.3
    set cut_ohms(via1) 4.5
    set cut_ohms(via2) 3.41

    # current limits (mA/um) held well under the 2.8 (m2) and 6.8 (m3) that the kit's
    # sky130_fd_sc_hd__nom.tlef gives at Tj 90 C
    set density(m2) 0.65
    set density(m3) 1.5

    set box_at {{x0 y0 x1 y1} {
        box values [format %.3fum [expr {$x0 / 1000.0}]] [format %.3fum [expr {$y0 / 1000.0}]] \
            [format %.3fum [expr {$x1 / 1000.0}]] [format %.3fum [expr {$y1 / 1000.0}]]
    }}
    set rectangle {{layer x0 y0 x1 y1} {
        upvar 1 box_at box_at
        apply $box_at $x0 $y0 $x1 $y1
        paint $layer
    }}
    # cuts Magic places along a via run (border, cut and space of its squares-grid output rules)
    set cuts {{length border size space} {
        expr {max(0, ($length - 2 * $border + $space) / ($size + $space))}
    }}
    set width_for {{current layer} {
        upvar 1 density density
        expr {max(1000, int(ceil($current / $density($layer) * 100.0)) * 10)}
    }}

    # common-centroid order
    # units go in drain-sharing pairs mirrored about the centre, and the rest of each count
    # (0 to 3 units) in the centre with its odd unit in the middle; when both counts are odd
    # the two middle units cannot mirror, and the printed offsets show what is left
    foreach name {a b} units [list $mp1_units $mp2_units] {
        set couples($name) [expr {$units / 4}]
        set rest($name) [expr {$units % 4}]
    }
    set pairs [expr {$couples(a) + $couples(b)}]
    set half {}
    for {set k 0} {$k < $pairs} {incr k} {
        set before [expr {(2 * $k * $couples(a) + $pairs) / (2 * $pairs)}]
        set after [expr {(2 * ($k + 1) * $couples(a) + $pairs) / (2 * $pairs)}]
        set type [expr {$after > $before ? "a" : "b"}]
        lappend half $type $type
    }
    set around {}
    foreach name [expr {$rest(a) % 2 && !($rest(b) % 2) ? {b a} : {a b}}] {
        lappend around {*}[lrepeat [expr {$rest($name) / 2}] $name]
    }
    set middle {}
    foreach name {a b} {
        if {$rest($name) % 2} {lappend middle $name}
    }
    set fingers [concat [lrepeat $dummies d] $half $around $middle \
        [lreverse $around] [lreverse $half] [lrepeat $dummies d]]
    set count [llength $fingers]

    # contact roles
    # s is vdd, a and b are the MP1 and MP2 drains; a drain is shared only by fingers of its
    # own device, so the diffusion breaks elsewhere, and every break is mirrored to keep the
    # gates symmetric
    set left s
    set breaks {}
    for {set i 0} {$i < $count} {incr i} {
        set type [lindex $fingers $i]
        if {$type eq "d"} {
            if {$left ne "s"} {
                lappend breaks $i
                set left s
            }
            set right s
        } elseif {$left eq "s"} {
            set right $type
        } elseif {$left eq $type} {
            set right s
        } else {
            lappend breaks $i
            set left s
            set right $type
        }
        lappend left_roles $left
        lappend right_roles $right
        set left $right
    }
    foreach k $breaks {
        lappend breaks [expr {$count - $k}]
    }
    set breaks [lsort -integer -unique $breaks]

    # contact and gate positions
    set origin [expr {$well_edge + $ring_gap + $contact_edge}]
    set x $origin
    set contacts [list [list $x [lindex $left_roles 0]]]
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i in $breaks} {
            incr x $pitch
            lappend contacts [list $x [lindex $left_roles $i]]
        }
        set left_contact($i) [expr {[llength $contacts] - 1}]
        lappend gates [expr {$x + $pitch / 2}]
        incr x $pitch
        lappend contacts [list $x [lindex $right_roles $i]]
        set right_contact($i) [expr {[llength $contacts] - 1}]
    }
    set last_contact [lindex $contacts end 0]
    set cell_width [expr {$last_contact + $contact_edge + $ring_gap + $well_edge}]
    set centre [expr {$cell_width / 2}]
    set first_gate [lindex $gates $dummies]
    set last_gate [lindex $gates end-$dummies]

    # centroid check
    foreach name {a b} {
        set sum 0
        set units 0
        foreach gate $gates type $fingers {
            if {$type eq $name} {
                incr sum [expr {$gate - $centre}]
                incr units
            }
        }
        set offset($name) [expr {$units ? $sum / double($units) : 0.0}]
    }
    puts "krenca_core_pmos: [string toupper [join $fingers ""]], breaks at $breaks"
    puts [format "krenca_core_pmos: centroid offsets MP1 %.1f nm, MP2 %.1f nm, width %.2f um" \
        $offset(a) $offset(b) [expr {$cell_width / 1000.0}]]
    if {$cell_width > 110000} {
        puts "krenca_core_pmos: wider than 110 um"
    }

    # contact currents
    for {set c 0} {$c < [llength $contacts]} {incr c} {
        set current($c) 0.0
    }
    for {set i 0} {$i < $count} {incr i} {
        set type [lindex $fingers $i]
        if {$type eq "d"} continue
        foreach c [list $left_contact($i) $right_contact($i)] {
            set current($c) [expr {$current($c) + $unit_current($type)}]
        }
    }
    set total(a) [expr {$unit_current(a) * $mp1_units}]
    set total(b) [expr {$unit_current(b) * $mp2_units}]

    # pins and bus loads
    # rfout leaves at the centre and vx just left of it, so each side of a bus carries only
    # the drains on that side
    set rfout_pin_width [apply $width_for $total(b) m3]
    set vx_pin_width [apply $width_for $total(a) m3]
    set rfout_pin_left [expr {$centre - $rfout_pin_width / 2}]
    set rfout_pin_right [expr {$rfout_pin_left + $rfout_pin_width}]
    set vx_pin_right [expr {$rfout_pin_left - $pad_gap}]
    set vx_pin_left [expr {$vx_pin_right - $vx_pin_width}]
    set feed(a) [expr {($vx_pin_left + $vx_pin_right) / 2}]
    set feed(b) $centre
    foreach name {a b} {
        foreach side {left right} {
            set side_current($name,$side) 0.0
            set reach($name,$side) 0
        }
    }
    for {set c 0} {$c < [llength $contacts]} {incr c} {
        lassign [lindex $contacts $c] x role
        if {$role eq "s"} continue
        set side [expr {$x < $feed($role) ? "left" : "right"}]
        set side_current($role,$side) [expr {$side_current($role,$side) + $current($c)}]
        set reach($role,$side) [expr {max($reach($role,$side), abs($x - $feed($role)))}]
    }
    foreach name {a b} {
        set load($name) [expr {max($side_current($name,left), $side_current($name,right))}]
    }
    set rfout_bus_width [apply $width_for $load(b) m3]
    set vx_bus_width [apply $width_for $load(a) m2]

    # rows from the bottom edge
    set vx_bus_top $vx_bus_width
    set rfout_bus_bottom [expr {$vx_bus_top + $bus_gap}]
    set rfout_bus_top [expr {$rfout_bus_bottom + $rfout_bus_width}]
    set bottom [expr {$rfout_bus_top + $bus_drop}]
    set top [expr {$bottom + $channel}]
    set gate_bar_top [expr {$bottom - $pad_top}]
    set gate_bar_bottom [expr {$bottom - $gate_bar_depth}]
    set vbp_top [expr {$bottom - 300}]
    set ring_bottom [expr {$bottom - $ring_drop}]
    set ring_top [expr {$top + $ring_rise}]
    set strap_bottom [expr {$top + $strap_rise}]

    # cell
    if {[cellname list exists krenca_core_pmos] ne "0"} {
        cellname delete krenca_core_pmos
    }
    cellname create krenca_core_pmos
    load krenca_core_pmos

    # devices, one generator cell per island length, placed as the kit places its devices
    set parameters {w 5 l 0.5 m 1 guard 0 topc 1 botc 1 viasrc 100 viadrn 100 viagate 100}
    set start 0
    for {set i 1} {$i <= $count} {incr i} {
        if {$i < $count && $i ni $breaks} continue
        set length [expr {$i - $start}]
        if {![info exists island($length)]} {
            set island($length) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
                {*}$parameters nf $length]
        }
        set x [expr {([lindex $gates $start] + [lindex $gates $i-1]) / 2}]
        set y [expr {$bottom + $device_offset}]
        apply $box_at $x $y $x $y
        getcell $island($length) child 0 0
        set start $i
    }

    # well and tap ring
    # a ring rather than rows, to tie the well on all four sides and guard the array
    # against carriers injected by the NMOS arrays beside it
    set ring_left $well_edge
    set ring_right [expr {$cell_width - $well_edge}]
    apply $box_at $ring_left $ring_bottom $ring_right $ring_top
    sky130::nwell_draw
    foreach {x0 y0 x1 y1} [list $ring_left $ring_bottom $ring_right $ring_bottom \
            $ring_left $ring_top $ring_right $ring_top \
            $ring_left $ring_bottom $ring_left $ring_top \
            $ring_right $ring_bottom $ring_right $ring_top] {
        apply $rectangle m1 [expr {$x0 - 145}] [expr {$y0 - 145}] [expr {$x1 + 145}] [expr {$y1 + 145}]
        apply $rectangle mcon [expr {$x0 - 85}] [expr {$y0 - 85}] [expr {$x1 + 85}] [expr {$y1 + 85}]
    }
    apply $rectangle via1 [expr {$ring_left + 100}] [expr {$ring_top - 130}] \
        [expr {$ring_right - 100}] [expr {$ring_top + 130}]
    apply $rectangle m2 $ring_left [expr {$ring_top - 150}] $ring_right [expr {$ring_top + 150}]
    apply $rectangle via2 [expr {$ring_left + 100}] [expr {$ring_top - 140}] \
        [expr {$ring_right - 100}] [expr {$ring_top + 140}]

    # source and drain columns
    # met1 widened for a via1 column on every contact, sources stacked to met3 fingers,
    # drains on met2 down to their bus
    set column(mcon) [apply $cuts [expr {$channel - 120}] 0 170 190]
    set column(via1) [apply $cuts [expr {$channel - 120}] 55 150 170]
    set column(via2) [apply $cuts [expr {$channel - 200}] 40 200 200]
    set landing(b) [expr {[apply $cuts [expr {$drain_width - 80}] 40 200 200] \
        * [apply $cuts [expr {$rfout_bus_width - 200}] 40 200 200]}]
    set stack_ohms [expr {$cut_ohms(mcon) / $column(mcon) + $cut_ohms(via1) / $column(via1)}]
    foreach role {s a b} {
        set conductance($role) 0.0
    }
    for {set c 0} {$c < [llength $contacts]} {incr c} {
        lassign [lindex $contacts $c] x role
        set previous [expr {$c > 0 ? [lindex $contacts $c-1] : {}}]
        apply $rectangle m1 [expr {$x - 180}] $bottom [expr {$x + 180}] $top
        apply $rectangle via1 [expr {$x - 130}] [expr {$bottom + 60}] [expr {$x + 130}] [expr {$top - 60}]
        if {$role eq "s"} {
            apply $rectangle m2 [expr {$x - 150}] $bottom [expr {$x + 150}] $top
            apply $rectangle via2 [expr {$x - 140}] [expr {$bottom + 100}] [expr {$x + 140}] [expr {$top - 100}]
            set finger_left [expr {$x - $source_width / 2}]
            if {[lindex $previous 1] eq "s" && $x - [lindex $previous 0] == $pitch} {
                set finger_left [expr {[lindex $previous 0] - $source_width / 2}]
            }
            apply $rectangle m3 $finger_left [expr {$bottom + 40}] [expr {$x + $source_width / 2}] $strap_bottom
            set length [expr {$strap_bottom - $bottom - $channel / 2}]
            set ohms [expr {$stack_ohms + $cut_ohms(via2) / $column(via2) + $sheet(m3) * $length / $source_width}]
        } elseif {$role eq "b"} {
            apply $rectangle m2 [expr {$x - $drain_width / 2}] $rfout_bus_bottom [expr {$x + $drain_width / 2}] $top
            apply $rectangle via2 [expr {$x - $drain_width / 2 + 40}] [expr {$rfout_bus_bottom + 100}] \
                [expr {$x + $drain_width / 2 - 40}] [expr {$rfout_bus_top - 100}]
            set length [expr {$bottom + $channel / 2 - ($rfout_bus_bottom + $rfout_bus_top) / 2}]
            set ohms [expr {$stack_ohms + $cut_ohms(via2) / $landing(b) + $sheet(m2) * $length / $drain_width}]
        } else {
            apply $rectangle m2 [expr {$x - $drain_width / 2}] 0 [expr {$x + $drain_width / 2}] $top
            set length [expr {$bottom + $channel / 2 - $vx_bus_top / 2}]
            set ohms [expr {$stack_ohms + $sheet(m2) * $length / $drain_width}]
        }
        if {$current($c) > 0.0} {
            set conductance($role) [expr {$conductance($role) + 1.0 / $ohms}]
        }
    }

    # vdd strap
    # sized for the whole supply current entering at one end; the budget, from the pin to the
    # li of the contacts, is the far-end drop of the evenly loaded strap over that current
    # plus the source columns in parallel
    set supply_current [expr {$total(a) + $total(b)}]
    set strap_width [apply $width_for $supply_current m3]
    apply $rectangle m3 0 $strap_bottom $cell_width [expr {$strap_bottom + $strap_width}]
    set budget(pmos_source) [expr {$sheet(m3) * $cell_width / $strap_width / 2 + 1.0 / $conductance(s)}]

    # gate bars
    # gates are contacted at both ends, which quarters the poly resistance of a 5 um finger;
    # dummy gates join the outer contact of their end, and the real gates' bottom bar lies
    # under the vbp met3 line, tapped at every inner source contact, and their top bar under
    # a met2 line that runs down both sides of the cell to the vbp line
    foreach {edge near far} [list $bottom [expr {$bottom - $pad_top}] $gate_bar_bottom \
            $top [expr {$top + $pad_top}] [expr {$top + $top_bar_depth}]] {
        set low [expr {min($near, $far)}]
        set high [expr {max($near, $far)}]
        foreach {contact dummy_gate} [list $origin [lindex $gates $dummies-1] \
                $last_contact [lindex $gates end-[expr {$dummies - 1}]]] {
            apply $rectangle m1 [expr {min($contact, $dummy_gate) - 230}] $low \
                [expr {max($contact, $dummy_gate) + 230}] $high
            apply $rectangle m1 [expr {$contact - 180}] [expr {min($edge, $near)}] \
                [expr {$contact + 180}] [expr {max($edge, $near)}]
        }
        apply $rectangle m1 [expr {$first_gate - 230}] $low [expr {$last_gate + 230}] $high
    }
    apply $rectangle m3 0 $gate_bar_bottom $cell_width $vbp_top
    set taps 0
    foreach contact $contacts {
        lassign $contact x role
        if {$role ne "s" || $x < $first_gate || $x > $last_gate} continue
        apply $rectangle m2 [expr {$x - 150}] [expr {$bottom - 1160}] [expr {$x + 150}] [expr {$bottom - 440}]
        apply $rectangle via1 [expr {$x - 130}] [expr {$bottom - 1100}] [expr {$x + 130}] [expr {$bottom - 500}]
        apply $rectangle via2 [expr {$x - 140}] [expr {$bottom - 1060}] [expr {$x + 140}] [expr {$bottom - 540}]
        incr taps
    }
    apply $rectangle m2 0 [expr {$top + $pad_top + 140}] $cell_width [expr {$top + $top_line}]
    apply $rectangle via1 $first_gate [expr {$top + 440}] $last_gate [expr {$top + 840}]
    foreach x0 [list 0 [expr {$cell_width - $feed_width}]] {
        apply $rectangle m2 $x0 $gate_bar_bottom [expr {$x0 + $feed_width}] [expr {$top + $top_line}]
        apply $rectangle via2 [expr {$x0 + 100}] [expr {$gate_bar_bottom + 100}] \
            [expr {$x0 + $feed_width - 100}] [expr {$vbp_top - 100}]
    }

    # rfout bus and pin
    # budget: the far-end drop of the worse side over the MP2 current, the pin stub, and the
    # drain columns in parallel
    apply $rectangle m3 0 $rfout_bus_bottom $cell_width $rfout_bus_top
    apply $rectangle m3 $rfout_pin_left 0 $rfout_pin_right $rfout_bus_bottom
    set drop 0.0
    foreach side {left right} {
        set drop [expr {max($drop, $side_current(b,$side) * $sheet(m3) * $reach(b,$side) / $rfout_bus_width / 2)}]
    }
    set stub_ohms [expr {$sheet(m3) * ($rfout_bus_bottom + $rfout_bus_width / 2) / $rfout_pin_width}]
    set budget(mp2_drain) [expr {$drop / $total(b) + $stub_ohms + 1.0 / $conductance(b)}]

    # vx bus and pin
    # budget as for rfout, with the via2 landing of the pin pad in place of the stub
    apply $rectangle m2 0 0 $cell_width $vx_bus_top
    apply $rectangle m3 $vx_pin_left 0 $vx_pin_right $vx_bus_top
    apply $rectangle via2 [expr {$vx_pin_left + 100}] 100 [expr {$vx_pin_right - 100}] [expr {$vx_bus_top - 100}]
    set drop 0.0
    foreach side {left right} {
        set drop [expr {max($drop, $side_current(a,$side) * $sheet(m2) * $reach(a,$side) / $vx_bus_width / 2)}]
    }
    set landing(a) [expr {[apply $cuts [expr {$vx_pin_width - 200}] 40 200 200] \
        * [apply $cuts [expr {$vx_bus_width - 200}] 40 200 200]}]
    set budget(mp1_drain) [expr {$drop / $total(a) + $cut_ohms(via2) / $landing(a) + 1.0 / $conductance(a)}]

    # current density at ff_cold, each contact's and bus's typical current scaled by its device
    global ff_cold
    set scale(a) [expr {$ff_cold(MP1) / $total(a)}]
    set scale(b) [expr {$ff_cold(MP2) / $total(b)}]
    foreach role {s a b} {
        set peak($role) 0.0
    }
    for {set c 0} {$c < [llength $contacts]} {incr c} {
        set hot 0.0
        for {set i 0} {$i < $count} {incr i} {
            set type [lindex $fingers $i]
            if {$type ne "d" && $c in [list $left_contact($i) $right_contact($i)]} {
                set hot [expr {$hot + $unit_current($type) * $scale($type)}]
            }
        }
        set role [lindex $contacts $c 1]
        set peak($role) [expr {max($peak($role), $hot)}]
    }
    set contact_peak [expr {max($peak(s), $peak(a), $peak(b))}]
    carry "pmos source finger" $peak(s) m3 [expr {$source_width / 1000.0}]
    carry "pmos source finger" $peak(s) via2 $column(via2)
    carry "pmos drain column" [expr {max($peak(a), $peak(b))}] m2 [expr {$drain_width / 1000.0}]
    carry "pmos contact column" $contact_peak mcon $column(mcon)
    carry "pmos contact column" $contact_peak via1 $column(via1)
    carry "pmos rfout landing" $peak(b) via2 $landing(b)
    carry "pmos rfout bus" [expr {$load(b) * $scale(b)}] m3 [expr {$rfout_bus_width / 1000.0}]
    carry "pmos rfout pin" $ff_cold(MP2) m3 [expr {$rfout_pin_width / 1000.0}]
    carry "pmos vx bus" [expr {$load(a) * $scale(a)}] m2 [expr {$vx_bus_width / 1000.0}]
    carry "pmos vx pin" $ff_cold(MP1) m3 [expr {$vx_pin_width / 1000.0}]
    carry "pmos vx landing" $ff_cold(MP1) via2 $landing(a)
    carry "pmos vdd strap" [expr {$ff_cold(MP1) + $ff_cold(MP2)}] m3 [expr {$strap_width / 1000.0}]

    # ports
    set index 0
    foreach {name x0 y0 x1 y1 use class} [list \
            vdd 0 $strap_bottom $cell_width [expr {$strap_bottom + $strap_width}] power bidirectional \
            vbp 0 $gate_bar_bottom 1000 $vbp_top analog input \
            vx $vx_pin_left 0 $vx_pin_right 1000 analog output \
            rfout $rfout_pin_left 0 $rfout_pin_right 1000 analog output] {
        apply $box_at $x0 $y0 $x1 $y1
        label $name c metal3
        port make [incr index]
        port use $use
        port class $class
    }

    # strap budgets
    set file [open $straps_file w]
    puts $file "finger sky130_fd_pr__pfet_01v8_lvt 0.5 [expr {$channel / 1000.0}] 1"
    foreach name {pmos_source mp2_drain mp1_drain} {
        puts $file [format "%s %.4f" $name $budget($name)]
    }
    close $file
    puts [format "krenca_core_pmos: vdd strap %.2f um, rfout bus %.2f um, vx bus %.2f um, %d gate taps" \
        [expr {$strap_width / 1000.0}] [expr {$rfout_bus_width / 1000.0}] \
        [expr {$vx_bus_width / 1000.0}] $taps]
}

proc draw_passives {rf_length straps_file} {
    set rect {{layer x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    set cuts {{length size space border} {
        expr {max(1, int(floor(($length - 2 * $border + $space) / ($size + $space))))}
    }}
    set grid 0.005

    cellname create krenca_core_passives
    load krenca_core_passives
    # clear an earlier drawing in the same session
    select top cell
    select area
    delete

    # device sizes
    set rf_width 5.73
    set rb_width 0.35
    set rb_length 40.0            ;# straight, so LVS reads exactly 40
    # two halves of the 32 x 32 um cap, sides rounded to 10 nm
    set cap_side [expr {round(sqrt(32.0 * 32.0 / 2.0) * 100) / 100.0}]

    # kit generator geometry, from the centre of each device
    set rf_half [expr {round(($rf_length - 0.16) / 2.0 / $grid) * $grid}]   ;# poly drawn 0.16 short
    set rb_half [expr {round(($rb_length - 0.16) / 2.0 / $grid) * $grid}]
    set head_near 0.025           ;# head pad from the poly end, covers the kit's metal1
    set head_far 2.13
    set head_contact 1.985        ;# length of the kit's contacts along a head
    set ring_strip 2.725          ;# guard ring bottom contacts, from the poly end
    set ring_side 0.65            ;# guard ring outer edge, from the poly side
    set well_margin 0.18          ;# p-well beyond the ring
    set plate_half [expr {($cap_side + 1.86) / 2.0}]   ;# met3 plate with its via3 column

    # floorplan
    set rail_top 1.2              ;# vss rail, over the 1 um pin minimum
    set rb_x 2.0                  ;# keeps rb's p-well 1 um inside the left edge
    set rb_y [expr {$rail_top - 0.115 + $rb_half + $ring_strip}]
    set rf_x [expr {$rb_x + $rb_width / 2.0 + 2 * $ring_side + 0.6 + $rf_width / 2.0}]
    set vbsf_top [expr {$rb_y - $rb_half - $head_near}]
    set rf_y [expr {$vbsf_top + 0.5 + $head_far + $rf_half}]
    set cap_left [expr {$rf_x + $rf_width / 2.0 + $ring_side + $well_margin + 0.5}]
    set cap_x [expr {$cap_left + $plate_half}]
    # capm.11 wants unrelated met3, here the rail, 1.34 um from the mim layer
    set cap_y [expr {$rail_top + 1.64 + 0.8 + $cap_side}]
    set right [expr {$cap_x + $plate_half}]

    # devices
    foreach {name device x y parameters} [list \
        rb sky130_fd_pr__res_high_po_0p35 $rb_x $rb_y \
            [list w $rb_width l $rb_length guard 1 viagb 100] \
        rf sky130_fd_pr__res_high_po_5p73 $rf_x $rf_y \
            [list w $rf_width l $rf_length guard 1 viagb 100] \
        cc sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y \
            [list w $cap_side l $cap_side ny 2]] {
        set cell [magic::gencell_makecell sky130::$device {*}$parameters]
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        identify $name
    }

    # head stacks to met3
    set rb_pad 0.5
    set rf_pad [expr {$rf_width / 2.0 - 0.02}]
    set heads [list \
        vin $rf_x $rf_pad [expr {$rf_y - $rf_half - $head_far}] [expr {$rf_y - $rf_half - $head_near}] \
        vx $rf_x $rf_pad [expr {$rf_y + $rf_half + $head_near}] [expr {$rf_y + $rf_half + $head_far}] \
        g3 $rb_x $rb_pad [expr {$rb_y + $rb_half + $head_near}] [expr {$rb_y + $rb_half + $head_far}] \
        vbsf $rb_x $rb_pad [expr {$rb_y - $rb_half - $head_far}] $vbsf_top]
    foreach {net x half bottom top} $heads {
        set pad($net) [list [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
        lassign $pad($net) x1 y1 x2 y2
        foreach layer {m1 m2 m3} {
            apply $rect $layer $x1 $y1 $x2 $y2
        }
        foreach layer {via1 via2} {
            apply $rect $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
    }

    # g3 on met4 to the top plates
    lassign $pad(g3) x1 y1 x2 y2
    apply $rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    apply $rect m4 $x1 $y1 [expr {$cap_left + 1.4}] $y2

    # pins on the left edge, vx on to the bottom plates
    foreach net {vin vx g3 vbsf} {
        lassign $pad($net) x1 y1 x2 y2
        if {$net eq "vx"} {set x2 [expr {$cap_left + 1.0}]}
        apply $rect m3 0 $y1 $x2 $y2
        box values 0um [format %.3fum $y1] 1um [format %.3fum $y2]
        label $net c metal3
        port make
        port use signal
    }

    # vss rail along the bottom edge, ring ties
    foreach layer {m1 m2 m3} {
        apply $rect $layer 0 0 $right $rail_top
    }
    foreach layer {via1 via2} {
        apply $rect $layer 0.1 0.1 [expr {$right - 0.1}] [expr {$rail_top - 0.1}]
    }
    apply $rect m1 [expr {$rf_x - 1.0}] 0.5 [expr {$rf_x + 1.0}] \
        [expr {$rf_y - $rf_half - $ring_strip + 0.115}]
    box values 0um 0um 1um [format %.3fum $rail_top]
    label vss c metal3
    port make
    port use ground

    # rf head resistance, both heads to their pins
    # ohms per square and per cut, from the extract section of sky130A.tech
    set metal3_sheet 0.047
    set mcon_cut 9.3
    set via1_cut 4.5
    set via2_cut 3.41
    set pad_width [expr {2 * $rf_pad}]
    set pad_height [expr {$head_far - $head_near}]
    # cut size, space and border as Magic writes them to GDS
    set mcon_count [expr {[apply $cuts [expr {$rf_width - 0.16}] 0.17 0.19 0] \
        * [apply $cuts $head_contact 0.17 0.19 0]}]
    set via1_count [expr {[apply $cuts [expr {$pad_width - 0.2}] 0.15 0.17 0.055] \
        * [apply $cuts [expr {$pad_height - 0.2}] 0.15 0.17 0.055]}]
    set via2_count [expr {[apply $cuts [expr {$pad_width - 0.2}] 0.2 0.2 0.04] \
        * [apply $cuts [expr {$pad_height - 0.2}] 0.2 0.2 0.04]}]
    # the vias feed the pad evenly, so it counts a third of its length
    set squares [expr {($rf_x - $rf_pad + $pad_width / 3.0) / $pad_height}]
    set head [expr {$mcon_cut / $mcon_count + $via1_cut / $via1_count \
        + $via2_cut / $via2_count + $metal3_sheet * $squares}]
    set file [open $straps_file w]
    puts $file [format "rf_contacts %.3f" [expr {2 * $head}]]
    close $file

    select clear
    return krenca_core_passives
}


# unit counts from the netlisted schematics, so that a sizing slip lands in both views
set m1_units [unit_count krenca_match M1]
set m2_units [unit_count krenca_aux M2]
set m3_units [unit_count krenca_follower M3]
set mp1_units [unit_count krenca_match MP1]
set mp2_units [unit_count krenca_aux MP2]
set rf_length 2.69

# a via2 array inset from the metal it joins, for the m2 and m3 enclosure rules
proc via2 {x1 y1 x2 y2} {
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cell x y {flip 0}} {
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    if {$flip} {
        sideways
        select cell $instance
        move to [format %.3fum $x] [format %.3fum $y]
    }
    return $instance
}

# pieces
draw_nmos_array $m1_units $m2_units $m3_units nmos.budget
draw_pmos_array $mp1_units $mp2_units pmos.budget
draw_passives $rf_length passives.budget

# sizes and pin spans of the pieces in um, read from their own drawing
proc size {cell} {
    load $cell
    select top cell
    set values [box values]
    return [list [expr {[lindex $values 2] * 0.005}] [expr {[lindex $values 3] * 0.005}]]
}
proc span {cell name} {
    load $cell
    select clear
    box values 0 0 0 0
    findlabel $name
    set values [box values]
    if {[lindex $values 2] == 0} {error "$cell has no pin $name"}
    return [lmap value $values {expr {$value * 0.005}}]
}
lassign [size krenca_core_nmos] nmos_width nmos_height
lassign [size krenca_core_pmos] pmos_width pmos_height
lassign [size krenca_core_passives] passives_width passives_height
foreach name {vin vx rfout g3 vdd_follower vdd} {
    set nmos_pin($name) [span krenca_core_nmos $name]
}
foreach name {vx rfout vbp vdd} {
    set pmos_pin($name) [span krenca_core_pmos $name]
}
foreach name {vin vx g3 vbsf} {
    set passives_pin($name) [span krenca_core_passives $name]
}

cellname create krenca_core
load krenca_core
select top cell
select area
delete

# floorplan: passives mirrored on the left with their pins facing the arrays, the
# nmos row raised so that its vin pin meets the passives' vin pin, the pmos row over a
# 4.2 um channel of buses
set gap_vx 1.0                 ;# vx riser, then g3 riser, in the gap
set gap 5.8
set nmos_x [expr {$passives_width + $gap}]
proc middle {pin} {
    return [expr {([lindex $pin 1] + [lindex $pin 3]) / 2.0}]
}
set nmos_y [expr {round(([middle $passives_pin(vin)] - [middle $nmos_pin(vin)]) * 200) / 200.0}]
set nmos_top [expr {$nmos_y + $nmos_height}]
# pmos rfout pad centred over the nmos rfout pin
set pmos_x [expr {$nmos_x + ([lindex $nmos_pin(rfout) 0] + [lindex $nmos_pin(rfout) 2]) / 2.0 \
    - ([lindex $pmos_pin(rfout) 0] + [lindex $pmos_pin(rfout) 2]) / 2.0}]
set pmos_y [expr {$nmos_top + 4.24}]
place krenca_core_passives 0 0 1
place krenca_core_nmos $nmos_x $nmos_y
place krenca_core_pmos $pmos_x $pmos_y
set right [expr {$nmos_x + $nmos_width}]

# top pins of the arrays as x spans in the core
proc across {pin x} {
    return [list [expr {$x + [lindex $pin 0]}] [expr {$x + [lindex $pin 2]}]]
}
set nmos_vx [across $nmos_pin(vx) $nmos_x]
set nmos_rfout [across $nmos_pin(rfout) $nmos_x]
set nmos_g3 [across $nmos_pin(g3) $nmos_x]
set nmos_follower [across $nmos_pin(vdd_follower) $nmos_x]
set nmos_vdd [across $nmos_pin(vdd) $nmos_x]
set pmos_vx [across $pmos_pin(vx) $pmos_x]

# vss: the passives' rail runs under the nmos row and meets its common-source strap in
# 2 um tabs, so that the joined metal3 never counts as wide metal next to vin
pin vss metal3 [expr {$passives_width - 0.5}] 0 $right 1.2
for {set tab [expr {$nmos_x + 1.0}]} {$tab < $right - 2.0} {set tab [expr {$tab + 4.0}]} {
    rect metal3 $tab 0.5 [expr {$tab + 2.0}] [expr {$nmos_y + 0.5}]
}

# vin from the feedback resistor to the gates
pin vin metal3 [expr {$passives_width - 0.5}] [expr {$nmos_y + [lindex $nmos_pin(vin) 1]}] \
    [expr {$nmos_x + 1.0}] [expr {$nmos_y + [lindex $nmos_pin(vin) 3]}]

# a passive pin to an nmos top pin: metal3 out of the pin and along the gap to a
# metal2 bus in the channel, which drops onto the nmos pin
proc channel {pin x1 x2 y1 y2 target} {
    global passives_width nmos_top
    lassign $pin - pin_y1 - pin_y2
    rect metal3 [expr {$passives_width - 0.5}] $pin_y1 $x2 $pin_y2
    rect metal3 $x1 [expr {min($pin_y1, $y1)}] $x2 [expr {max($pin_y2, $y2)}]
    via2 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 [lindex $target 1] $y2
    rect metal2 [lindex $target 0] [expr {$nmos_top - 0.5}] [lindex $target 1] $y2
}

# vx: resistor head and cap bottom plate up the gap, along the channel to both drains
set riser_x1 [expr {$passives_width + $gap_vx}]
set riser_x2 [expr {$riser_x1 + 1.5}]
set vx_y1 [expr {$nmos_top + 0.5}]
set vx_y2 [expr {$vx_y1 + 1.5}]      ;# all of MP1's current runs along it to M1's drains
channel $passives_pin(vx) $riser_x1 $riser_x2 $vx_y1 $vx_y2 $nmos_vx
rect metal3 [lindex $pmos_vx 0] $vx_y1 [lindex $pmos_vx 1] [expr {$pmos_y + 0.5}]
via2 [lindex $pmos_vx 0] $vx_y1 [lindex $pmos_vx 1] $vx_y2
pin vx metal2 $riser_x1 $vx_y1 [expr {$riser_x1 + 1.5}] $vx_y2

# g3: cap top plate and rb down the gap to the follower gates
set g3_x1 [expr {$riser_x2 + 0.8}]
set g3_x2 [expr {$g3_x1 + 1.5}]
set g3_y1 [expr {$vx_y2 + 0.6}]
set g3_y2 [expr {$g3_y1 + 1.0}]
channel $passives_pin(g3) $g3_x1 $g3_x2 $g3_y1 $g3_y2 $nmos_g3

# rfout: m2's drain strap straight up to the mp2 drain pad
pin rfout metal3 [lindex $nmos_rfout 0] [expr {$nmos_top - 0.5}] [lindex $nmos_rfout 1] [expr {$pmos_y + 0.5}]

# vdd_follower: follower drains to the right edge on metal3
set follower_y1 $vx_y1
set follower_y2 [expr {$vx_y1 + 1.5}]
set follower_x1 [expr {[lindex $nmos_follower 0] + 1.5}]   ;# under 3 um, not wide metal
set follower_x2 [expr {$follower_x1 + 2.5}]
rect metal2 $follower_x1 [expr {$nmos_top - 0.5}] $follower_x2 $follower_y2
via2 $follower_x1 $follower_y1 $follower_x2 $follower_y2
pin vdd_follower metal3 $follower_x1 $follower_y1 $right $follower_y2

# current density of the routes between the pieces
set vx_route [expr {$vx_y2 - $vx_y1}]
set pmos_vx_width [expr {[lindex $pmos_vx 1] - [lindex $pmos_vx 0]}]
carry "vx drop from MP1" $ff_cold(MP1) m3 $pmos_vx_width
carry "vx drop from MP1" $ff_cold(MP1) via2 [via2_cuts $pmos_vx_width $vx_route]
carry "vx channel" $ff_cold(MP1) m2 $vx_route
carry "vx drop to the M1 riser" $ff_cold(MP1) m2 [expr {[lindex $nmos_vx 1] - [lindex $nmos_vx 0]}]
carry "rfout between the rows" $ff_cold(MP2) m3 [expr {[lindex $nmos_rfout 1] - [lindex $nmos_rfout 0]}]
carry "vdd_follower drop" $ff_cold(M3) m2 [expr {$follower_x2 - $follower_x1}]
carry "vdd_follower drop" $ff_cold(M3) via2 [via2_cuts [expr {$follower_x2 - $follower_x1}] [expr {$follower_y2 - $follower_y1}]]
carry "vdd_follower route" $ff_cold(M3) m3 [expr {$follower_y2 - $follower_y1}]

# vdd: deep n-well ring up the right side to the pmos source strap
set vdd_y1 [expr {$follower_y2 + 0.64}]
set vdd_y2 [expr {$vdd_y1 + 1.0}]
set vdd_x1 [expr {$pmos_x + $pmos_width + 1.0}]
set vdd_x2 [expr {$vdd_x1 + 3.0}]
rect metal2 [lindex $nmos_vdd 0] [expr {$nmos_top - 0.5}] [lindex $nmos_vdd 1] $vdd_y2
rect metal2 [lindex $nmos_vdd 0] $vdd_y1 $vdd_x2 $vdd_y2
via2 $vdd_x1 $vdd_y1 $vdd_x2 $vdd_y2
rect metal3 $vdd_x1 $vdd_y1 $vdd_x2 [expr {$pmos_y + $pmos_height}]
pin vdd metal3 [expr {$pmos_x + $pmos_width - 1.0}] [expr {$pmos_y + [lindex $pmos_pin(vdd) 1]}] \
    $vdd_x2 [expr {$pmos_y + $pmos_height}]

# bias inputs, labelled on the pieces' own pins
pin vbp metal3 [expr {$pmos_x - 0.5}] [expr {$pmos_y + [lindex $pmos_pin(vbp) 1]}] \
    [expr {$pmos_x + 1.0}] [expr {$pmos_y + [lindex $pmos_pin(vbp) 3]}]
pin vbsf metal3 [expr {$passives_width - 2.0}] [lindex $passives_pin(vbsf) 1] \
    $passives_width [lindex $passives_pin(vbsf) 3]

save krenca_core
gds write krenca_core.gds

set budget [open krenca_core.budget w]
foreach piece {nmos.budget pmos.budget passives.budget} {
    set handle [open $piece]
    puts -nonewline $budget [read $handle]
    close $handle
}
close $budget
