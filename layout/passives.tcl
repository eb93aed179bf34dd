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
