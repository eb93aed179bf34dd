set here [file dirname [file normalize [info script]]]
source $here/nmos_array.tcl
source $here/pmos_array.tcl
source $here/passives.tcl

# unit counts and feedback resistor length, as in the schematic
set m1_units 12
set m2_units 35
set m3_units 7
set mp1_units 16
set mp2_units 39
set rf_length 2.69

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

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

proc size {cell} {
    load $cell
    select top cell
    set values [box values]
    return [list [expr {[lindex $values 2] * 0.005}] [expr {[lindex $values 3] * 0.005}]]
}
lassign [size krenca_core_nmos] nmos_width nmos_height
lassign [size krenca_core_pmos] pmos_width pmos_height
lassign [size krenca_core_passives] passives_width passives_height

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
set nmos_y 1.66
set nmos_top [expr {$nmos_y + $nmos_height}]
set pmos_x [expr {$nmos_x + 2.0}]    ;# pmos rfout pad over the nmos rfout pin
set pmos_y [expr {$nmos_top + 4.24}]
place krenca_core_passives 0 0 1
place krenca_core_nmos $nmos_x $nmos_y
place krenca_core_pmos $pmos_x $pmos_y
set right [expr {$nmos_x + $nmos_width}]

# pins of the pieces, from each proc's drawing for these counts
set nmos_vx [list [expr {$nmos_x + 24.84}] [expr {$nmos_x + 26.34}]]
set nmos_rfout [list [expr {$nmos_x + 26.64}] [expr {$nmos_x + 28.29}]]
set nmos_g3 [list [expr {$nmos_x + 28.59}] [expr {$nmos_x + 29.59}]]
set nmos_follower [list [expr {$nmos_x + 30.28}] [expr {$nmos_x + 36.34}]]
set nmos_vdd [list [expr {$nmos_x + 38.46}] [expr {$nmos_x + 39.46}]]
set pmos_vx [list [expr {$pmos_x + 18.10}] [expr {$pmos_x + 20.17}]]

# vss: the passives' rail runs under the nmos row and meets its common-source strap in
# 2 um tabs, so that the joined metal3 never counts as wide metal next to vin
pin vss metal3 [expr {$passives_width - 0.5}] 0 $right 1.2
for {set tab [expr {$nmos_x + 1.0}]} {$tab < $right - 2.0} {set tab [expr {$tab + 4.0}]} {
    rect metal3 $tab 0.5 [expr {$tab + 2.0}] [expr {$nmos_y + 0.5}]
}

# vin from the feedback resistor to the gates
pin vin metal3 [expr {$passives_width - 0.5}] [expr {$nmos_y + 2.85}] [expr {$nmos_x + 1.0}] [expr {$nmos_y + 4.5}]

# vx: resistor head and cap bottom plate up the gap, along the channel to both drains
set riser_x1 [expr {$passives_width + $gap_vx}]
set riser_x2 [expr {$riser_x1 + 1.5}]
set vx_y1 [expr {$nmos_top + 0.5}]
set vx_y2 [expr {$vx_y1 + 1.0}]
rect metal3 [expr {$passives_width - 0.5}] 8.53 $riser_x2 10.635
rect metal3 $riser_x1 8.53 $riser_x2 $vx_y2
via2 $riser_x1 $vx_y1 $riser_x2 $vx_y2
rect metal2 $riser_x1 $vx_y1 [lindex $nmos_vx 1] $vx_y2
rect metal2 [lindex $nmos_vx 0] [expr {$nmos_top - 0.5}] [lindex $nmos_vx 1] $vx_y2
rect metal3 [lindex $pmos_vx 0] $vx_y1 [lindex $pmos_vx 1] [expr {$pmos_y + 0.5}]
via2 [lindex $pmos_vx 0] $vx_y1 [lindex $pmos_vx 1] $vx_y2
pin vx metal2 $riser_x1 $vx_y1 [expr {$riser_x1 + 1.5}] $vx_y2

# g3: cap top plate and rb down the gap to the follower gates
set g3_x1 [expr {$riser_x2 + 0.8}]
set g3_x2 [expr {$g3_x1 + 1.5}]
set g3_y1 [expr {$vx_y2 + 0.6}]
set g3_y2 [expr {$g3_y1 + 1.0}]
rect metal3 [expr {$passives_width - 0.5}] 43.675 $g3_x2 45.78
rect metal3 $g3_x1 $g3_y1 $g3_x2 45.78
via2 $g3_x1 $g3_y1 $g3_x2 $g3_y2
rect metal2 $g3_x1 $g3_y1 [lindex $nmos_g3 1] $g3_y2
rect metal2 [lindex $nmos_g3 0] [expr {$nmos_top - 0.5}] [lindex $nmos_g3 1] $g3_y2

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

# vdd: deep n-well ring up the right side to the pmos source strap
set vdd_y1 [expr {$follower_y2 + 0.64}]
set vdd_y2 [expr {$vdd_y1 + 1.0}]
set vdd_x1 [expr {$pmos_x + $pmos_width + 1.0}]
set vdd_x2 [expr {$vdd_x1 + 3.0}]
rect metal2 [lindex $nmos_vdd 0] [expr {$nmos_top - 0.5}] [lindex $nmos_vdd 1] $vdd_y2
rect metal2 [lindex $nmos_vdd 0] $vdd_y1 $vdd_x2 $vdd_y2
via2 $vdd_x1 $vdd_y1 $vdd_x2 $vdd_y2
rect metal3 $vdd_x1 $vdd_y1 $vdd_x2 [expr {$pmos_y + $pmos_height}]
pin vdd metal3 [expr {$pmos_x + $pmos_width - 1.0}] [expr {$pmos_y + 15.1}] $vdd_x2 [expr {$pmos_y + $pmos_height}]

# bias inputs, labelled on the pieces' own pins
pin vbp metal3 [expr {$pmos_x - 0.5}] [expr {$pmos_y + 7.2}] [expr {$pmos_x + 1.0}] [expr {$pmos_y + 8.2}]
pin vbsf metal3 [expr {$passives_width - 2.0}] 1.68 $passives_width 3.785

save krenca_core
gds write krenca_core.gds

set budget [open krenca_core.budget w]
foreach piece {nmos.budget pmos.budget passives.budget} {
    set handle [open $piece]
    puts -nonewline $budget [read $handle]
    close $handle
}
close $budget
quit -noprompt
