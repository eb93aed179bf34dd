# lengths in um on Magic's 5 nm grid, currents in mA

# dc branch currents at ff_cold in mA, the corner of most current (records/branch_currents.sp,
# rounded up); every strap, via and route that carries dc is checked at them
array set ff_cold {M1 3.25 M2 9.55 M3 2.1 MP1 3.25 MP2 7.85}

# average current limits at Tj 90 C in mA/um and mA/cut, sky130_fd_sc_hd__nom.tlef in libs.ref
array set limit {m1 2.8 m2 2.8 m3 6.8 m4 6.8 mcon 0.36 via1 0.29 via2 0.48 via3 0.48}

# one line of the current check: what carries the current, how much, and its width in um
# (a metal) or its number of cuts (a via)
set loads {}
proc carry {what current layer size} {
    lappend ::loads [list $what $current $layer $size]
}

# cuts of a via2 area drawn by the via2 procedure over metal x by y: 0.2 cuts at 0.2 spacing
# inside a 0.04 border
proc via2_cuts {x y} {
    set count 1
    foreach length [list $x $y] {
        set count [expr {$count * int(floor(($length - 0.2 - 0.08 + 0.2) / 0.4 + 1e-9))}]
    }
    return $count
}

# units of a device in a netlisted schematic: its instances, one line each, XNAME or the
# bus members XNAME[k]
proc unit_count {cell name} {
    set path [file join $::netlists $cell.spice]
    set handle [open $path]
    set count 0
    foreach line [split [read $handle] "\n"] {
        if {[regexp [format {^X%s(\[[0-9]+\])? } $name] $line]} {incr count}
    }
    close $handle
    if {$count == 0} {error "$path has no instance of $name"}
    return $count
}

proc rect {layer x1 y1 x2 y2} {
    set values {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend values [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box values {*}$values
    paint $layer
}

# one kit device, drawn in a scratch cell and flattened into the edit cell at x y
proc device {model parameters x y} {
    set target [cellname list self]
    set scratch ${target}_scratch
    if {[cellname list exists $scratch] != 0} {cellname delete $scratch}
    cellname create $scratch
    pushstack $scratch
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $parameters]
    popstack
    select clear
    box values 0 0 0 0
    set instance [getcell $scratch child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    flatten -doinplace $instance
    cellname delete $scratch
}

# contact pitch of the kit's generator inside a device, from its gate length
proc contact_pitch {length} {
    return [expr {max($length + 0.29, 0.48)}]
}

# A row of unit fingers from a pattern string: one letter an owner's unit, D a dummy.
#   unit: model (sky130_fd_pr__nfet_01v8 and the like), w (finger), l, nf, body (the
#     ring's net), and optionally island (the net of a deep n-well around an nmos row)
#   owners: letter -> drain, gate, source (nets) and current (dc mA of one unit)
#   below: nets of the metal3 tracks under the row, top first, with their widths;
#     every drain and source drops to its own track on a metal2 stripe
#   above: gate nets of the metal3 tracks over the row; a dummy's gate goes to the ring,
#     its drain and source to the body's track, which must be among those below
#   an optional extra: generator parameters of the unit beyond the row's own
# The row is drawn into a fresh cell with the device centres on y = 0. It returns a
# dict: width, low and high (the cell's extent), below and above (net -> y1 y2 of its
# track), centroid
# (letter -> offset from the row's centre), ring (x1 y1 x2 y2, centre line) and the
# ring's metal1 half width.
proc unit_row {cell pattern unit owners below above} {
    set model [dict get $unit model]
    set width [expr {double([dict get $unit w])}]
    set length [expr {double([dict get $unit l])}]
    set fingers [dict get $unit nf]
    set body [dict get $unit body]
    set pmos [string match *pfet* $model]
    dict set owners D [dict create drain $body gate $body source $body current 0.0]

    set pitch [contact_pitch $length]
    set unit_pitch [expr {$fingers * $pitch + 0.29 + 0.27}]   ;# own diffusion, 0.27 apart
    set stripe 0.15                                               ;# half width of a metal2 stripe
    set landing [expr {min(2.5, $width / 2.0)}]                   ;# via1 over the lower part of a contact
    set bar_low [expr {$width / 2 + 0.16}]
    set bar_high [expr {$width / 2 + 0.75}]
    set ring_gap [expr {$pmos ? 0.5 : 0.4}]                       ;# diffusion edge to the ring's centre
    set track_gap 0.4                                             ;# metal3 beside a track over 3 um wide

    if {[cellname list exists $cell] != 0} {cellname delete $cell}
    cellname create $cell
    load $cell

    # units
    set count [string length $pattern]
    set half_diffusion [expr {$fingers * $pitch / 2 + 0.145}]
    set well_reach [expr {$pmos ? 0.115 : 0.0}]                  ;# n-well past the ring's metal1
    set island_reach [expr {[dict exists $unit island] ? 1.275 + 0.4 - 0.03 : 0.0}]
    set first [expr {0.3 + $well_reach + $island_reach + $ring_gap + $half_diffusion}]
    set parameters [dict create w $width l $length nf $fingers m 1 guard 0 topc 1 botc 1 \
        viasrc 100 viadrn 100 viagate 100 diffcov 100 polycov 100]
    if {[dict exists $unit extra]} {set parameters [dict merge $parameters [dict get $unit extra]]}
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$first + $index * $unit_pitch}]
        lappend centres $x
        device $model $parameters $x 0
    }
    set left [expr {[lindex $centres 0] - $half_diffusion}]
    set right [expr {[lindex $centres end] + $half_diffusion}]

    # centroids
    set middle [expr {($left + $right) / 2}]
    set centroid [dict create]
    foreach letter [lsort -unique [split $pattern ""]] {
        set sum 0.0
        set units 0
        foreach owner [split $pattern ""] x $centres {
            if {$owner eq $letter} {
                set sum [expr {$sum + $x - $middle}]
                incr units
            }
        }
        dict set centroid $letter [expr {$sum / $units}]
    }

    # ring: a p-tap ring for nmos, an n-well with its n-tap ring for pmos, and a deep
    # n-well island around the p-tap ring where asked
    set ring_left [expr {$left - $ring_gap}]
    set ring_right [expr {$right + $ring_gap}]
    set ring_low [expr {-$width / 2 - 0.9}]                       ;# clear of the lower gate heads
    set ring_high [expr {$bar_high + 0.45}]                       ;# and of the upper bar's licons
    box values {*}[lmap value [list $ring_left $ring_low $ring_right $ring_high] {format %.3fum $value}]
    if {$pmos} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    set rings [list [list $ring_left $ring_low $ring_right $ring_high]]
    set outer [lmap value [list $ring_left $ring_low $ring_right $ring_high] sign {-1 -1 1 1} {
        expr {$value + $sign * $well_reach}
    }]
    if {[dict exists $unit island]} {
        set inset 1.245                                           ;# p-tap centre inside the deep n-well
        set deep [list [expr {$ring_left - $inset}] [expr {$ring_low - $inset}] \
            [expr {$ring_right + $inset}] [expr {$ring_high + $inset}]]
        box values {*}[lmap value $deep {format %.3fum $value}]
        sky130::deep_nwell_draw
        # the kit draws the n-taps 0.03 outside the deep n-well edge
        lappend rings [lmap value $deep sign {-1 -1 1 1} {expr {$value + $sign * 0.03}}]
        set outer [lmap value $deep sign {-1 -1 1 1} {expr {$value + $sign * 0.4}}]
    }
    foreach ring $rings {
        lassign $ring x1 y1 x2 y2
        foreach y [list $y1 $y2] {
            rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
            rect m1 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        }
        foreach x [list $x1 $x2] {
            rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
            rect m1 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
        }
    }
    lassign $outer outer_left outer_low outer_right outer_high
    if {![dict exists [dict create {*}$below] $body]} {error "$cell: no track below the row for its body $body"}

    # tracks
    set tracks [dict create]
    set gate_tracks [dict create]
    set y [expr {$outer_low - 0.15 - 0.3}]
    foreach {net size} $below {
        dict set tracks $net [list [expr {$y - $size}] $y]
        set y [expr {$y - $size - $track_gap}]
    }
    set low [expr {$y + $track_gap}]
    set y [expr {$outer_high + 0.15 + 0.3}]
    foreach {net size} $above {
        dict set gate_tracks $net [list $y [expr {$y + $size}]]
        set y [expr {$y + $size + $track_gap}]
    }
    set high [expr {$y - $track_gap}]
    set track_left [expr {$outer_left - 0.3}]
    set track_right [expr {$outer_right + 0.3}]
    foreach span [concat [dict values $tracks] [dict values $gate_tracks]] {
        rect m3 $track_left [lindex $span 0] $track_right [lindex $span 1]
    }

    # gate bars, one for every run of units on one gate net, each tied to its track or,
    # for a dummy, to the ring
    set runs {}
    set previous ""
    foreach owner [split $pattern ""] x $centres {
        set net [expr {$owner eq "D" ? "D" : [dict get $owners $owner gate]}]
        if {$net ne $previous} {lappend runs [list $net $x $x]} else {lset runs end 2 $x}
        set previous $net
    }
    set finger_reach [expr {($fingers - 1) * $pitch / 2 + max(0.165, $length / 2)}]
    foreach run $runs {
        lassign $run net x1 x2
        set x1 [expr {$x1 - $finger_reach}]
        set x2 [expr {$x2 + $finger_reach}]
        foreach sign {1 -1} {
            rect poly $x1 [expr {$sign * ($width / 2 + 0.11)}] $x2 [expr {$sign * ($width / 2 + 0.44)}]
            rect li $x1 [expr {$sign * ($width / 2 + 0.19)}] $x2 [expr {$sign * ($width / 2 + 0.36)}]
        }
        rect m1 $x1 $bar_low $x2 $bar_high
        # the lower bar of a lone short gate is widened to the 0.083 um2 minimum area
        set grow [expr {max(0.0, (0.37 - ($x2 - $x1)) / 2)}]
        rect m1 [expr {$x1 - $grow}] [expr {-$bar_low}] [expr {$x2 + $grow}] [expr {-$width / 2 - 0.39}]
    }
    foreach owner [split $pattern ""] x $centres {
        if {$owner eq "D"} {
            rect m1 [expr {$x - 0.15}] $bar_high [expr {$x + 0.15}] $ring_high
            continue
        }
        lassign [dict get $gate_tracks [dict get $owners $owner gate]] y1 y2
        rect via1 [expr {$x - 0.13}] [expr {$bar_low + 0.14}] [expr {$x + 0.13}] [expr {$bar_high - 0.04}]
        rect m2 [expr {$x - $stripe}] [expr {$bar_low + 0.09}] [expr {$x + $stripe}] [expr {$y2 - 0.05}]
        rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.1}] [expr {$x + 0.14}] [expr {$y2 - 0.1}]
    }

    # stripes: every drain and source contact drops to its track; a dummy's contacts go to
    # the ring in metal1
    set peak 0.0
    set track_current [dict create]
    foreach owner [split $pattern ""] x $centres {
        set nets [dict get $owners $owner]
        set current [dict get $nets current]
        for {set contact 0} {$contact <= $fingers} {incr contact} {
            set cx [expr {$x + ($contact - $fingers / 2.0) * $pitch}]
            set role [expr {$contact % 2 ? "drain" : "source"}]
            # a contact between two fingers carries both, an outer one a single finger
            set outer_contact [expr {$contact == 0 || $contact == $fingers}]
            set carried [expr {$current / $fingers * ($outer_contact ? 1 : 2)}]
            set peak [expr {max($peak, $carried)}]
            set net [dict get $nets $role]
            if {![dict exists $tracks $net]} {error "$cell: no track below the row for $net"}
            if {![dict exists $track_current $net]} {dict set track_current $net 0.0}
            dict set track_current $net [expr {[dict get $track_current $net] + $carried}]
            lassign [dict get $tracks $net] y1 y2
            rect m1 [expr {$cx - 0.13}] [expr {-$width / 2}] [expr {$cx + 0.13}] [expr {-$width / 2 + $landing}]
            rect via1 [expr {$cx - 0.13}] [expr {-$width / 2 + 0.1}] [expr {$cx + 0.13}] [expr {-$width / 2 + $landing - 0.1}]
            rect m2 [expr {$cx - $stripe}] [expr {$y1 + 0.05}] [expr {$cx + $stripe}] [expr {-$width / 2 + $landing}]
            rect via2 [expr {$cx - 0.14}] [expr {$y1 + 0.1}] [expr {$cx + 0.14}] [expr {$y2 - 0.1}]
        }
    }

    # the ring drops to the body's track at both sides
    lassign [dict get $tracks $body] y1 y2
    set tie [expr {$ring_low + 0.4}]
    foreach x [list $ring_left $ring_right] {
        rect via1 [expr {$x - 0.13}] [expr {$tie - 0.13}] [expr {$x + 0.13}] [expr {$tie + 0.13}]
        rect m2 [expr {$x - $stripe}] [expr {$y1 + 0.05}] [expr {$x + $stripe}] [expr {$tie + 0.25}]
        rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.1}] [expr {$x + 0.14}] [expr {$y2 - 0.1}]
    }

    # a net with a track on both sides (a diode) is joined at the row's right end on metal4
    set join_right [expr {$track_right - 0.1}]
    dict for {net span} $gate_tracks {
        if {![dict exists $tracks $net]} continue
        lassign [dict get $tracks $net] y1 y2
        lassign $span y3 y4
        rect m4 [expr {$join_right - 1.0}] $y1 $join_right $y4
        foreach {bottom top} [list $y1 $y2 $y3 $y4] {
            rect via3 [expr {$join_right - 0.9}] [expr {$bottom + 0.05}] [expr {$join_right - 0.1}] [expr {$top - 0.05}]
        }
        set join_right [expr {$join_right - 1.7}]
    }

    # current check: stripes, their cuts, and each track as if fed from one end
    set vias1 [expr {int(floor(($landing - 0.2 - 0.11 + 0.17) / 0.32 + 1e-9))}]
    carry "$cell stripe" $peak m2 [expr {2 * $stripe}]
    carry "$cell stripe" $peak via1 $vias1
    set narrowest 1e9
    dict for {net span} $tracks {
        set size [expr {[lindex $span 1] - [lindex $span 0]}]
        set narrowest [expr {min($narrowest, $size)}]
        if {[dict exists $track_current $net]} {
            carry "$cell $net track" [dict get $track_current $net] m3 $size
        }
    }
    carry "$cell stripe" $peak via2 [expr {int(floor(($narrowest - 0.2 - 0.08 + 0.2) / 0.4 + 1e-9))}]

    set cell_width [expr {$track_right + 0.3}]
    return [dict create width $cell_width low $low high $high below $tracks above $gate_tracks \
        centroid $centroid ring [lindex $rings 0] outer $outer]
}
