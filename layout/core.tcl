# Drawn core of the receiver: rx_envelope, rx_amp_stage and rx_amp_stage1

units microns
drc off
snap internal

set out_dir build/layout
file mkdir $out_dir

# geometry helpers

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [on_grid [expr {min($x0, $x1)}]]
    set xb [on_grid [expr {max($x0, $x1)}]]
    set ya [on_grid [expr {min($y0, $y1)}]]
    set yb [on_grid [expr {max($y0, $y1)}]]
    box $xa $ya $xb $yb
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.5
    square metal3 $x $y 0.5
    square via2 $x $y 0.4
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.4
}

# Transistors

# Every transistor is one finger in its own guard ring, with the ring's metal on its left side
# unless asked for on the right. An nfet has its gate contact on top and a pfet at the bottom,
# so that both face the channel between the rows. The offsets below are those of the kit's
# generator for these options. A centre of "next" puts the cell one gap to the right of the
# previous one.
# sd_via gives the via coverage of the left and right stripes in percent, as the generator takes
# it for drain and source. A stripe at 1 carries one via at its centre, or at its south (+1) or
# north (-1) end, so that its metal1 runs beside no other stripe of the device. The generator
# puts the drain on the left of a single finger.
set cursor 0
set gap 1.5
set sd_via 100

proc mos {name type w l cx bottom {ring_side left}} {
    global dev cursor gap sd_via
    set nmos [string match n* $type]
    if {$nmos} {
        set options {topc 1 botc 0}
    } else {
        set options {topc 0 botc 1}
    }
    lappend options viadrn [lindex $sd_via 0] viasrc [lindex $sd_via end]
    if {$ring_side eq "left"} {
        lappend options viagl 100
    } else {
        lappend options viagr 100
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 1 {*}$options
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    if {$cx eq "next"} {
        set cx [expr {$cursor + $width / 2.0}]
    }
    set cursor [expr {$cx + $width / 2.0 + $gap}]
    move to [on_grid [expr {$cx - $width / 2.0}]] [on_grid $bottom]
    select clear

    set cy [expr {$bottom + $height / 2.0}]
    set half_height [expr {$height / 2.0 - 0.055}]
    set left [expr {$cx - $width / 2.0 + 0.055}]
    set stripe [expr {$l / 2.0 + 0.145}]
    set pad [expr {max(0.145, $l / 2.0 - 0.02)}]
    if {$nmos} {
        set s0 [expr {$cy - 0.155 - $w / 2.0}]
        set s1 [expr {$s0 + $w}]
        set pad0 [expr {$s1 + 0.16}]
        set pad1 [expr {$s1 + 0.39}]
        set ring0 [expr {$left + 0.095}]
        set ring_half [expr {$half_height - 0.235}]
    } else {
        set s0 [expr {$cy + 0.18 - $w / 2.0}]
        set s1 [expr {$s0 + $w}]
        set pad1 [expr {$s0 - 0.205}]
        set pad0 [expr {$pad1 - 0.23}]
        set ring0 [expr {$left + 0.15}]
        set ring_half [expr {$half_height - 0.29}]
    }
    set dev($name,nmos) $nmos
    set dev($name,via,left) [lindex $sd_via 0]
    set dev($name,via,right) [lindex $sd_via end]
    set dev($name,width) $width
    set dev($name,left) [expr {$cx - $stripe}]
    set dev($name,right) [expr {$cx + $stripe}]
    set dev($name,s0) $s0
    set dev($name,s1) $s1
    set dev($name,x) $cx
    set dev($name,pad) [list [expr {$cx - $pad}] $pad0 [expr {$cx + $pad}] $pad1]
    if {$ring_side ne "left"} {
        set ring0 [expr {2 * $cx - $ring0 - 0.23}]
    }
    set dev($name,ring) [list $ring0 [expr {$cy - $ring_half}] [expr {$ring0 + 0.23}] [expr {$cy + $ring_half}]]
    set dev($name,top) [expr {$bottom + $height}]
    set dev($name,bottom) $bottom
}

# Move a placed device sideways, keeping its recorded geometry in step.
proc shift {name dx} {
    global dev
    select cell $name
    lassign [box values] x0 y0
    move to [on_grid [expr {$x0 + $dx}]] [on_grid $y0]
    select clear
    foreach key {x left right} {
        set dev($name,$key) [expr {$dev($name,$key) + $dx}]
    }
    foreach key {pad ring} {
        lassign $dev($name,$key) x0 y0 x1 y1
        set dev($name,$key) [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
    }
}

# Place devices in columns from left to right, one gap apart. The devices of one column, one
# in each row, share their centre. Magic refuses a cell drawn on top of an identical one, so
# two like devices of one row are first drawn apart.
proc columns {list} {
    global dev gap
    set cursor 0
    foreach column $list {
        set half 0
        foreach name $column {
            set half [expr {max($half, $dev($name,width) / 2.0)}]
        }
        set cx [expr {$cursor + $half}]
        foreach name $column {
            shift $name [expr {$cx - $dev($name,x)}]
        }
        set cursor [expr {$cx + $half + $gap}]
    }
    return $cursor
}

# Tracks and rails

# Horizontal nets run on metal2 tracks: below the nfet row (bottom), between the rows
# (middle, for gates) and above the pfet row (top). Metal3 jumpers join tracks of one net.
proc tracks {region base step names} {
    global track
    set index 0
    foreach net $names {
        set track($region,$net) [expr {$base + $step * $index}]
        set track($region,$net,span) {}
        incr index
    }
}

proc touch {region net x} {
    global track
    lappend track($region,$net,span) $x
}

proc draw_tracks {} {
    global track
    foreach key [array names track *,span] {
        lassign [split $key ,] region net
        set xs $track($key)
        if {[llength $xs] == 0} continue
        set y $track($region,$net)
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]
    }
}

proc stripe_x {name side} {
    global dev
    if {$side eq "left"} {
        return $dev($name,left)
    }
    return $dev($name,right)
}

# source or drain stripe to a track, from its via at the centre or at one end
proc sd {name side region net} {
    global dev track
    set x [stripe_x $name $side]
    set y $track($region,$net)
    switch -glob -- $dev($name,via,$side) {
        +* {set y0 [expr {$dev($name,s0) + 0.3}]}
        -* {set y0 [expr {$dev($name,s1) - 0.3}]}
        default {set y0 [expr {($dev($name,s0) + $dev($name,s1)) / 2.0}]}
    }
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y
    via1 $x $y
    touch $region $net $x
}

# source or drain stripe to the rail
proc sd_rail {name side} {
    global dev rail
    set x [stripe_x $name $side]
    if {$dev($name,nmos)} {
        set y $rail(bottom)
    } else {
        set y $rail(top)
    }
    rect metal1 [expr {$x - 0.115}] [expr {($dev($name,s0) + $dev($name,s1)) / 2.0}] [expr {$x + 0.115}] $y
}

proc gate {name net} {
    global dev track
    lassign $dev($name,pad) x0 y0 x1 y1
    set y $track(middle,$net)
    set x $dev($name,x)
    rect metal1 [expr {$x - 0.145}] [expr {($y0 + $y1) / 2.0}] [expr {$x + 0.145}] $y
    via1 $x $y
    touch middle $net $x
}

# guard ring to the rail, or to a track for a well of its own
proc ring {name {region ""} {net ""}} {
    global dev rail track
    lassign $dev($name,ring) x0 y0 x1 y1
    if {$region ne ""} {
        set y $track($region,$net)
        set x [expr {($x0 + $x1) / 2.0}]
        rect metal1 $x0 [expr {($y0 + $y1) / 2.0}] $x1 $y
        via1 $x $y
        touch $region $net $x
    } elseif {$dev($name,nmos)} {
        rect metal1 $x0 $y0 $x1 $rail(bottom)
    } else {
        rect metal1 $x0 $y1 $x1 $rail(top)
    }
}

# A dummy has every terminal on its row's rail; its gate reaches the ring through a bar.
proc dummy {name} {
    global dev
    lassign $dev($name,pad) x0 y0 x1 y1
    lassign $dev($name,ring) r0
    rect metal1 $r0 $y0 $x1 $y1
    sd_rail $name left
    sd_rail $name right
    ring $name
}

# metal3 jumper through several tracks of one net
proc jumper {net x regions} {
    global track
    set ys {}
    foreach region $regions {
        set y $track($region,$net)
        via2 $x $y
        touch $region $net $x
        lappend ys $y
    }
    rect metal3 [expr {$x - 0.25}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.25}] [tcl::mathfunc::max {*}$ys]
}

# source or drain stripe up or down to a track on metal3, dropping from the stripe's centre
proc sd_jump {name side region net} {
    global dev track
    set x [stripe_x $name $side]
    switch -glob -- $dev($name,via,$side) {
        +* {set y [expr {$dev($name,s0) + 0.1}]}
        -* {set y [expr {$dev($name,s1) - 0.1}]}
        default {set y [expr {($dev($name,s0) + $dev($name,s1)) / 2.0}]}
    }
    set y_track $track($region,$net)
    via1 $x $y
    via2 $x $y
    via2 $x $y_track
    rect metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $y_track
    touch $region $net $x
}

proc rails {x0 x1} {
    global rail
    rect metal1 $x0 [expr {$rail(bottom) - 0.3}] $x1 [expr {$rail(bottom) + 0.3}]
    rect metal1 $x0 [expr {$rail(top) - 0.3}] $x1 [expr {$rail(top) + 0.3}]
}

# MIM capacitor

# The plate's lower left corner goes to (x, y). Metal3 is the bottom plate; the top plate is
# brought out on metal4 straight up to a track, where it drops to metal2.
proc mim {name w l x y} {
    global dev
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [on_grid $x] [on_grid $y]
    select clear
    set dev($name,plate) [list $x $y [expr {$x + $x1 - $x0}] [expr {$y + $y1 - $y0}]]
    set dev($name,x) [expr {$x + 0.2 + $w / 2.0}]
    set dev($name,y) [expr {$y + 0.2 + $l / 2.0}]
}

proc mim_top {name region net} {
    global dev track
    set x $dev($name,x)
    set y $track($region,$net)
    rect metal4 [expr {$x - 0.3}] $dev($name,y) [expr {$x + 0.3}] $y
    via3 $x $y
    via2 $x $y
    touch $region $net $x
}

proc pin {name layer x0 y0 x1 y1} {
    box [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
    label $name c $layer
    port make
}

proc pin_track {name region net x} {
    global track
    set y $track($region,$net)
    pin $name metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc pin_rail {name side x} {
    global rail
    set y $rail($side)
    pin $name metal1 $x [expr {$y - 0.3}] [expr {$x + 1.0}] [expr {$y + 0.3}]
}

# coupling capacitor left of the rows: top plate up to the gate track, bottom plate on a
# metal3 tab on its left, which carries the in pin
proc coupling {w} {
    global dev track
    set plate [expr {$w + 0.4}]
    set y1 [expr {$track(middle,gate) - 1.8}]
    set x1 0
    mim C1 $w $w [expr {$x1 - $plate - 1.66}] [expr {$y1 - $plate}]
    set dev(C1,x) [expr {$dev(C1,x) + $w / 2.0 - 0.8}]
    mim_top C1 middle gate
    lassign $dev(C1,plate) x0 y0
    rect metal3 [expr {$x0 - 0.5}] [expr {$y0 + 0.5}] $x0 [expr {$y0 + 1.0}]
    pin in metal3 [expr {$x0 - 0.5}] [expr {$y0 + 0.5}] $x0 [expr {$y0 + 1.0}]
    return [expr {$x0 - 0.5}]
}

proc clear_cell {} {
    global dev track rail
    array unset dev
    array unset track
    array unset rail
}

proc row_top {names} {
    global dev
    set top {}
    foreach name $names {
        lappend top $dev($name,top)
    }
    return [tcl::mathfunc::max {*}$top]
}

# rx_envelope

# One nfet row (dummy, rectifier M1, reset M2, shaping M4, output M6, dummy) under one pfet
# row (dummy, pull-up M3, output M5, dummy). The hold capacitor sits to the left.
clear_cell
load rx_envelope
set sd_via 1

tracks bottom -0.6 -0.7 {in shape det hold}
set rail(bottom) -3.4
set nfets {DN1 M1 M2 M4 M6 DN2}
set cursor 0
mos DN1 nfet_01v8 0.42 0.15 next 0
mos M1 nfet_01v8_lvt 2 0.15 next 0
mos M2 nfet_01v8 0.42 0.15 next 0
mos M4 nfet_01v8_lvt 2 0.15 next 0
mos M6 nfet_01v8 0.64 0.15 next 0
mos DN2 nfet_01v8 0.42 0.15 next 0
set middle [expr {[row_top $nfets] + 0.6}]
tracks middle $middle 0.7 {in rst shape hold}
set row_p [expr {$middle + 0.7 * 3 + 0.6}]
set pfets {DP1 M3 M5 DP2}
set nfet_end $cursor
set cursor 0
mos DP1 pfet_01v8 0.42 1 next $row_p
mos M3 pfet_01v8 0.42 1 next $row_p
mos M5 pfet_01v8 1.26 0.15 next $row_p
mos DP2 pfet_01v8 0.42 0.15 next $row_p
set top [expr {[row_top $pfets] + 0.6}]
tracks top $top 0.7 {shape det}
set rail(top) [expr {$top + 0.7 * 2}]

foreach name {DN1 DN2 DP1 DP2} {
    dummy $name
}
foreach name {M1 M2 M4 M6 M3 M5} {
    ring $name
}

sd M1 left bottom in
gate M1 in
sd M1 right bottom hold
sd M2 left bottom hold
sd_rail M2 right
gate M2 rst
sd M4 left bottom shape
sd_rail M4 right
gate M4 hold
sd M6 left bottom det
sd_rail M6 right
gate M6 shape
sd_rail M3 left
sd M3 right top shape
gate M3 hold
sd_rail M5 left
sd M5 right top det
gate M5 shape

# Each jumper stands in the gap beside its own devices, which keeps in, shape and det short.
set x_in [expr {$dev(M1,x) - $dev(M1,width) / 2.0 - $gap / 2.0}]
set x_shape [expr {$dev(M4,x) + $dev(M4,width) / 2.0 + $gap / 2.0}]
set x_det [expr {$dev(M6,x) + $dev(M6,width) / 2.0 + $gap / 2.0}]
jumper in $x_in {bottom middle}
jumper shape $x_shape {bottom middle top}
jumper det $x_det {bottom top}
set right [expr {max($cursor, $nfet_end)}]

# The hold node is kept short because every femtofarad on it divides the pulse's charge.
# Its jumper drops onto the gate contact of M3, which lies between M1 and M2.
jumper hold $dev(M3,x) {bottom middle}

# hold capacitor, bottom plate down to the ground rail
mim C1 2.5 2.5 -4.5 0.5
set dev(C1,x) [expr {$dev(C1,x) + 0.6}]
mim_top C1 middle hold
lassign $dev(C1,plate) x0 y0 x1 y1
rect metal3 [expr {$x0 + 0.5}] $y0 [expr {$x0 + 1.0}] $rail(bottom)
via2 [expr {$x0 + 0.75}] $rail(bottom)
via1 [expr {$x0 + 0.75}] $rail(bottom)

rails -5.0 $right
draw_tracks
pin vdd metal1 -5.0 [expr {$rail(top) - 0.3}] -4.0 [expr {$rail(top) + 0.3}]
pin vss metal1 -5.0 [expr {$rail(bottom) - 0.3}] -4.0 [expr {$rail(bottom) + 0.3}]
pin_track in middle in $x_in
pin rst metal2 [expr {$dev(M2,x) - 0.15}] [expr {$track(middle,rst) - 0.15}] [expr {$dev(M2,x) + 0.15}] [expr {$track(middle,rst) + 0.15}]
pin_track det top det $x_det
select top cell
gds write $out_dir/rx_envelope.gds
set sd_via 100

# rx_amp_stage

# Columns of DN1, M5/DP1, M3/M4, M2/M1 and DN2/DP2, with off and pre on one track. Every
# femtofarad on gate or out of this stage slows the chain behind stage 1 and costs the smallest
# wavelet, so out is one short jumper between the switch and the inverter, whose out stripes
# face each other, and gate crosses out only once. The pfets take out at the channel end of
# their stripes, where the stripes of one row line up, so the jumper spans no pfet. The
# transmission gate's nfet M3 and pfet M4 are mirrored about the channel with gate on their
# left stripes and out on their right, so that their charge injection cancels. The inverter's
# ring metal stands beside its source, which keeps its full vias.
clear_cell
load rx_amp_stage
set sd_via 1

tracks bottom -0.6 -0.7 {out}
set rail(bottom) -1.4
mos DN1 nfet_01v8 0.42 0.25 0 0
mos M5 nfet_01v8 0.42 0.5 0 0
set sd_via {1 +1}
mos M3 nfet_01v8 3 0.15 0 0
set sd_via {+1 100}
mos M2 nfet_01v8_lvt 1.2 0.25 0 0 right
set sd_via 1
mos DN2 nfet_01v8 0.42 0.15 0 0
set middle [expr {[row_top {DN1 M2 M5 M3 DN2}] + 0.6}]
tracks middle $middle 0.7 {pre gate pre_b}
set track(middle,off) $track(middle,pre)
set track(middle,off,span) {}
set row_p [expr {$middle + 0.7 * 2 + 0.6}]
mos DP1 pfet_01v8 0.42 0.35 0 $row_p
set sd_via {1 +1}
mos M4 pfet_01v8 2 0.25 0 $row_p
set sd_via {+1 100}
mos M1 pfet_01v8_lvt 2.4 0.35 0 $row_p right
set sd_via 1
mos DP2 pfet_01v8 0.42 0.15 0 $row_p
set right [columns {{DN1} {M5 DP1} {M3 M4} {M2 M1} {DN2 DP2}}]
set rail(top) [expr {[row_top {DP1 M1 M4 DP2}] + 0.7}]
tracks pfet_end [expr {$dev(M1,s0) + 0.17}] 0 {out}

foreach name {DN1 DN2 DP1 DP2} {
    dummy $name
}
foreach name {M1 M2 M3 M4 M5} {
    ring $name
}

sd_rail M5 left
sd_jump M5 right middle gate
gate M5 off
sd_jump M3 left middle gate
sd M3 right bottom out
gate M3 pre
sd M2 left bottom out
sd_rail M2 right
gate M2 gate
sd_jump M4 left middle gate
sd M4 right pfet_end out
gate M4 pre_b
sd M1 left pfet_end out
sd_rail M1 right
gate M1 gate

set x [expr {($dev(M3,right) + $dev(M2,left)) / 2.0}]
jumper out $x {bottom pfet_end}

set left [coupling 5]
rails $left $right
draw_tracks
pin_rail vdda top $left
pin_rail vss bottom $left
pin_track out bottom out $x
pin_track pre middle pre $dev(M3,x)
pin_track pre_b middle pre_b $dev(M4,x)
pin_track off middle off $dev(M5,x)
select top cell
gds write $out_dir/rx_amp_stage.gds
set sd_via 100

# rx_amp_stage1

# Columns of DN1, M5/DP1, M3/M4, M2/M1, M8, M7/M6 and DN2/DP2, drawn like the middle stage. Out
# is one short jumper between the switch and the inverter, whose out stripes face each other,
# and it meets the pfets at the channel end of their stripes rather than above the 8 um of M1.
# Gate reaches the drains of M5, M3 and M4 on metal3 from their own stripes and runs beside
# neither out nor skew, because 6 fF from gate to out in the first layout acted as a Miller
# capacitance. The skew capacitor M8 stands right of M1 in its own well, with its gate contact
# on the gate track, and M7 sits under M6 so that their pre_b contacts share one x. The inverter
# keeps full vias on its source stripes, since only the drain side can take the series
# resistance of a local-interconnect stripe without losing gain.
clear_cell
load rx_amp_stage1

tracks bottom -0.6 -0.7 {out skew}
set rail(bottom) -2.1
set sd_via 1
mos DN1 nfet_01v8 0.42 0.15 0 0
mos M5 nfet_01v8 0.42 0.5 0 0 right
set sd_via {1 +1}
mos M3 nfet_01v8 0.84 0.15 0 0
set sd_via {+1 100}
mos M2 nfet_01v8_lvt 2.6 0.15 0 0 right
set sd_via 1
mos M7 nfet_01v8 0.42 1 0 0
mos DN2 nfet_01v8 0.42 0.15 50 0

# pre_b steps at release, so it keeps a wider space from gate than the static off does
set middle [expr {[row_top {DN1 M5 M3 M2 M7 DN2}] + 0.6}]
tracks middle $middle 0.7 {pre off gate}
tracks middle_b [expr {$middle + 0.7 * 2 + 1.2}] 0.7 {pre_b}
set track(middle,pre_b) $track(middle_b,pre_b)
set track(middle,pre_b,span) {}
array unset track middle_b,*
set row_p [expr {$track(middle,pre_b) + 0.6}]
mos DP1 pfet_01v8 0.42 0.35 0 $row_p
set sd_via {-1 +1}
mos M4 pfet_01v8 0.84 0.15 0 $row_p
set sd_via 1
mos M8 pfet_01v8 1.65 1 0 $row_p
set sd_via {+1 100}
mos M1 pfet_01v8_lvt 8 0.35 0 $row_p right
set sd_via 1
mos M6 pfet_01v8 0.42 0.5 0 $row_p
mos DP2 pfet_01v8 0.42 0.15 50 $row_p
set sd_via 100
set right [columns {{DN1} {M5 DP1} {M3 M4} {M2 M1} {M8} {M7 M6} {DN2 DP2}}]

set top [expr {[row_top {DP1 M4 M8 M1 M6 DP2}] + 0.6}]
tracks top $top 0.7 {skew}
set rail(top) [expr {$top + 0.7}]
tracks pfet_end [expr {$dev(M1,s0) + 0.17}] 0 {out}

foreach name {DN1 DN2 DP1 DP2} {
    dummy $name
}
foreach name {M1 M2 M3 M4 M5 M6 M7} {
    ring $name
}
ring M8 top skew

sd_jump M5 left middle gate
sd_rail M5 right
gate M5 off
sd_jump M3 left middle gate
sd M3 right bottom out
gate M3 pre
sd M2 left bottom out
sd_rail M2 right
gate M2 gate
sd M7 left bottom skew
sd_rail M7 right
gate M7 pre_b
sd_jump M4 left middle gate
sd M4 right pfet_end out
gate M4 pre_b
sd M1 left pfet_end out
sd_rail M1 right
gate M1 gate
sd M8 left top skew
sd M8 right top skew
gate M8 gate
sd_rail M6 left
sd M6 right top skew
gate M6 pre_b

set x [expr {($dev(M3,right) + $dev(M2,left)) / 2.0}]
jumper out $x {bottom pfet_end}
set x_skew [expr {$dev(M7,x) + max($dev(M7,width), $dev(M6,width)) / 2.0 + $gap / 2.0}]
jumper skew $x_skew {bottom top}

set left [coupling 16]
rails $left $right
draw_tracks
pin_rail vdda top $left
pin_rail vss bottom $left
pin_track out bottom out $x
pin_track pre middle pre $dev(M3,x)
pin_track pre_b middle pre_b $dev(M4,x)
pin_track off middle off $dev(M5,x)
select top cell
gds write $out_dir/rx_amp_stage1.gds

quit -noprompt
