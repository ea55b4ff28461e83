# 8T two-port bitcell

load bitcell
set height 2.74

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a kit device centered on its channel
proc device {kind name cx cy w} {
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w $w
    dict set p l 0.15
    dict set p guard 0
    dict set p topc 0
    dict set p botc 0
    dict set p full_metal 0
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half_width [magic::i2u [expr {($x2 - $x1) / 2.0}]]
    set half_height [magic::i2u [expr {($y2 - $y1) / 2.0}]]
    move to [expr {$cx - $half_width}]um [expr {$cy - $half_height}]um
    select clear
}

# Place the access chains, bitline contacts outermost
device nfet xwa0 0.50 0.865 0.42
device nfet xra0 0.94 0.865 0.42
device nfet xra1 4.06 0.865 0.42
device nfet xwa1 4.50 0.865 0.42

# Place the storage inverters
device nfet xpd0 1.94 0.655 0.84
device nfet xpd1 3.06 0.655 0.84
device pfet xpu0 1.94 2.22 0.42
device pfet xpu1 3.06 2.22 0.42

# Join the inverter gates
rect poly 1.865 1.205 2.015 1.88
rect poly 2.985 1.205 3.135 1.88

# Draw the rails and the well
rect metal1 0 0 5 0.3
rect metal1 0 [expr {$height - 0.3}] 5 $height
rect nwell 0.835 1.50 4.165 $height

# Tie the substrate under the access chains
foreach x {0.255 4.575} {
    rect psubstratepdiff [expr {$x - 0.12}] 0.135 [expr {$x + 0.29}] 0.385
    rect psubstratepcontact $x 0.175 [expr {$x + 0.17}] 0.345
    rect locali $x 0 [expr {$x + 0.17}] 0.425
    rect viali $x 0.1 [expr {$x + 0.17}] 0.27
}

# Tie the well beside the pull-ups
foreach x {1.015 3.695} {
    rect nsubstratendiff $x 2.15 [expr {$x + 0.29}] 2.56
    rect nsubstratencontact [expr {$x + 0.06}] 2.27 [expr {$x + 0.23}] 2.44
    rect locali [expr {$x + 0.06}] 2.19 [expr {$x + 0.23}] $height
    rect viali [expr {$x + 0.06}] 2.47 [expr {$x + 0.23}] 2.64
}

# Strap the sources to the rails
# Every contact on a rail stays 0.1 um in from the cell edge to keep the mcon spacing to the mirrored row.
foreach x {2.075 2.755} {
    rect locali $x 0 [expr {$x + 0.17}] 0.3
    rect viali $x 0.1 [expr {$x + 0.17}] 0.27
    rect locali $x 2.4 [expr {$x + 0.17}] $height
    rect viali $x 2.47 [expr {$x + 0.17}] 2.64
}

# Wire node q
rect locali 0.635 0.295 0.805 0.655
rect locali 0.635 0.295 1.805 0.465
rect locali 1.635 0.215 1.805 2.45

# Wire node qb
rect locali 4.195 0.295 4.365 0.655
rect locali 3.195 0.295 4.365 0.465
rect locali 3.195 0.215 3.365 2.45

# Cross-couple the inverters, q low and qb high
rect poly 2.725 1.185 3.075 1.515
rect pcontact 2.775 1.265 2.945 1.435
rect locali 1.635 1.265 3.025 1.435
rect poly 1.925 1.525 2.275 1.855
rect pcontact 2.055 1.605 2.225 1.775
rect locali 1.975 1.605 3.365 1.775

# Poly contact, local interconnect and via up to metal1, centred on x between y1 and y2
proc poly_to_metal1 {x y1 y2} {
    rect pcontact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect locali [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
    rect viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Contact the write wordline
rect metal1 0 1.235 5 1.465
foreach x {0.50 4.50} {
    rect poly [expr {$x - 0.135}] 1.185 [expr {$x + 0.135}] 1.515
    poly_to_metal1 $x 1.265 1.435
}

# Contact the read wordline
rect metal1 0 1.70 5 1.93
foreach x {0.94 4.06} {
    rect poly [expr {$x - 0.075}] 1.2 [expr {$x + 0.075}] 1.65
    rect poly [expr {$x - 0.135}] 1.65 [expr {$x + 0.135}] 1.98
    poly_to_metal1 $x 1.73 1.90
}

# Drop the bitlines onto the chain ends
foreach x {0.28 1.16 3.84 4.72} {
    rect viali [expr {$x - 0.085}] 0.78 [expr {$x + 0.085}] 0.95
    rect metal1 [expr {$x - 0.13}] 0.705 [expr {$x + 0.13}] 1.025
    rect m2contact [expr {$x - 0.13}] 0.735 [expr {$x + 0.13}] 0.995
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
}

# Extend the implants to the cell edges
# Without these mask hints, abutted cells leave 0.02 um gaps in nsdm and psdm, because Magic grows
# an implant only 0.125 um past its diffusion. Magic reads the hints in snap units, hence the 5 nm snap.
snap internal
proc hints {layer rects} {
    property MASKHINTS_$layer [lmap v $rects {expr {round($v / 0.005)}}]
}
hints NSDM [list 0 0.53 5 1.2  0.8 0 4.2 0.53  0.89 2.025 1.43 $height  3.57 2.025 4.11 $height]
hints PSDM [list 0 0 0.67 0.51  4.33 0 5 0.51  1.45 1.885 3.55 $height]
property FIXED_BBOX [list 0 0 1000 [expr {round($height / 0.005)}]]

# Label the ports in the schematic's order, and the storage nodes for probes
set index 1
foreach {name layer x y} [list \
        wwl metal1 2.5 1.35  rwl metal1 2.5 1.815 \
        wbl metal2 0.28 2.0  wblb metal2 4.72 2.0 \
        rbl metal2 1.16 2.0  rblb metal2 3.84 2.0 \
        vdd metal1 2.5 [expr {$height - 0.13}]  vss metal1 2.5 0.13] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
    incr index
}
box 1.72um 1.0um 1.72um 1.0um
label q c locali
box 3.28um 1.0um 3.28um 1.0um
label qb c locali

# Save the cell and its devices, then write the GDS
set devices [cellname list children bitcell]
foreach cell [concat bitcell $devices] {
    cellname filepath $cell build/layout
}
writeall force {*}$devices
save
gds write build/layout/bitcell.gds
quit -noprompt
