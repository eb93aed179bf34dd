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
    set cut_mcon 9.3
    set cut_via1 4.5
    set cut_via2 3.41
    # average current limits at Tj 90 C (mA/um, mA/cut), sky130_fd_sc_hd__nom.tlef in libs.ref
    set limit_m2 2.8
    set limit_m3 6.8
    set limit_mcon 0.36
    set limit_via1 0.29
    set limit_via2 0.48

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
    set rfout_need [expr {max(1.5, ($total_M2 - $total_M3) / $limit_m3)}]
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
            [expr {$finger_last + 0.165}] [expr {$edge + $sign * 0.44}]]
        lappend shapes [list li [expr {$finger_first - 0.165}] [expr {$edge + $sign * 0.19}] \
            [expr {$finger_last + 0.165}] [expr {$edge + $sign * 0.36}]]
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
            [expr {$island_last - $pitch / 2 + 0.165}] [expr {$edge + $sign * 0.44}]
        apply $rect li [expr {$island_first + $pitch / 2 - 0.165}] [expr {$edge + $sign * 0.19}] \
            [expr {$island_last - $pitch / 2 + 0.165}] [expr {$edge + $sign * 0.36}]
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
    set vin_width [expr {[lindex $vin_low 1] - [lindex $vin_low 0] + [lindex $vin_high 1] - [lindex $vin_high 0]}]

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

    # current density, straps taken as if all their current came from one side
    set rfout_pin_width [expr {[lindex $rfout_pin 1] - [lindex $rfout_pin 0]}]
    set checks [list \
        "stripe m2" [expr {$peak / (2 * $stripe)}] $limit_m2 \
        "stripe mcon" [expr {$peak / $mcons}] $limit_mcon \
        "stripe via1" [expr {$peak / $vias1}] $limit_via1 \
        "stripe via2" [expr {$peak / $vias2_vx}] $limit_via2 \
        "vx strap" [expr {$total_M1 / $vx_width}] $limit_m3 \
        "vx riser" [expr {$total_M1 / ([lindex $vx_pin 1] - [lindex $vx_pin 0])}] $limit_m2 \
        "rfout strap" [expr {$total_M2 / $rfout_width}] $limit_m3 \
        "rfout pin" [expr {($total_M2 - $total_M3) / $rfout_pin_width}] $limit_m3 \
        "vss strap" [expr {($total_M1 + $total_M2) / ($strap_top * $limit_m2 + $strap_m3_top * $limit_m3)}] 1.0]
    foreach {what load limit} $checks {
        if {$load > $limit} {
            error "$what at [format %.3f $load], over its limit of $limit"
        }
    }

    # the p-well island is the deep n-well less the n-well ring over it
    set island_width [expr {$deep_right - $deep_left - 2 * $well_inside}]
    set island_height [expr {$deep_high - $deep_low - 2 * $well_inside}]
    set channel [open $straps_file w]
    puts $channel "finger_width_um [format %g $finger_width]"
    puts $channel "gate_contacts_per_head 1"
    puts $channel "island_area_um2 [format %.2f [expr {$island_width * $island_height}]]"
    puts $channel "island_perimeter_um [format %.2f [expr {2 * ($island_width + $island_height)}]]"
    foreach name {common_source m2_drain m1_drain m3_source m3_drain vin_bus} {
        puts $channel [format "%s %.4f" $name [dict get $budgets $name]]
    }
    close $channel

    if {$drc_state} {drc on}
    return $cell
}
