# Read column layout

# Precharge
set pre_t_w 2;     set pre_t_l 0.15
set pre_c_w 2;     set pre_c_l 0.15
set equ_w 1;       set equ_l 0.15

# Preamplifier
set in_n_w 6;      set in_n_l 0.3;    set in_n_nf 2
set in_p_w 6;      set in_p_l 0.3;    set in_p_nf 2
set tail_w 4.6;    set tail_l 0.5;    set tail_nf 1
set load_l 26

# Auxiliary pair
set aux_n_w 4;     set aux_n_l 0.3;   set aux_n_nf 2
set aux_p_w 4;     set aux_p_l 0.3;   set aux_p_nf 2
set auxtail_w 3.4; set auxtail_l 0.5; set auxtail_nf 1

# Auto-zero switches and hold capacitors
set sw_n_w 0.84;    set sw_n_l 0.35
set sw_p_w 0.84;    set sw_p_l 0.35
set dummy_n_w 0.42; set dummy_n_l 0.35
set dummy_p_w 0.42; set dummy_p_l 0.35
set hold_n_w 3.5;   set hold_n_l 3.5
set hold_p_w 3.5;   set hold_p_l 3.5

# StrongARM latch
set sa_tail_w 4;   set sa_tail_l 0.15
set sa_in_n_w 2;   set sa_in_n_l 0.3;  set sa_in_n_nf 2
set sa_in_p_w 2;   set sa_in_p_l 0.3;  set sa_in_p_nf 2
set sa_nn_w 8;     set sa_nn_l 0.3;    set sa_nn_nf 8
set sa_np_w 8;     set sa_np_l 0.3;    set sa_np_nf 8
set sa_pn_w 4;     set sa_pn_l 0.3;    set sa_pn_nf 4
set sa_pp_w 4;     set sa_pp_l 0.3;    set sa_pp_nf 4
set sa_rn_w 0.5;   set sa_rn_l 0.15
set sa_rp_w 0.5;   set sa_rp_l 0.15
set sa_rxn_w 0.5;  set sa_rxn_l 0.15
set sa_rxp_w 0.5;  set sa_rxp_l 0.15

# Output buffers, latch and driver
set set_p_w 1.68;  set set_p_l 0.15
set set_n_w 0.84;  set set_n_l 0.15
set clr_p_w 1.68;  set clr_p_l 0.15
set clr_n_w 0.84;  set clr_n_l 0.15
set q_pa_w 2;      set q_pa_l 0.15
set q_pb_w 2;      set q_pb_l 0.15
set q_na_w 0.84;   set q_na_l 0.15
set q_nb_w 0.84;   set q_nb_l 0.15
set q_nr_w 1.68;   set q_nr_l 0.15
set qb_pa_w 2;     set qb_pa_l 0.15
set qb_pb_w 2;     set qb_pb_l 0.15
set qb_na_w 0.84;  set qb_na_l 0.15
set qb_nb_w 0.84;  set qb_nb_l 0.15
set qb_pr_w 0.84;  set qb_pr_l 0.15
set qb_nr_w 1.68;  set qb_nr_l 0.15
set out_p_w 2;     set out_p_l 0.15
set out_n_w 1;     set out_n_l 0.15

set width 5.0
set axis 2.5

# Check the sizes that one generator call draws for two devices
foreach {a b} {in_n_w in_p_w in_n_l in_p_l in_n_nf in_p_nf aux_n_w aux_p_w aux_n_l aux_p_l
        aux_n_nf aux_p_nf sa_rn_w sa_rxn_w sa_rn_l sa_rxn_l sa_rp_w sa_rxp_w sa_rp_l sa_rxp_l} {
    if {[set $a] != [set $b]} {error "read_column: $a must equal $b"}
}
if {$in_n_nf != 2 || $aux_n_nf != 2} {error "read_column: each pair is drawn as D A B B A D"}

# Start from an empty cell
file mkdir build/layout
file delete -force build/layout/read_column.mag
drc off
load read_column -silent
box 0um 0um 0um 0um

# Define the drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {x y w h} {
    box [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]] [um [expr {$x + $w / 2.0}]] [um [expr {$y + $h / 2.0}]]
}

proc m1h {y x1 x2 {h 0.23}} {rect m1 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]}
proc m1v {x y1 y2 {w 0.23}} {rect m1 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}
proc m2h {y x1 x2 {h 0.2}} {rect m2 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]}
proc m2v {x y1 y2 {w 0.2}} {rect m2 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}
proc m3h {y x1 x2 {h 0.33}} {rect m3 [expr {min($x1, $x2) - $h / 2.0}] [expr {$y - $h / 2.0}] [expr {max($x1, $x2) + $h / 2.0}] [expr {$y + $h / 2.0}]}
proc m3v {x y1 y2 {w 0.3}} {rect m3 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}
proc m4v {x y1 y2 {w 0.4}} {rect m4 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}
proc liv {x y1 y2 {w 0.17}} {rect li [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}
proc lih {y x1 x2 {h 0.17}} {rect li $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]}

# Vias, with the extra metal enclosure along h (horizontal) or v (vertical)
proc via1 {x y {m1 h} {m2 v}} {
    centred $x $y 0.26 0.26
    paint via1
    if {$m1 eq "h"} {centred $x $y 0.36 0.26} else {centred $x $y 0.26 0.32}
    paint m1
    if {$m2 eq "h"} {centred $x $y 0.36 0.26} else {centred $x $y 0.26 0.36}
    paint m2
}
proc via2 {x y} {centred $x $y 0.28 0.28; sky130::via2_draw}
proc via3 {x y} {centred $x $y 0.32 0.32; sky130::via3_draw}

# Gate pad contact from li to metal1, the metal1 long along h or v
proc mcon {x y {dir h}} {
    centred $x $y 0.17 0.17
    paint mcon
    if {$dir eq "h"} {centred $x $y 0.29 0.23} else {centred $x $y 0.23 0.29}
    paint m1
}

# Stack from metal1 to metal4 for the supply straps
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    centred $x $y 0.44 0.56
    paint m3
    via3 $x $y
}

# Transistor from the kit's generator, its diffusion centred on (x, y)
# The orientation is Magic's: 0 keeps the gates vertical, 90 turns them clockwise (strip 0 on
# top), 90h mirrors that and h mirrors 0. Pads are li only, on the sides that pads names
# (top, bottom or both, before turning); mcon adds the metal1 where a gate is wired.
proc mos {name kind w l nf x y orient pads} {
    global dev
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p viagate 0
    dict set p topc [expr {$pads in {top both}}]
    dict set p botc [expr {$pads in {bottom both}}]
    # The generator centres the cell, not the diffusion, when only one side has pads.
    # It also rounds the finger pitch of a short gate up to 0.48 um.
    set shift [expr {[string match n* $kind] ? 0.155 : 0.18}]
    switch $pads {
        top {set dv [expr {-$shift}]}
        bottom {set dv $shift}
        default {set dv 0.0}
    }
    if {$nf > 1 && $l < 0.185} {set pitch 0.48} else {set pitch [expr {$l + 0.29}]}
    set gpc [expr {[string match n* $kind] ? 0.275 : 0.32}]
    set dev($name) [dict create w $w l $l nf $nf x $x y $y orient $orient pitch $pitch gpc $gpc]
    lassign [turn $orient 0 $dv] dx dy
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    select cell $name
    set def [instance list celldef $name]
    delete
    box 0um 0um 0um 0um
    getcell $def $orient child 0 0 parent [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    identify $name
    select clear
}

# Local offset (u across the strips, v along them) through an orientation
proc turn {orient u v} {
    switch $orient {
        0 {return [list $u $v]}
        90 {return [list $v [expr {-$u}]]}
        90h {return [list [expr {-$v}] [expr {-$u}]]}
        h {return [list [expr {-$u}] $v]}
    }
}

proc local {name u v} {
    global dev
    set d $dev($name)
    lassign [turn [dict get $d orient] $u $v] dx dy
    return [list [expr {[dict get $d x] + $dx}] [expr {[dict get $d y] + $dy}]]
}

# Centres of strip i, gate j and gate j's pad on side top or bottom
proc strip {name i} {
    global dev
    set d $dev($name)
    return [local $name [expr {($i - [dict get $d nf] / 2.0) * [dict get $d pitch]}] 0]
}
proc gate {name j} {
    global dev
    set d $dev($name)
    return [local $name [expr {($j - ([dict get $d nf] - 1) / 2.0) * [dict get $d pitch]}] 0]
}
proc pad {name j side} {
    global dev
    set d $dev($name)
    set v [expr {[dict get $d w] / 2.0 + [dict get $d gpc]}]
    if {$side eq "bottom"} {set v [expr {-$v}]}
    return [local $name [expr {($j - ([dict get $d nf] - 1) / 2.0) * [dict get $d pitch]}] $v]
}
proc sx {name i} {lindex [strip $name $i] 0}
proc sy {name i} {lindex [strip $name $i] 1}
proc gy {name j} {lindex [gate $name $j] 1}
proc px {name j side} {lindex [pad $name $j $side] 0}
proc py {name j side} {lindex [pad $name $j $side] 1}

# Pad contact of a turned device, its metal1 along the column
proc pad_contact {name j side} {
    lassign [pad $name $j $side] x y
    mcon $x $y v
}

# Supply rail on metal1 over a substrate or well tap
proc rail {net y} {
    global width
    rect m1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
    rect li 0 [expr {$y - 0.17}] $width [expr {$y + 0.17}]
    if {$net eq "vss"} {
        rect psd 0.2 [expr {$y - 0.205}] [expr {$width - 0.2}] [expr {$y + 0.205}]
        rect psc 0.3 [expr {$y - 0.085}] [expr {$width - 0.3}] [expr {$y + 0.085}]
    } else {
        rect nsd 0.2 [expr {$y - 0.205}] [expr {$width - 0.2}] [expr {$y + 0.205}]
        rect nsc 0.3 [expr {$y - 0.085}] [expr {$width - 0.3}] [expr {$y + 0.085}]
    }
    rect mcon 0.3 [expr {$y - 0.085}] [expr {$width - 0.3}] [expr {$y + 0.085}]
}

# Signal line on metal1 across the column
proc line {y {h 0.23}} {
    global width
    m1h $y 0 $width $h
}

proc pin {net layer x y index} {
    centred $x $y 0.1 0.1
    label $net c $layer
    port make $index
}

# Vertical tracks on metal2
set rbl_x 1.16
set rblb_x 3.84
set rbl_in_x 0.725
set rblb_in_x 4.275
set outp_x 2.085
set outn_x 2.915
set holdp_x 1.225
set holdn_x 3.775
set vdd_x 0.25
set vss_x 4.7
set plate_x 1.7

# Place the precharge and equalizer under the pre_b line
# The pull-ups sit so that their drains fall under the array's read bitlines.
set pre_b_y -0.45
set pre_top [expr {$pre_b_y - 0.32}]
mos xpre_t pfet_01v8 $pre_t_w $pre_t_l 1 [expr {$rbl_x - ($pre_t_l + 0.29) / 2.0}] [expr {$pre_top - $pre_t_w / 2.0}] 0 top
mos xequ pfet_01v8 $equ_w $equ_l 1 $axis [expr {$pre_top - $equ_w / 2.0}] 0 top
mos xpre_c pfet_01v8 $pre_c_w $pre_c_l 1 [expr {$rblb_x + ($pre_c_l + 0.29) / 2.0}] [expr {$pre_top - $pre_c_w / 2.0}] 0 top
line $pre_b_y 0.3
foreach name {xpre_t xequ xpre_c} {mcon [px $name 0 top] $pre_b_y}

# Strap the bitlines under the devices
set strap_y [expr {$pre_top - max($pre_t_w, $pre_c_w) - 0.35}]
m1v [sx xpre_t 1] $strap_y [expr {$pre_top - $pre_t_w}]
m1v [sx xequ 0] $strap_y [expr {$pre_top - $equ_w}]
m1v [sx xequ 1] $strap_y [expr {$pre_top - $equ_w}]
m1v [sx xpre_c 0] $strap_y [expr {$pre_top - $pre_c_w}]
m1h $strap_y [expr {[sx xpre_t 1] - 0.115}] [expr {[sx xequ 0] + 0.115}] 0.3
m1h $strap_y [expr {[sx xequ 1] - 0.115}] [expr {[sx xpre_c 0] + 0.115}] 0.3
via1 $rbl_x $strap_y
via1 $rblb_x $strap_y
m2v $rbl_x $strap_y 0
m2v $rblb_x $strap_y 0

# Step the bitlines out to the input pair's gate columns
m2h $strap_y $rbl_in_x $rbl_x 0.26
m2h $strap_y $rblb_x $rblb_in_x 0.26

# Add the supply rail and well
set vdd_top_y [expr {$strap_y - 0.6}]
m1v [sx xpre_t 0] $vdd_top_y [expr {$pre_top - $pre_t_w}]
m1v [sx xpre_c 1] $vdd_top_y [expr {$pre_top - $pre_c_w}]
rail vdd $vdd_top_y
rect nwell 0 [expr {$vdd_top_y - 0.45}] $width -0.2
via1 $vdd_x $vdd_top_y

# Place the load resistors between two dummy strips
# All four strips come from one generator call so that they share its spacing. The dummies are
# strapped end to end on metal1 and tied to vdd, so that LVS drops them as shorted devices.
set res_pitch 0.83
set res_top [expr {$vdd_top_y - 0.88}]
set res_half [expr {$load_l / 2.0 + 2.08}]
set res_y [expr {$res_top - $res_half}]
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l $load_l
dict set p nx 4
dict set p snake 0
dict set p guard 0
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xloads {*}$p
select cell xloads
set def [instance list celldef xloads]
delete
box 0um 0um 0um 0um
getcell $def child 0 0 parent [um $axis] [um $res_y]
identify xloads
select clear
set head_top [expr {$res_y + $load_l / 2.0 + 1.0}]
set head_bottom [expr {$res_y - $load_l / 2.0 - 1.0}]
set res_bottom [expr {$res_y - $res_half}]
foreach i {0 1 2 3} {lappend res_x [expr {$axis + ($i - 1.5) * $res_pitch}]}
lassign $res_x dummy_left load_p_x load_n_x dummy_right

# Tie the loads' supply ends and the dummies to vdd
m1v $load_p_x $head_top $vdd_top_y 0.25
m1v $load_n_x $head_top $vdd_top_y 0.25
m1v $dummy_left [expr {$head_bottom - 1.0}] $vdd_top_y 0.25
m1v $dummy_right [expr {$head_bottom - 1.0}] $vdd_top_y 0.25

# Start the outp and outn tracks at the loads' output ends
via1 $load_p_x $head_bottom v
via1 $load_n_x $head_bottom v

# Hold capacitor over the loads, turned so that it is symmetric about the axis
proc hold_cap {name w l y orient} {
    global axis
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    select cell $name
    set def [instance list celldef $name]
    delete
    box 0um 0um 0um 0um
    getcell $def $orient child 0 0 parent [um $axis] [um $y]
    identify $name
    select clear
}

# Stack the hold capacitors over the loads, mirrored about the line between them
# Their vss contact strips meet in the middle and their top plates leave outwards on metal4.
# Each exit lands on metal3 at least 1.2 um from the bottom plates (capm.2b).
set holdp_exit_y [expr {$head_bottom + 0.7}]
set cap_p_y [expr {$holdp_exit_y + 4.1}]
set cap_n_y [expr {$cap_p_y + 4.84}]
set holdn_exit_y [expr {$cap_n_y + 4.1}]
hold_cap xhold_n $hold_n_w $hold_n_l $cap_n_y 90
hold_cap xhold_p $hold_p_w $hold_p_l $cap_p_y 90v
set cap_mid [expr {$cap_n_y - 2.42}]

# Take the top plates out to the hold tracks
rect m4 [expr {$axis - 0.3}] [expr {$cap_n_y + 2.0}] [expr {$axis + 0.3}] [expr {$holdn_exit_y + 0.2}]
via3 $axis $holdn_exit_y
m3h $holdn_exit_y $axis $holdn_x
via2 $holdn_x $holdn_exit_y
rect m4 [expr {$axis - 0.3}] [expr {$holdp_exit_y - 0.2}] [expr {$axis + 0.3}] [expr {$cap_p_y - 2.0}]
via3 $axis $holdp_exit_y
m3h $holdp_exit_y $holdp_x $axis
via2 $holdp_x $holdp_exit_y

# Drop the bottom plates to vss
via2 $plate_x $cap_mid

# Place the auto-zero switches with their half-size dummies outside them
set azb_y [expr {$res_bottom - 0.2 - 0.54}]
set sw_y [expr {$azb_y - 0.32 - $sw_p_w / 2.0}]
set az_y [expr {$sw_y - $sw_p_w / 2.0 - 0.33}]
set dummy_y [expr {$az_y + 0.32 + $dummy_p_w / 2.0}]
mos xdummy_p pfet_01v8_lvt $dummy_p_w $dummy_p_l 1 0.65 $dummy_y 0 bottom
mos xsw_p pfet_01v8_lvt $sw_p_w $sw_p_l 1 1.85 $sw_y 0 top
mos xsw_n pfet_01v8_lvt $sw_n_w $sw_n_l 1 3.15 $sw_y 0 top
mos xdummy_n pfet_01v8_lvt $dummy_n_w $dummy_n_l 1 4.35 $dummy_y 0 bottom
line $azb_y 0.3
line $az_y 0.3
foreach name {xsw_p xsw_n} {mcon [px $name 0 top] $azb_y}
foreach name {xdummy_p xdummy_n} {mcon [px $name 0 bottom] $az_y}

# Strap the storage nodes through the dummies
m1h $dummy_y [expr {[sx xdummy_p 0] - 0.115}] [expr {[sx xsw_p 0] + 0.115}] 0.26
m1h $dummy_y [expr {[sx xsw_n 1] - 0.115}] [expr {[sx xdummy_n 1] + 0.115}] 0.26
via1 $holdp_x $dummy_y
via1 $holdn_x $dummy_y
via1 [sx xsw_p 1] $sw_y v
via1 [sx xsw_n 0] $sw_y v

# Add the supply rail and well
set vdd_sw_y [expr {$az_y - 0.59}]
rail vdd $vdd_sw_y
rect nwell 0 [expr {$vdd_sw_y - 0.45}] $width [expr {$azb_y + 0.3}]
via1 $vdd_x $vdd_sw_y

# Lay out the vss rails around the pair rows
set row_gap 2.42
set rail_a_y [expr {$vdd_sw_y - 1.055}]
set aux_y [expr {$rail_a_y - $row_gap}]
set rail_b_y [expr {$aux_y - $row_gap}]
set in_y [expr {$rail_b_y - $row_gap}]
set rail_c_y [expr {$in_y - $row_gap}]
foreach y [list $rail_a_y $rail_b_y $rail_c_y] {rail vss $y}
via1 $plate_x $rail_a_y
m2v $plate_x $rail_a_y $cap_mid

# Pair in common centroid, drawn as one six-finger device with a dummy finger at each end
# The strips run outer, tail, inner, tail, outer from the second down. Each dummy has its gate
# and outer strip tied to the strip next to it, so that LVS drops it as a shorted device. Its
# drain and source alone on one net with the gate at vss is not dropped.
proc pair {name w l y inner outer tail} {
    global axis
    mos $name nfet_01v8 $w $l 6 $axis $y 90 both
    set end [expr {$axis - $w / 2.0}]
    foreach {j i} {0 0 5 6} {
        pad_contact $name $j bottom
        m1v [px $name $j bottom] [py $name $j bottom] [sy $name $i]
        m1h [sy $name $i] [px $name $j bottom] $end
    }
    foreach i {0 5} {
        m1v [expr {$end + 0.115}] [sy $name [expr {$i + 1}]] [sy $name $i]
    }
    foreach {i net} [list 1 $outer 2 $tail 3 $inner 4 $tail 5 $outer] {
        via1 $net [sy $name $i]
    }
    m2v $tail [sy $name 4] [sy $name 2]
}

# Place the auxiliary pair, D B A A B D, with holdp on B (aux_p) and holdn on A (aux_n)
# The input pair has outn on its outer strips, so the auxiliary pair takes outp there to even
# out the drain and dummy loads.
pair xaux [expr {$aux_n_w / $aux_n_nf}] $aux_n_l $aux_y $outn_x $outp_x $axis
foreach j {1 4} {pad_contact xaux $j bottom}
foreach j {2 3} {pad_contact xaux $j top}
m1v [px xaux 1 bottom] [py xaux 4 bottom] [py xaux 1 bottom]
m1v [px xaux 2 top] [py xaux 3 top] [py xaux 2 top]
via1 $holdp_x [py xaux 1 bottom] v h
via1 $holdn_x [py xaux 2 top] v h
m2v $holdp_x [py xaux 1 bottom] $holdp_exit_y
m2v $holdn_x [py xaux 2 top] $holdn_exit_y

# Step the auxiliary tail over to its own track below the pair
set auxtail_x 3.5
via2 $axis $rail_b_y
m3h $rail_b_y $axis $auxtail_x
via2 $auxtail_x $rail_b_y
m2v $axis [sy xaux 4] $rail_b_y

# Place the input pair, D A B B A D, with rbl on A (in_n) and rblb on B (in_p)
pair xin [expr {$in_n_w / $in_n_nf}] $in_n_l $in_y $outp_x $outn_x $axis
foreach j {1 4} {pad_contact xin $j bottom}
foreach j {2 3} {pad_contact xin $j top}
m1v [px xin 1 bottom] [py xin 4 bottom] [py xin 1 bottom]
m1v [px xin 2 top] [py xin 3 top] [py xin 2 top]
via1 $rbl_in_x [py xin 1 bottom] v h
via1 $rblb_in_x [py xin 2 top] v h
m2v $rbl_in_x [py xin 1 bottom] $strap_y
m2v $rblb_in_x [py xin 2 top] $strap_y

# Place the tails of both pairs and of the latch between the vbn and sae lines
set vbn_y [expr {$rail_c_y - 0.6}]
mos xtail nfet_01v8 $tail_w $tail_l $tail_nf [expr {$axis - ($tail_l + 0.29) / 2.0}] [expr {$vbn_y - 0.275 - $tail_w / 2.0}] 0 top
mos xauxtail nfet_01v8 $auxtail_w $auxtail_l $auxtail_nf [expr {$auxtail_x + ($auxtail_l + 0.29) / 2.0}] [expr {$vbn_y - 0.275 - $auxtail_w / 2.0}] 0 top
line $vbn_y
foreach name {xtail xauxtail} {mcon [px $name 0 top] $vbn_y}
set tail_bottom [expr {$vbn_y - 0.275 - $tail_w}]
set sae_y [expr {$tail_bottom - 0.355}]
mos xsa_tail nfet_01v8 $sa_tail_w $sa_tail_l 1 0.93 [expr {$sae_y + 0.275 + $sa_tail_w / 2.0}] 0 bottom
line $sae_y
mcon [px xsa_tail 0 bottom] $sae_y
set rail_d_y [expr {$sae_y - 0.545}]
rail vss $rail_d_y

# Take the tail drains up to the pairs and the sources down to vss
set drain_y [expr {$vbn_y - 0.275 - 0.3}]
via1 $axis $drain_y
m2v $axis $drain_y [sy xin 2]
via1 $auxtail_x $drain_y
m2v $auxtail_x $drain_y $rail_b_y
foreach {name i} {xtail 0 xauxtail 1 xsa_tail 0} {
    set x [sx $name $i]
    set y [dict get $dev($name) y]
    via1 $x $y v
    via1 $x $rail_d_y
    m2v $x $rail_d_y $y
}

# Place the StrongARM latch, mirrored about the axis: sa_n on the left, sa_p on the right
# Each half has two metal2 collectors over its strips, inner and outer, which change nets
# between devices. The input gates sit on the outp and outn tracks.
set half_x [expr {$axis - 1.19}]
set mirror_x [expr {$axis + 1.19}]
set outer_l 1.1
set inner_l 1.6
set outer_r [expr {2 * $axis - $outer_l}]
set inner_r [expr {2 * $axis - $inner_l}]
set pitch_sa 0.59
set in_top [expr {$rail_d_y - 0.65}]
set sa_in_y [expr {$in_top - $sa_in_n_nf / 2.0 * $pitch_sa}]
mos xsa_in_n nfet_01v8 [expr {$sa_in_n_w / $sa_in_n_nf}] $sa_in_n_l $sa_in_n_nf $half_x $sa_in_y 90 both
mos xsa_in_p nfet_01v8 [expr {$sa_in_p_w / $sa_in_p_nf}] $sa_in_p_l $sa_in_p_nf $mirror_x $sa_in_y 90h both
set nn_top [expr {$sa_in_y - ($sa_in_n_nf * $pitch_sa + 0.29) / 2.0 - 0.3}]
set nn_y [expr {$nn_top - ($sa_nn_nf * $pitch_sa + 0.29) / 2.0}]
mos xsa_nn nfet_01v8 [expr {$sa_nn_w / $sa_nn_nf}] $sa_nn_l $sa_nn_nf $half_x $nn_y 90 both
mos xsa_np nfet_01v8 [expr {$sa_np_w / $sa_np_nf}] $sa_np_l $sa_np_nf $mirror_x $nn_y 90h both
set nn_bottom [expr {$nn_y - ($sa_nn_nf * $pitch_sa + 0.29) / 2.0}]
set pn_top [expr {$nn_bottom - 0.97}]
set pn_y [expr {$pn_top - ($sa_pn_nf * $pitch_sa + 0.29) / 2.0}]
mos xsa_pn pfet_01v8 [expr {$sa_pn_w / $sa_pn_nf}] $sa_pn_l $sa_pn_nf $half_x $pn_y 90 both
mos xsa_pp pfet_01v8 [expr {$sa_pp_w / $sa_pp_nf}] $sa_pp_l $sa_pp_nf $mirror_x $pn_y 90h both
set pn_bottom [expr {$pn_y - ($sa_pn_nf * $pitch_sa + 0.29) / 2.0}]

# Feed the latch inputs from the output tracks
foreach {name track} [list xsa_in_n $outp_x xsa_in_p $outn_x] {
    foreach j {0 1} {pad_contact $name $j top}
    m1v $track [py $name 1 top] [py $name 0 top]
    via1 $track [py $name 0 top] v
}
m2v $outp_x [py xsa_in_n 0 top] $head_bottom
m2v $outn_x [py xsa_in_p 0 top] $head_bottom

# Connect the strips to the collectors: satail and xn, then sa_n and xn, then sa_n and vdd
foreach {in nn pn outer inner} [list xsa_in_n xsa_nn xsa_pn $outer_l $inner_l xsa_in_p xsa_np xsa_pp $outer_r $inner_r] {
    for {set i 0} {$i <= $sa_in_n_nf} {incr i} {
        if {$i % 2} {via1 $inner [sy $in $i]} else {via1 $outer [sy $in $i]}
    }
    for {set i 0} {$i <= $sa_nn_nf} {incr i} {
        if {$i % 2} {via1 $outer [sy $nn $i]} else {via1 $inner [sy $nn $i]}
    }
    for {set i 0} {$i <= $sa_pn_nf} {incr i} {
        if {$i % 2} {via1 $outer [sy $pn $i]} else {via1 $inner [sy $pn $i]}
    }
    m2v $inner [sy $nn $sa_nn_nf] [sy $in 1]
    m2v $outer [sy $in $sa_in_n_nf] [sy $in 0]
}

# Bring the tail to both input pairs, across on metal3
set satail_y [gy xsa_in_n 0]
via2 $outer_l $satail_y
via2 $outer_r $satail_y
m3h $satail_y $outer_l $outer_r
via1 [sx xsa_tail 1] [dict get $dev(xsa_tail) y] v
m2v $outer_l [sy xsa_in_n 0] [dict get $dev(xsa_tail) y]
m2v $outer_l [expr {[sy xsa_in_n $sa_in_n_nf] - 0.18}] [expr {[sy xsa_in_n 0] + 0.18}] 0.3
m2v $outer_r [expr {[sy xsa_in_p $sa_in_p_nf] - 0.18}] [expr {[sy xsa_in_p 0] + 0.18}] 0.3

# Cross-couple the halves: each outer gate bar is driven from the other half
foreach {nn pn} {xsa_nn xsa_pn xsa_np xsa_pp} {
    for {set j 0} {$j < $sa_nn_nf} {incr j} {pad_contact $nn $j bottom}
    for {set j 0} {$j < $sa_pn_nf} {incr j} {pad_contact $pn $j bottom}
}
set bar_l [list 0.375 0.65]
set bar_r [list [expr {2 * $axis - 0.65}] [expr {2 * $axis - 0.375}]]
rect m1 [lindex $bar_l 0] [expr {[py xsa_pn [expr {$sa_pn_nf - 1}] bottom] - 0.145}] [lindex $bar_l 1] [expr {[py xsa_nn 0 bottom] + 0.145}]
rect m1 [lindex $bar_r 0] [expr {[py xsa_pp [expr {$sa_pp_nf - 1}] bottom] - 0.145}] [lindex $bar_r 1] [expr {[py xsa_np 0 bottom] + 0.145}]
set cross_p_y [expr {$nn_bottom - 0.25}]
set cross_n_y [expr {$nn_bottom - 0.67}]
m1h $cross_p_y [lindex $bar_l 0] $outer_r
via1 $outer_r $cross_p_y
m1h $cross_n_y $outer_l [lindex $bar_r 1]
via1 $outer_l $cross_n_y

# Place the reset devices below the PMOS pair, rn with rxn and rp with rxp on one vdd strip
# The generator contacts the two gates of a short two-finger device on opposite sides, so the
# first finger's gate is bridged in poly to the second finger's top pad, clear of the vdd strip.
set sae_rst_y [expr {$pn_bottom - 0.36}]
set rst_y [expr {$sae_rst_y - 0.32 - $sa_rn_w / 2.0}]
mos xsa_reset_l pfet_01v8 $sa_rn_w $sa_rn_l 2 $inner_l $rst_y 0 both
mos xsa_reset_r pfet_01v8 $sa_rp_w $sa_rp_l 2 $inner_r $rst_y h both
foreach name {xsa_reset_l xsa_reset_r} {
    set d $dev($name)
    set half [expr {[dict get $d w] / 2.0}]
    set edge [expr {([dict get $d pitch] + [dict get $d l]) / 2.0}]
    lassign [local $name [expr {-$edge}] [expr {$half + 0.075}]] x1 y1
    lassign [local $name [expr {[dict get $d pitch] / 2.0 + 0.165}] [expr {$half + 0.485}]] x2 y2
    rect poly $x1 $y1 $x2 $y2
    mcon [px $name 1 top] $sae_rst_y
}
line $sae_rst_y
via1 $axis $sae_rst_y
via1 $axis $sae_y
m2v $axis $sae_rst_y $sae_y
set vdd_mid_y [expr {$rst_y - 1.06}]
rail vdd $vdd_mid_y
foreach name {xsa_reset_l xsa_reset_r} {m1v [sx $name 1] $vdd_mid_y $rst_y}
rect nwell 0 [expr {$vdd_mid_y - 0.45}] $width [expr {$nn_bottom - 0.5}]

# Join the reset drains: sa_n and sa_p from the outer collectors, xn and xp down on metal3
via1 [sx xsa_reset_l 0] $rst_y v
via1 [sx xsa_reset_r 0] $rst_y v
via1 $inner_l $rst_y v
via1 $inner_r $rst_y v
m2v $inner_l $rst_y [sy xsa_pn 0]
m2v $inner_r $rst_y [sy xsa_pp 0]
foreach {nn reset side} {xsa_nn xsa_reset_l inner_l xsa_np xsa_reset_r inner_r} {
    set x [sx $reset 2]
    set y [sy $nn [expr {$sa_nn_nf - 1}]]
    via2 [set $side] $y
    m3h $y [set $side] $x
    m3v $x $rst_y [expr {$y + 0.15}]
    via2 $x $rst_y
    via1 $x $rst_y v
}

# Output logic in two rows of columns, each a PMOS over an NMOS with their gates joined
# The first row holds the set inverter and the qb half of the NOR latch, the second (flipped)
# the clear inverter, the q half and the output driver. Each gate gap has two metal1 lanes:
# a for gate inputs, b for crossings.
# Every PMOS stays 0.545 um inside the cell, so that the generator's own well does not widen it.
proc join_gates {p pside n nside y1 y2} {
    lassign [pad $p 0 $pside] xp yp
    lassign [pad $n 0 $nside] xn yn
    rect poly [expr {min($xp, $xn) - 0.165}] $yp [expr {max($xp, $xn) + 0.165}] $yn
    rect li [expr {min($xp, $xn) - 0.085}] $y1 [expr {max($xp, $xn) + 0.085}] $y2
}
proc left {x} {expr {$x - 0.22}}
proc right {x} {expr {$x + 0.22}}
proc width_of {name} {global dev; dict get $dev($name) w}
proc xof {name} {global dev; dict get $dev($name) x}

# Place the first row
set row1_p [expr {$vdd_mid_y - 0.5 - max($set_p_w, $qb_pa_w, $qb_pb_w, $qb_pr_w)}]
set row1_n [expr {$row1_p - 1.05}]
set lane1_a [expr {$row1_p - 0.31}]
set lane1_b [expr {$row1_p - 0.74}]
lassign {0.55 1.55 2.55 3.55} set_x qba_x qbb_x rst_x
foreach {p n x} [list set_p set_n $set_x qb_pa qb_na $qba_x qb_pb qb_nb $qbb_x qb_pr qb_nr $rst_x] {
    mos x$p pfet_01v8 [set ${p}_w] [set ${p}_l] 1 $x [expr {$row1_p + [set ${p}_w] / 2.0}] 0 bottom
    mos x$n nfet_01v8 [set ${n}_w] [set ${n}_l] 1 $x [expr {$row1_n - [set ${n}_w] / 2.0}] 0 top
    join_gates x$p bottom x$n top [expr {$row1_p - 0.2}] [expr {[py x$n 0 top] - 0.085}]
}
set rail_e_y [expr {$row1_n - max($set_n_w, $qb_na_w, $qb_nb_w, $qb_nr_w) - 0.5}]
rail vss $rail_e_y
rect nwell 0 [expr {$row1_p - 0.55}] $width [expr {$vdd_mid_y - 0.3}]

# Tie the first row to its rails
foreach {name side} {xset_p left xqb_pa left xqb_pr right} {
    m1v [$side [xof $name]] [expr {$row1_p + [width_of $name]}] $vdd_mid_y
}
foreach {name side} {xset_n left xqb_nr right} {
    m1v [$side [xof $name]] $rail_e_y [expr {$row1_n - [width_of $name]}]
}

# Wire qb1, qb and qb2
m1h [expr {$row1_p + min($qb_pa_w, $qb_pb_w) / 2.0}] [right $qba_x] [left $qbb_x]
m1h [expr {$row1_p + min($qb_pb_w, $qb_pr_w) / 2.0}] [right $qbb_x] [left $rst_x]
m1v [right $qbb_x] $row1_n $row1_p
m1v [left $qba_x] $lane1_b $row1_n
m1h $lane1_b [expr {[left $qba_x] - 0.115}] [expr {[right $qbb_x] + 0.115}]
m1h [expr {$row1_n - min($qb_na_w, $qb_nb_w) / 2.0}] [right $qba_x] [left $qbb_x]
set qb2_y [expr {$row1_n - $qb_nb_w - 0.255}]
m1h $qb2_y [expr {[left $qbb_x] - 0.115}] [expr {[left $rst_x] + 0.115}]
m1v [left $qbb_x] $qb2_y [expr {$row1_n - $qb_nb_w}]
m1v [left $rst_x] $qb2_y [expr {$row1_n - $qb_nr_w}]

# Drive the second column from set
m1v [right $set_x] $row1_n $row1_p
m1h $lane1_a [expr {[right $set_x] - 0.115}] $qba_x
mcon $qba_x $lane1_a

# Bring in sa_n, q and rst_n
set sa_n_at 0.3
set q_at 2.28
set rst_at 3.3
foreach {x at} [list $set_x $sa_n_at $qbb_x $q_at $rst_x $rst_at] {
    lih $lane1_a $at $x
    mcon $at $lane1_a
}
via1 $sa_n_at $lane1_a v h
via1 $q_at $lane1_a h
via1 $rst_at $lane1_a h
m2h $lane1_a $sa_n_at $outer_l
m2v $outer_l $lane1_a [sy xsa_nn 1]
via1 [right $qbb_x] $lane1_b h

# Place the second row, flipped: NMOS under the vss rail, PMOS over the bottom vdd rail
set q2_y [expr {$rail_e_y - 0.495}]
set row2_n [expr {$rail_e_y - 0.5 - max($out_n_w, $q_nr_w, $q_nb_w, $q_na_w, $clr_n_w)}]
set lane2_a [expr {$row2_n - 0.31}]
set lane2_b [expr {$row2_n - 0.74}]
set row2_p [expr {$row2_n - 1.05}]
lassign {0.5 1.5 2.5 3.5 4.5} out_x nr_x qbc_x qa_x clr_x
foreach {n x} [list out_n $out_x q_nr $nr_x q_nb $qbc_x q_na $qa_x clr_n $clr_x] {
    mos x$n nfet_01v8 [set ${n}_w] [set ${n}_l] 1 $x [expr {$row2_n + [set ${n}_w] / 2.0}] 0 bottom
}
foreach {p n x} [list out_p out_n [expr {$out_x + 0.05}] q_pb q_nb [expr {$qbc_x - 0.05}] q_pa q_na [expr {$qa_x - 0.05}] clr_p clr_n [expr {$clr_x - 0.05}]] {
    mos x$p pfet_01v8 [set ${p}_w] [set ${p}_l] 1 $x [expr {$row2_p - [set ${p}_w] / 2.0}] 0 top
    join_gates x$p top x$n bottom [expr {$row2_n - 0.83}] [expr {[py x$n 0 bottom] + 0.085}]
}
set vdd_bottom_y [expr {$row2_p - max($out_p_w, $q_pa_w, $q_pb_w, $clr_p_w) - 0.5}]
rail vdd $vdd_bottom_y
rect nwell 0 [expr {$vdd_bottom_y - 0.45}] $width [expr {$row2_p + 0.55}]

# Hold q_nr on: its gate goes down to the vdd rail in li
liv $nr_x $vdd_bottom_y [expr {[py xq_nr 0 bottom] + 0.085}]

# Tie the second row to its rails
foreach {name side} {xout_n left xq_nr left xclr_n right} {
    m1v [$side [xof $name]] [expr {$row2_n + [width_of $name]}] $rail_e_y
}
foreach {name side} {xout_p left xq_pa right xclr_p right} {
    m1v [$side [xof $name]] $vdd_bottom_y [expr {$row2_p - [width_of $name]}]
}

# Wire q2, q1 and q
m1h $q2_y [expr {[right $nr_x] - 0.115}] [expr {[right $qbc_x] + 0.115}]
m1v [right $nr_x] [expr {$row2_n + $q_nr_w}] $q2_y
m1v [right $qbc_x] [expr {$row2_n + $q_nb_w}] $q2_y
m1h [expr {$row2_n + min($q_nb_w, $q_na_w) / 2.0}] [right $qbc_x] [left $qa_x]
m1h [expr {$row2_p - min($q_pb_w, $q_pa_w) / 2.0}] [right [xof xq_pb]] [left [xof xq_pa]]
m1v [left $qbc_x] [expr {$lane2_a - 0.115}] $row2_n
m1v [left [xof xq_pb]] $row2_p [expr {$lane2_a + 0.115}]
m1v [right $qa_x] $lane2_a $row2_n
m1h $lane2_a [expr {[left $qbc_x] - 0.115}] [expr {[right $qa_x] + 0.115}]
via1 [left $qbc_x] $lane2_a h
m2v $q_at $lane2_a $lane1_a

# Drive the fourth column from clear, and take dout out of the first
m1v [left $clr_x] [expr {$lane2_b - 0.115}] $row2_n
m1v [left [xof xclr_p]] $row2_p [expr {$lane2_b + 0.115}]
m1h $lane2_b $qa_x [expr {[left $clr_x] + 0.115}]
mcon $qa_x $lane2_b
m1v [right $out_x] [expr {$lane2_b - 0.115}] $row2_n
m1v [right [xof xout_p]] $row2_p [expr {$lane2_b + 0.115}]

# Bring in qb and sa_p
set qb_at [right $qbb_x]
set sa_p_at 4.7
foreach {x at lane} [list $out_x $sa_n_at $lane2_b $qbc_x $qb_at $lane2_b $clr_x $sa_p_at $lane2_a] {
    lih $lane $at $x
    mcon $at $lane
}
via1 $sa_n_at $lane2_b v h
via1 $qb_at $lane2_b h
via1 $sa_p_at $lane2_a v h
m2h $lane2_b $sa_n_at $qb_at
m2v $qb_at $lane2_b $lane1_b
m2h $lane2_a $outer_r $sa_p_at
m2v $outer_r $lane2_a [sy xsa_np 1]

# Run rst_n along the bottom edge, with dout passing through it
set rst_n_y [expr {$vdd_bottom_y - 0.6}]
set bottom [expr {$rst_n_y - 0.18}]
line $rst_n_y
via1 $rst_at $rst_n_y
m2v $rst_at $rst_n_y $lane1_a
set dout_x [right [xof xout_p]]
via1 $dout_x [expr {$row2_p - $out_p_w / 2.0}]
m2v $dout_x $bottom [expr {$row2_p - $out_p_w / 2.0}]

# Strap the supplies: vdd on metal2 down to the latch and on metal4 below it, vss on metal4
m2v $vdd_x $vdd_mid_y $vdd_top_y
foreach y [list $vdd_top_y $vdd_sw_y $vdd_mid_y] {via1 $vdd_x $y}
stack 0.3 $vdd_mid_y
stack 0.3 $vdd_bottom_y
m4v 0.3 $vdd_bottom_y $vdd_mid_y
foreach y [list $rail_a_y $rail_b_y $rail_c_y $rail_d_y $rail_e_y] {stack $vss_x $y}
m4v $vss_x $rail_e_y $rail_a_y

# Label the ports in the schematic's order
set index 1
foreach {net layer x y} [list rbl metal2 $rbl_x -0.1 rblb metal2 $rblb_x -0.1 \
        pre_b metal1 0.2 $pre_b_y az metal1 0.2 $az_y azb metal1 0.2 $azb_y \
        sae metal1 0.2 $sae_y rst_n metal1 0.2 $rst_n_y dout metal2 $dout_x [expr {$bottom + 0.1}] \
        vbn metal1 0.2 $vbn_y vdd metal1 0.2 $vdd_top_y vss metal1 0.2 $rail_a_y] {
    pin $net $layer $x $y $index
    incr index
}
puts [format "read_column: %.2f x %.2f um" $width [expr {-$bottom}]]


# Write the column out
cd build/layout
save read_column
gds write read_column.gds
quit -noprompt
