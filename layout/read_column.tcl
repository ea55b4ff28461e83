# Read column layout

# Precharge
set pre_t_w 1;     set pre_t_l 0.15
set pre_c_w 1;     set pre_c_l 0.15
set equ_w 0.5;     set equ_l 0.15

# Preamplifier
set in_n_w 6;      set in_n_l 0.3;    set in_n_nf 2
set in_p_w 6;      set in_p_l 0.3;    set in_p_nf 2
set tail_w 4.4;    set tail_l 0.5;    set tail_nf 1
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
set sa_tail_w 2;   set sa_tail_l 0.15
set sa_in_n_w 2;   set sa_in_n_l 0.3;  set sa_in_n_nf 2
set sa_in_p_w 2;   set sa_in_p_l 0.3;  set sa_in_p_nf 2
set sa_nn_w 4;     set sa_nn_l 0.3;    set sa_nn_nf 4
set sa_np_w 4;     set sa_np_l 0.3;    set sa_np_nf 4
set sa_pn_w 2;     set sa_pn_l 0.3;    set sa_pn_nf 2
set sa_pp_w 2;     set sa_pp_l 0.3;    set sa_pp_nf 2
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

# Check the sizes drawn by shared generator calls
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

# Draw vias with the extra metal enclosure along h or v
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

# Contact a gate pad to metal1
proc mcon {x y {dir h}} {
    centred $x $y 0.17 0.17
    paint mcon
    if {$dir eq "h"} {centred $x $y 0.29 0.23} else {centred $x $y 0.23 0.29}
    paint m1
}

# Stack metal1 up to metal4
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    centred $x $y 0.34 0.72
    paint m3
    via3 $x $y
}

# Place a kit transistor with its diffusion centred on (x, y)
# Orientation 90 turns the gates clockwise with strip 0 on top, and h mirrors. Gate pads are
# li only. A cover below 100 leaves metal1 off the strips and contacts only that share of each
# finger.
proc mos {name kind w l nf x y orient pads {cover 100}} {
    global dev
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p viagate 0
    if {$cover < 100} {
        dict set p viasrc 0
        dict set p viadrn 0
        dict set p diffcov $cover
    }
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

# Turn a local offset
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

# Locate strips, gates and gate pads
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

# Contact a turned device's gate pad
proc pad_contact {name j side} {
    lassign [pad $name $j $side] x y
    mcon $x $y v
}

# Draw a supply rail over its tap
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

# Draw a signal line across the column
proc line {y {h 0.23}} {
    global width
    m1h $y 0 $width $h
}

proc pin {net layer x y index} {
    centred $x $y 0.1 0.1
    label $net c $layer
    port make $index
}

# Set the track positions
set rbl_x 1.16
set rblb_x 3.84
set rbl_in_x 0.725
set rblb_in_x 4.275
set rbl_edge 0.25
set rblb_edge 4.75
set outp_x 2.085
set outn_x 2.915
set run_p 1.67
set run_n 3.33
set holdp_x 1.21
set holdn_x 3.79
set vdd_x 0.3
set vss_x 4.7
set satail_x 1.23
set sa_tail_x 0.86
proc mirror {x} {global axis; expr {2 * $axis - $x}}

# Place the precharge and equalizer
# The pull-ups sit with their drains under the array's read bitlines.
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

# Step the bitlines out to the edges
m2h $strap_y $rbl_edge $rbl_x 0.26
m2h $strap_y $rblb_x $rblb_edge 0.26

# Add the supply rail and well
set vdd_top_y [expr {$strap_y - 0.6}]
m1v [sx xpre_t 0] $vdd_top_y [expr {$pre_top - $pre_t_w}]
m1v [sx xpre_c 1] $vdd_top_y [expr {$pre_top - $pre_c_w}]
rail vdd $vdd_top_y
rect nwell 0 [expr {$vdd_top_y - 0.45}] $width -0.2

# Place the loads between dummy strips
# All five strips come from one generator call so that they share its spacing. The dummies have
# both ends on vdd, so LVS drops them as shorted devices.
set res_pitch 0.83
set res_top [expr {$vdd_top_y - 0.88}]
set res_half [expr {$load_l / 2.0 + 2.08}]
set res_y [expr {$res_top - $res_half}]
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l $load_l
dict set p nx 5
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
foreach i {0 1 2 3 4} {lappend res_x [expr {$axis + ($i - 2) * $res_pitch}]}
lassign $res_x dummy_left load_p_x dummy_mid load_n_x dummy_right

# Tie the loads and dummies to vdd
set vdd_turn_y [expr {$res_bottom - 0.28}]
foreach x [list $load_p_x $load_n_x $dummy_mid] {m1v $x $head_top $vdd_top_y 0.25}
foreach x [list $dummy_left $dummy_right] {m1v $x $vdd_turn_y $vdd_top_y 0.25}
m1v $dummy_mid $vdd_turn_y $head_bottom 0.25
m1h $vdd_turn_y $vdd_x $dummy_right

# Start the output tracks
via1 $load_p_x $head_bottom v
via1 $load_n_x $head_bottom v

# Bring the bitlines down past the loads
set bitline_turn_y [expr {$head_bottom + 0.2}]
foreach {edge x} [list $rbl_edge $rbl_in_x $rblb_edge $rblb_in_x] {
    m2v $edge $bitline_turn_y $strap_y
    m2h $bitline_turn_y $edge $x 0.26
}

# Place a hold capacitor on the axis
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

# Stack the hold capacitors over the loads
# Each top plate exit lands on metal3 at least 1.2 um from the bottom plates (capm.2b).
set holdp_exit_y [expr {$head_bottom + 0.7}]
set cap_p_y [expr {$holdp_exit_y + 4.1}]
set cap_n_y [expr {$cap_p_y + 4.84}]
set holdn_exit_y [expr {$cap_n_y + 4.1}]
hold_cap xhold_n $hold_n_w $hold_n_l $cap_n_y 90
hold_cap xhold_p $hold_p_w $hold_p_l $cap_p_y 90v
set cap_mid [expr {$cap_n_y - 2.42}]

# Take the top plates out to the hold tracks
# holdn passes the lower capacitor on metal2 along the axis, between two vss shields that keep
# it from the bitlines.
set holdn_turn_y [expr {$head_bottom + 1.68}]
set holdn_rise_y [expr {$head_bottom + 0.58}]
rect m4 [expr {$axis - 0.3}] [expr {$cap_n_y + 2.0}] [expr {$axis + 0.3}] [expr {$holdn_exit_y + 0.2}]
via3 $axis $holdn_exit_y
centred $axis $holdn_exit_y 0.72 0.34
paint m3
via2 $axis $holdn_exit_y
m2v $axis $holdn_turn_y $holdn_exit_y
m2h $holdn_turn_y $axis $holdn_x 0.26
m2v $holdn_x $holdn_rise_y $holdn_turn_y
via2 $holdn_x $holdn_rise_y
centred $holdn_x $holdn_rise_y 0.34 0.72
paint m3
via3 $holdn_x $holdn_rise_y
set shield_x 1.5
foreach {x end} [list $shield_x [expr {$holdn_turn_y - 0.4}] [mirror $shield_x] [expr {$holdn_turn_y + 0.3}]] {
    m2v $x $end $holdn_exit_y
    via2 $x $cap_mid
}

# Place the auto-zero switches and their dummies
# The dummies' strips carry li only, because the output tracks pass over them.
set azb_y [expr {$res_bottom - 0.2 - 0.54}]
set sw_y [expr {$azb_y - 0.32 - $sw_p_w / 2.0}]
set dummy_y [expr {$sw_y - $sw_p_w / 2.0 - 0.47 - $dummy_p_w / 2.0}]
set az_y [expr {$dummy_y - $dummy_p_w / 2.0 - 0.32}]
set sw_x [expr {$run_p - ($sw_p_l + 0.29) / 2.0}]
mos xsw_p pfet_01v8_lvt $sw_p_w $sw_p_l 1 $sw_x $sw_y 0 top
mos xsw_n pfet_01v8_lvt $sw_n_w $sw_n_l 1 [mirror $sw_x] $sw_y h top
mos xdummy_p pfet_01v8_lvt $dummy_p_w $dummy_p_l 1 $sw_x $dummy_y 0 bottom 60
mos xdummy_n pfet_01v8_lvt $dummy_n_w $dummy_n_l 1 [mirror $sw_x] $dummy_y h bottom 60
line $azb_y 0.3
line $az_y 0.3
foreach name {xsw_p xsw_n} {mcon [px $name 0 top] $azb_y}
foreach name {xdummy_p xdummy_n} {mcon [px $name 0 bottom] $az_y}

# Join the storage node strips
set strap_top [expr {$sw_y - $sw_p_w / 2.0 - 0.19}]
set strap_bottom $dummy_y
set strap_mid [expr {($strap_top + $strap_bottom) / 2.0}]
foreach {sw dummy hold} [list xsw_p xdummy_p $holdp_x xsw_n xdummy_n $holdn_x] {
    set outer [sx $sw 0]
    rect li [expr {min([sx $dummy 0], [sx $dummy 1]) - 0.085}] $strap_bottom [expr {max([sx $dummy 0], [sx $dummy 1]) + 0.085}] $strap_top
    mcon $outer $strap_mid
    m1v $outer $strap_mid $sw_y
    stack $hold $strap_mid
}
via1 $run_p $sw_y v
via1 $run_n $sw_y v

# Add the supply rail and well
set vdd_sw_y [expr {$az_y - 0.59}]
rail vdd $vdd_sw_y
rect nwell 0 [expr {$vdd_sw_y - 0.45}] $width [expr {$azb_y + 0.3}]

# Draw a common-centroid pair with a dummy device above and below
# The dummies are wholly on vss, so neither output carries dummy load. Strips run outer drain,
# tail, inner drain, tail, outer drain from the top.
proc pair {name w l y outer inner} {
    global axis dev
    set pitch [expr {$l + 0.29}]
    mos $name nfet_01v8 $w $l 4 $axis $y 90 both 40
    set span [expr {2.0 * $pitch + 0.29 + 0.27 + $pitch / 2.0 + 0.145}]
    foreach {side dy} {t 1 b -1} {
        mos ${name}_$side nfet_01v8 $w $l 1 $axis [expr {$y + $dy * $span}] 90 both 99
        set left [expr {$axis - $w / 2.0 - 0.36}]
        set right [expr {$axis + $w / 2.0 + 0.36}]
        rect li $left [expr {[sy ${name}_$side 1] - 0.085}] [expr {$axis - $w / 2.0 + 0.1}] [expr {[sy ${name}_$side 0] + 0.085}]
        rect li [expr {$axis + $w / 2.0 - 0.1}] [expr {[sy ${name}_$side 1] - 0.085}] $right [expr {[sy ${name}_$side 0] + 0.085}]
    }
    set half [expr {$w * 0.2}]
    foreach {i x} [list 0 $outer 2 $inner 4 $outer] {
        lih [sy $name $i] [expr {$x < $axis ? $x - 0.085 : $axis + $half}] [expr {$x < $axis ? $axis - $half : $x + 0.085}]
        centred $x [sy $name $i] 0.17 0.17
        paint mcon
        via1 $x [sy $name $i] v
    }
    foreach i {1 3} {
        centred $axis [sy $name $i] 0.17 0.17
        paint mcon
        via1 $axis [sy $name $i]
    }
    m2v $axis [sy $name 3] [sy $name 1]
}

# Tie a pair's dummies to vss
proc tie_dummies {name sides} {
    global vss_x axis
    foreach side $sides {
        set y [sy ${name}_$side 0]
        lih $y [px ${name}_$side 0 top] $vss_x
        centred $vss_x $y 0.17 0.17
        paint mcon
        via1 $vss_x $y
        via2 $vss_x $y
        centred $vss_x $y 0.34 0.72
        paint m3
        via3 $vss_x $y
    }
}

# Place the auxiliary pair, B A A B, with holdp on B (aux_p) and holdn on A (aux_n)
# The input pair has outn on its outer strips, so the auxiliary pair takes outp there to even
# out the drain loads.
set rail_a_y [expr {$vdd_sw_y - 1.055}]
rail vss $rail_a_y

# Drop the bottom plates to vss
set plate_drop_y [expr {$holdn_turn_y - 0.4}]
m2h $plate_drop_y $shield_x $axis 0.26
m2v $axis $rail_a_y $plate_drop_y
via1 $axis $rail_a_y
set pair_span [expr {2.0 * 0.59 + 0.29 + 0.27 + 0.59 / 2.0 + 0.145}]
set aux_y [expr {$rail_a_y - 0.205 - 0.3 - 0.44 - $pair_span}]
pair xaux [expr {$aux_n_w / $aux_n_nf}] $aux_n_l $aux_y $run_p $run_n
foreach j {0 3} {pad_contact xaux $j bottom}
foreach j {1 2} {pad_contact xaux $j top}
m1v [px xaux 0 bottom] [py xaux 3 bottom] [py xaux 0 bottom]
m1v [px xaux 1 top] [py xaux 2 top] [py xaux 1 top]
m1v [px xaux 1 top] [py xaux 1 top] [py xaux 0 bottom]
foreach {y hold top} [list [sy xaux 2] $holdp_x [expr {$cap_p_y - 1.4}] [py xaux 0 bottom] $holdn_x $holdn_rise_y] {
    stack $hold $y
    m4v $hold $y $top 0.3
}
tie_dummies xaux {t b}

# Place the auxiliary tail
set auxtail_y [expr {[sy xaux_b 1] - 0.145 - 0.27 - ($auxtail_l + 0.29) / 2.0 - 0.145}]
mos xauxtail nfet_01v8 $auxtail_w $auxtail_l $auxtail_nf $axis $auxtail_y 90 both 99
set vbn_y [gy xauxtail 0]
line $vbn_y
foreach side {bottom top} {mcon [px xauxtail 0 $side] $vbn_y}
centred $axis [sy xauxtail 0] 0.17 0.17
paint mcon
via1 $axis [sy xauxtail 0]
m2v $axis [sy xauxtail 0] [sy xaux 3]
set auxtail_vss_y [sy xauxtail 1]
m1h $auxtail_vss_y 3.55 $vss_x
foreach x {3.7 4.06} {
    centred $x $auxtail_vss_y 0.17 0.17
    paint mcon
}
stack $vss_x $auxtail_vss_y

# Place the input pair, A B B A, with rbl on A (in_n) and rblb on B (in_p)
set in_y [expr {[sy xauxtail 1] - 0.145 - 0.27 - 0.44 - $pair_span}]
pair xin [expr {$in_n_w / $in_n_nf}] $in_n_l $in_y $run_n $run_p
foreach j {0 3} {pad_contact xin $j bottom}
foreach j {1 2} {pad_contact xin $j top}
m1v [px xin 0 bottom] [py xin 3 bottom] [py xin 0 bottom]
m1v [px xin 1 top] [py xin 2 top] [py xin 1 top]
via1 $rbl_in_x [py xin 0 bottom] v h
via1 $rblb_in_x [py xin 1 top] v h
m2v $rbl_in_x [py xin 0 bottom] $bitline_turn_y
m2v $rblb_in_x [py xin 1 top] $bitline_turn_y
tie_dummies xin b
liv [expr {$axis + $in_n_w / $in_n_nf / 2.0 - 0.45}] [sy xin_t 0] [sy xauxtail 1]
set rail_c_y [expr {[sy xin_b 1] - 0.145 - 0.3 - 0.205}]
rail vss $rail_c_y

# Place the tails
# xtail's gate takes vbn from the line between the pairs on metal4.
set tail_pad_y [expr {$rail_c_y - 0.6}]
mos xtail nfet_01v8 $tail_w $tail_l $tail_nf $axis [expr {$tail_pad_y - 0.275 - $tail_w / 2.0}] 0 top
set tail_bottom [expr {$tail_pad_y - 0.275 - $tail_w}]
set sae_y [expr {$tail_bottom - 0.355}]
mos xsa_tail nfet_01v8 $sa_tail_w $sa_tail_l 1 $sa_tail_x [expr {$sae_y + 0.275 + $sa_tail_w / 2.0}] h bottom
line $sae_y
mcon [px xsa_tail 0 bottom] $sae_y
set rail_d_y [expr {$sae_y - 0.545}]
rail vss $rail_d_y
set vbn_drop_x [expr {$axis + 0.45}]
stack $vbn_drop_x $vbn_y
rect m4 [expr {$axis - 0.2}] [expr {$tail_pad_y - 0.2}] [expr {$vbn_drop_x + 0.2}] [expr {$tail_pad_y + 0.2}]
m4v $vbn_drop_x $tail_pad_y $vbn_y
mcon $axis $tail_pad_y
stack $axis $tail_pad_y

# Wire the tails
# The contacts sit at the strip ends, so that no metal2 runs beside the output tracks.
set tail_x [sx xtail 1]
set tail_turn_y [expr {$tail_pad_y + 0.5}]
set tail_top [expr {$tail_pad_y - 0.275 - 0.2}]
m2v $axis $tail_turn_y [sy xin 1]
m2h $tail_turn_y $axis $tail_x 0.26
m2v $tail_x $tail_top $tail_turn_y
via1 $tail_x $tail_top v
foreach {name i} {xtail 0 xsa_tail 0} {
    set x [sx $name $i]
    set y [expr {$tail_bottom + 0.2}]
    via1 $x $y v
    via1 $x $rail_d_y
    m2v $x $rail_d_y $y
}

# Place the StrongARM latch, mirrored about the axis
# Its strips carry li alone over a fifth of each finger, which cuts the coupling between strips
# and gates. The cross-coupled gates are contacted on the outer side only.
set in_x [expr {$axis - 1.19}]
set pair_x [expr {$axis - 1.09}]
set pitch_sa 0.59
set cover 20
set jumper_x 1.36
set drain_x $pair_x
set xbar_x 2.08
set bar_l {0.475 0.75}
set bar_r [list [mirror 0.75] [mirror 0.475]]
set in_top [expr {$rail_d_y - 0.65}]
set sa_in_y [expr {$in_top - $sa_in_n_nf / 2.0 * $pitch_sa}]
mos xsa_in_n nfet_01v8 [expr {$sa_in_n_w / $sa_in_n_nf}] $sa_in_n_l $sa_in_n_nf $in_x $sa_in_y 90 top $cover
mos xsa_in_p nfet_01v8 [expr {$sa_in_p_w / $sa_in_p_nf}] $sa_in_p_l $sa_in_p_nf [mirror $in_x] $sa_in_y 90h top $cover
set nn_top [expr {$sa_in_y - ($sa_in_n_nf * $pitch_sa + 0.29) / 2.0 - 0.3}]
set nn_y [expr {$nn_top - ($sa_nn_nf * $pitch_sa + 0.29) / 2.0}]
mos xsa_nn nfet_01v8 [expr {$sa_nn_w / $sa_nn_nf}] $sa_nn_l $sa_nn_nf $pair_x $nn_y 90 bottom $cover
mos xsa_np nfet_01v8 [expr {$sa_np_w / $sa_np_nf}] $sa_np_l $sa_np_nf [mirror $pair_x] $nn_y 90h bottom $cover
set nn_bottom [expr {$nn_y - ($sa_nn_nf * $pitch_sa + 0.29) / 2.0}]
set pn_top [expr {$nn_bottom - 0.97}]
set pn_y [expr {$pn_top - ($sa_pn_nf * $pitch_sa + 0.29) / 2.0}]
mos xsa_pn pfet_01v8 [expr {$sa_pn_w / $sa_pn_nf}] $sa_pn_l $sa_pn_nf $pair_x $pn_y 90 bottom $cover
mos xsa_pp pfet_01v8 [expr {$sa_pp_w / $sa_pp_nf}] $sa_pp_l $sa_pp_nf [mirror $pair_x] $pn_y 90h bottom $cover
set pn_bottom [expr {$pn_y - ($sa_pn_nf * $pitch_sa + 0.29) / 2.0}]

# Contact a li-only strip to metal1, or on to metal2
proc strip_mcon {x y} {
    centred $x $y 0.17 0.17
    paint mcon
    centred $x $y 0.29 0.23
    paint m1
}
proc strip_via {x y} {
    centred $x $y 0.17 0.17
    paint mcon
    via1 $x $y
}

# Feed the input gates from the output tracks
foreach {name track} [list xsa_in_n $outp_x xsa_in_p $outn_x] {
    foreach j {0 1} {pad_contact $name $j top}
    m1v $track [py $name 1 top] [py $name 0 top]
    via1 $track [py $name 0 top] v
}
set run_turn_y [expr {$rail_d_y - 0.45}]
foreach {run track name} [list $run_p $outp_x xsa_in_n $run_n $outn_x xsa_in_p] {
    m2v $run $run_turn_y $head_bottom
    m2h $run_turn_y $run $track 0.26
    m2v $track [py $name 0 top] $run_turn_y
}

# Bring satail to the input devices
set satail_y [gy xsa_in_n 0]
foreach {name x side} [list xsa_in_n $satail_x -1 xsa_in_p [mirror $satail_x] 1] {
    set bar [expr {[dict get $dev($name) x] + $side * 0.675}]
    foreach i {0 2} {lih [sy $name $i] $bar $x}
    liv $bar [expr {[sy $name 2] - 0.085}] [expr {[sy $name 0] + 0.085}]
    strip_via $x [sy $name 0]
    m2v $x [sy $name 0] $satail_y
    via2 $x $satail_y
}
set satail_drop_x [sx xsa_tail 1]
m3h $satail_y $satail_drop_x [mirror $satail_x]
via1 $satail_drop_x [dict get $dev(xsa_tail) y] v
via2 $satail_drop_x [dict get $dev(xsa_tail) y]
m3v $satail_drop_x $satail_y [dict get $dev(xsa_tail) y]

# Join xn and xp to the NMOS pair
foreach {in nn side} {xsa_in_n xsa_nn 1 xsa_in_p xsa_np -1} {
    set x [expr {$axis - $side * ($axis - $jumper_x)}]
    set bar [expr {$axis - $side * ($axis - $xbar_x)}]
    set inner [expr {[dict get $dev($nn) x] + $side * 0.1}]
    strip_mcon $x [sy $in 1]
    strip_mcon $x [sy $nn 0]
    m1v $x [sy $nn 0] [sy $in 1]
    for {set i 0} {$i <= $sa_nn_nf} {incr i 2} {lih [sy $nn $i] $inner [expr {$bar + $side * 0.085}]}
    liv $bar [expr {[sy $nn $sa_nn_nf] - 0.085}] [expr {[sy $nn 0] + 0.085}]
}

# Collect sa_n and sa_p from the drain strips
foreach {nn pn x} [list xsa_nn xsa_pn $drain_x xsa_np xsa_pp [mirror $drain_x]] {
    for {set i 1} {$i < $sa_nn_nf} {incr i 2} {strip_via $x [sy $nn $i]}
    for {set i 1} {$i < $sa_pn_nf} {incr i 2} {strip_via $x [sy $pn $i]}
}

# Tie the PMOS sources to vdd
for {set i 0} {$i <= $sa_pn_nf} {incr i 2} {
    lih [sy xsa_pn $i] [expr {$pair_x + 0.1}] [mirror [expr {$pair_x + 0.1}]]
}

# Contact the cross-coupled gates
foreach {nn pn} {xsa_nn xsa_pn xsa_np xsa_pp} {
    for {set j 0} {$j < $sa_nn_nf} {incr j} {pad_contact $nn $j bottom}
    for {set j 0} {$j < $sa_pn_nf} {incr j} {pad_contact $pn $j bottom}
}
set link_n_y [expr {$nn_bottom - 0.485}]
set link_p_y [expr {$pn_bottom - 0.2}]
rect m1 [lindex $bar_l 0] [expr {$link_p_y - 0.115}] [lindex $bar_l 1] [expr {[py xsa_nn 0 bottom] + 0.145}]
rect m1 [lindex $bar_r 0] [expr {[py xsa_pp [expr {$sa_pp_nf - 1}] bottom] - 0.145}] [lindex $bar_r 1] [expr {[py xsa_np 0 bottom] + 0.145}]

# Cross-couple the halves
# The two links run at different heights, so that they never run side by side.
via1 $drain_x $link_n_y
m1h $link_n_y [expr {$drain_x - 0.18}] [lindex $bar_r 1]
via1 [mirror $drain_x] $link_p_y
m1h $link_p_y [lindex $bar_l 0] [expr {[mirror $drain_x] + 0.18}]

# Place the reset devices
# The generator contacts the two gates of a short two-finger device on opposite sides, so the
# first finger's gate is bridged in poly to the second finger's top pad, clear of the vdd strip.
# Their sae segment stays short and 0.6 um below the sa_p link, which it would otherwise load.
set reset_x [expr {$xbar_x - 0.48}]
set sae_rst_y [expr {$link_p_y - 0.6}]
set rst_y [expr {$sae_rst_y - 0.32 - $sa_rn_w / 2.0}]
mos xsa_reset_l pfet_01v8 $sa_rn_w $sa_rn_l 2 $reset_x $rst_y 0 both
mos xsa_reset_r pfet_01v8 $sa_rp_w $sa_rp_l 2 [mirror $reset_x] $rst_y h both
foreach name {xsa_reset_l xsa_reset_r} {
    set d $dev($name)
    set half [expr {[dict get $d w] / 2.0}]
    set edge [expr {([dict get $d pitch] + [dict get $d l]) / 2.0}]
    lassign [local $name [expr {-$edge}] [expr {$half + 0.075}]] x1 y1
    lassign [local $name [expr {[dict get $d pitch] / 2.0 + 0.165}] [expr {$half + 0.485}]] x2 y2
    rect poly $x1 $y1 $x2 $y2
    mcon [px $name 1 top] $sae_rst_y
}
m1h $sae_rst_y [expr {[px xsa_reset_l 1 top] - 0.145}] [expr {[px xsa_reset_r 1 top] + 0.145}]
set vdd_mid_y [expr {$rst_y - 1.06}]
rail vdd $vdd_mid_y
foreach name {xsa_reset_l xsa_reset_r} {m1v [sx $name 1] $vdd_mid_y $rst_y}
rect nwell 0 [expr {$vdd_mid_y - 0.45}] $width [expr {$nn_bottom - 0.5}]
rect li [expr {$axis - 0.1}] $vdd_mid_y [expr {$axis + 0.1}] [expr {[sy xsa_pn 0] + 0.085}]

# Take xn and xp down to the resets
foreach {nn reset bar} [list xsa_nn xsa_reset_l $xbar_x xsa_np xsa_reset_r [mirror $xbar_x]] {
    set y [sy $nn $sa_nn_nf]
    strip_via $bar $y
    m2v $bar $rst_y $y
    via1 [sx $reset 2] $rst_y v
}

# Join the reset drains
foreach {reset x} [list xsa_reset_l $drain_x xsa_reset_r [mirror $drain_x]] {
    via1 [sx $reset 0] $rst_y v
    m2h $rst_y [sx $reset 0] $x 0.36
}

# Drive the reset gates from sae
stack $axis $sae_y
stack $axis $sae_rst_y
m4v $axis $sae_rst_y $sae_y

# Set out the output logic in two rows
# Each gate gap has two metal1 lanes, a for gate inputs and b for crossings. The PMOS devices
# stay 0.545 um inside the cell, so that the generator's own well does not widen it.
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
set row1_p [expr {$vdd_mid_y - 0.6 - max($set_p_w, $qb_pa_w, $qb_pb_w, $clr_p_w)}]
set row1_n [expr {$row1_p - 1.05}]
set lane1_a [expr {$row1_p - 0.31}]
set lane1_b [expr {$row1_p - 0.74}]
lassign {0.55 1.55 2.55 4.45} set_x qba_x qbb_x clr_x
foreach {p n x pads} [list set_p set_n $set_x both qb_pa qb_na $qba_x bottom qb_pb qb_nb $qbb_x bottom clr_p clr_n $clr_x both] {
    mos x$p pfet_01v8 [set ${p}_w] [set ${p}_l] 1 $x [expr {$row1_p + [set ${p}_w] / 2.0}] 0 $pads
    mos x$n nfet_01v8 [set ${n}_w] [set ${n}_l] 1 $x [expr {$row1_n - [set ${n}_w] / 2.0}] 0 top
    join_gates x$p bottom x$n top [expr {$row1_p - 0.2}] [expr {[py x$n 0 top] - 0.085}]
}
set rail_e_y [expr {$row1_n - max($set_n_w, $qb_na_w, $qb_nb_w, $clr_n_w) - 0.5}]
rail vss $rail_e_y
rect nwell 0 [expr {$row1_p - 0.55}] $width [expr {$vdd_mid_y - 0.3}]

# Tie the first row to its rails
foreach {name side} {xset_p left xclr_p right} {
    set x [$side [xof $name]]
    set y [expr {$row1_p + [width_of $name] - 0.2}]
    via1 $x $y v
    via1 $x $vdd_mid_y
    m2v $x $y $vdd_mid_y
}
m1v [left $qba_x] [expr {$row1_p + $qb_pa_w}] $vdd_mid_y
foreach {name side} {xset_n left xclr_n right} {
    m1v [$side [xof $name]] $rail_e_y [expr {$row1_n - [width_of $name]}]
}

# Bring sa_n and sa_p to the inverters
set pad_y [py xset_p 0 top]
foreach {name side collector} [list xset_p 1 $drain_x xclr_p -1 [mirror $drain_x]] {
    set x [xof $name]
    set drop [expr {$x + $side * 0.35}]
    m2v $collector $pad_y [sy xsa_nn 1]
    m2h $pad_y $drop $collector 0.26
    via1 $drop $pad_y v
    m1h $pad_y $x $drop
    mcon $x $pad_y
}

# Wire qb1, qb and qb2
m1h [expr {$row1_p + min($qb_pa_w, $qb_pb_w) / 2.0}] [right $qba_x] [left $qbb_x]
m1v [right $qbb_x] $row1_n $row1_p
m1v [left $qba_x] $lane1_b $row1_n
m1h $lane1_b [expr {[left $qba_x] - 0.115}] [expr {[right $qbb_x] + 0.115}]
set qb2_y [expr {$row1_n - min($qb_na_w, $qb_nb_w) / 2.0}]
m1h $qb2_y [right $qba_x] [left $qbb_x]

# Drive the second column from set, and join the clear inverter's drains
m1v [right $set_x] $row1_n $row1_p
m1h $lane1_a [expr {[right $set_x] - 0.115}] $qba_x
mcon $qba_x $lane1_a
m1v [left $clr_x] $row1_n $row1_p

# Place the second row, flipped
set row2_n [expr {$rail_e_y - 0.5 - max($qb_nr_w, $out_n_w, $q_nr_w, $q_nb_w, $q_na_w)}]
set lane2_a [expr {$row2_n - 0.31}]
set lane2_b [expr {$row2_n - 0.74}]
set row2_p [expr {$row2_n - 1.05}]
lassign {0.5 1.5 2.5 3.5 4.5} rst_x out_x nr_x qbc_x qa_x
foreach {n x} [list qb_nr $rst_x out_n $out_x q_nr $nr_x q_nb $qbc_x q_na $qa_x] {
    mos x$n nfet_01v8 [set ${n}_w] [set ${n}_l] 1 $x [expr {$row2_n + [set ${n}_w] / 2.0}] 0 bottom
}
foreach {p n x} [list qb_pr qb_nr [expr {$rst_x + 0.05}] out_p out_n [expr {$out_x + 0.05}] q_pb q_nb [expr {$qbc_x - 0.05}] q_pa q_na [expr {$qa_x - 0.05}]] {
    mos x$p pfet_01v8 [set ${p}_w] [set ${p}_l] 1 $x [expr {$row2_p - [set ${p}_w] / 2.0}] 0 top
    join_gates x$p top x$n bottom [expr {$row2_n - 0.83}] [expr {[py x$n 0 bottom] + 0.085}]
}
set vdd_bottom_y [expr {$row2_p - max($qb_pr_w, $out_p_w, $q_pa_w, $q_pb_w) - 0.5}]
rail vdd $vdd_bottom_y
rect nwell 0 [expr {$vdd_bottom_y - 0.45}] $width [expr {$row2_p + 0.55}]

# Hold q_nr on
liv $nr_x $vdd_bottom_y [expr {[py xq_nr 0 bottom] + 0.085}]

# Tie the second row to its rails
foreach {name side} {xqb_nr left xout_n left xq_nr left} {
    m1v [$side [xof $name]] [expr {$row2_n + [width_of $name]}] $rail_e_y
}
foreach {name side} {xqb_pr left xout_p left xq_pa right} {
    m1v [$side [xof $name]] $vdd_bottom_y [expr {$row2_p - [width_of $name]}]
}

# Wire q2, q1 and q
set q2_y [expr {$rail_e_y - 0.495}]
m1h $q2_y [expr {[right $nr_x] - 0.115}] [expr {[right $qbc_x] + 0.115}]
m1v [right $nr_x] [expr {$row2_n + $q_nr_w}] $q2_y
m1v [right $qbc_x] [expr {$row2_n + $q_nb_w}] $q2_y
m1h [expr {$row2_n + min($q_nb_w, $q_na_w) / 2.0}] [right $qbc_x] [left $qa_x]
m1h [expr {$row2_p - min($q_pb_w, $q_pa_w) / 2.0}] [right [xof xq_pb]] [left [xof xq_pa]]
m1v [left $qbc_x] [expr {$lane2_a - 0.115}] $row2_n
m1v [left [xof xq_pb]] $row2_p [expr {$lane2_a + 0.115}]
m1v [right $qa_x] $lane2_a $row2_n
m1h $lane2_a [expr {[left $qbc_x] - 0.115}] [expr {[right $qa_x] + 0.115}]

# Join the driver's drains across the lanes
m1v [right $out_x] [expr {$lane2_b - 0.115}] $row2_n
m1v [right [xof xout_p]] $row2_p [expr {$lane2_b + 0.115}]

# Take q up to the third column of the first row
set q_at [left $qbc_x]
via1 $q_at $lane2_a h
via1 $q_at $lane1_a h
mcon $q_at $lane1_a
m2v $q_at $lane2_a $lane1_a
lih $lane1_a $qbb_x $q_at

# Take qb down to the reset column, the driver and the q half
set qb_at 2.16
via1 $qb_at $lane1_b v
m2v $qb_at $lane2_b $lane1_b
centred $qb_at $lane2_b 0.17 0.17
paint mcon
via1 $qb_at $lane2_b v
set qbc_at 2.84
m2h $lane2_b $qb_at $qbc_at
via1 $qbc_at $lane2_b v
mcon $qbc_at $lane2_b v
lih $lane2_b $qbc_at $qbc_x
set qbr_at 0.98
lih $lane2_b $qbr_at $qb_at
mcon $qbr_at $lane2_b v
m1v [right [xof xqb_pr]] $row2_p $lane2_b

# Take qb2 down to the reset column
set qb2_at 1.75
set qb2_drop [expr {$rail_e_y - 0.7}]
via1 $qb2_at $qb2_y v
m2v $qb2_at $qb2_drop $qb2_y
m2h $qb2_drop [right $rst_x] $qb2_at 0.26
via1 [right $rst_x] $qb2_drop v

# Take clear down to the q half
set clear_at [left $clr_x]
via1 $clear_at [expr {$row1_n - $clr_n_w / 2.0}] v
via1 $clear_at $lane2_b v
m2v $clear_at $lane2_b [expr {$row1_n - $clr_n_w / 2.0}]
m1h $lane2_b $clear_at $qa_x
mcon $qa_x $lane2_b

# Run rst_n along the bottom edge, with dout passing through it
set rst_n_y [expr {$vdd_bottom_y - 0.6}]
set bottom [expr {$rst_n_y - 0.18}]
line $rst_n_y
mcon $rst_x $lane2_a
via1 $rst_x $lane2_a
via1 $rst_x $rst_n_y
m2v $rst_x $rst_n_y $lane2_a
set dout_x [right [xof xout_p]]
via1 $dout_x [expr {$row2_p - $out_p_w / 2.0}]
m2v $dout_x $bottom [expr {$row2_p - $out_p_w / 2.0}]

# Strap the supplies
# vdd runs on metal4 along the left edge and vss along the right, clear of the latch gate bars.
stack $vdd_x $vdd_turn_y
foreach y [list $vdd_sw_y $vdd_mid_y] {stack $vdd_x $y}
m4v $vdd_x $vdd_mid_y $vdd_turn_y 0.3
set vdd_low_x 3.0
stack $vdd_low_x $vdd_mid_y
stack $vdd_low_x $vdd_bottom_y
m4v $vdd_low_x $vdd_bottom_y $vdd_mid_y
foreach y [list $rail_a_y $rail_c_y $rail_d_y $rail_e_y] {stack $vss_x $y}
m4v $vss_x $rail_e_y $rail_a_y 0.3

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
