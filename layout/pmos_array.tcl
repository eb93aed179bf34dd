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

    # the foundry gives no electromigration limits, so these are the kit maintainers' estimates (mA/um)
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
    for {set c 0} {$c < [llength $contacts]} {incr c} {
        if {[lindex $contacts $c 1] eq "s"} {
            set limit [expr {$source_width * $density(m3) / 1000.0}]
        } else {
            set limit [expr {$drain_width * $density(m2) / 1000.0}]
        }
        if {$current($c) > $limit} {
            error "krenca_core_pmos: contact $c carries $current($c) mA, above $limit mA"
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
    foreach name {pmos_source mp2_drain mp1_drain} {
        puts $file [format "%s %.4f" $name $budget($name)]
    }
    close $file
    puts [format "krenca_core_pmos: vdd strap %.2f um, rfout bus %.2f um, vx bus %.2f um, %d gate taps" \
        [expr {$strap_width / 1000.0}] [expr {$rfout_bus_width / 1000.0}] \
        [expr {$vx_bus_width / 1000.0}] $taps]
}
