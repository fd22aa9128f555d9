# Run in batch: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl
# Writes build/layout/vco_core.gds. Coordinates are in um, with x = 0 on the tank axis and y = 0 on the top edge.

# HELPERS

proc rect {layer x0 y0 x1 y1} {
    set xa [expr {min($x0, $x1)}]
    set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]
    set yb [expr {max($y0, $y1)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# One named wire. The name only documents the drawing.
proc wire {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
}

# One named via with its landing pads. dir v stretches the pads along y, h along x.
array set via_size {via1 0.26 via2 0.28 via3 0.32}
array set via_below {via1 m1 via2 m2 via3 m3}
array set via_above {via1 m2 via2 m3 via3 m4}
proc via {name kind x y {dir v}} {
    global via_size via_below via_above
    set half [expr {$via_size($kind) / 2.0}]
    set long [expr {$half + 0.06}]
    if {$dir == "v"} {
        set dx $half
        set dy $long
    } elseif {$dir == "h"} {
        set dx $long
        set dy $half
    } else {
        set dx $long
        set dy $long
    }
    rect $via_below($kind) [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect $via_above($kind) [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# m2 up to m4 at one point, with an m3 landing large enough for its minimum area
proc stack {name x y} {
    via $name.v2 via2 $x $y s
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via $name.v3 via3 $x $y s
}

proc device {type args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc label_port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# DEVICES
# Multi-finger sizes give w per finger: the schematic's w is the total.
# Source and drain metal1 cover only the end of each strip that carries its via1, so the
# strips of the two nets do not run side by side, which takes about 50 fF off each tank node.

set dev_pair   [device pfet_01v8 w 5 l 0.15 nf 6 viasrc -30 viadrn +30]
set dev_nmos   [device nfet_01v8_lvt w 4 l 0.22 nf 2 viasrc -40 viadrn +40]
set dev_var    [device pfet_01v8 w 3 l 0.5 nf 1 viasrc 30 viadrn 30]
set dev_tail   [device pfet_01v8 w 4 l 0.5 nf 16]
set dev_switch [device nfet_01v8 w 6 l 0.15 nf 1]
set dev_down   [device nfet_01v8 w 0.42 l 0.5 nf 1]
set dev_up     [device pfet_01v8 w 0.42 l 1 nf 1]
set dev_bank   [device cap_mim_m3_1 w 3.45 l 3.45]
set dev_ctail  [device cap_mim_m3_1 w 30 l 30]
set dev_bias   [device nfet_01v8 w 2 l 1 nf 1]
set dev_mirror [device nfet_01v8 w 2 l 1 nf 5]
set dev_enable [device nfet_01v8 w 2 l 0.15 nf 2]
set dev_off    [device pfet_01v8 w 1 l 0.15 nf 1]

# PAIR UNIT
# pfet 6 x 5 / 0.15. The three inner strips are the drain, the four outer ones the source,
# tied to the n-well ring. Gate contacts alternate top and bottom and are joined on the left.

cellname create vco_pair_unit
load vco_pair_unit
place $dev_pair 0 0
wire ring_top li -1.525 2.45 -1.355 3.33
wire ring_bottom li 1.355 -3.33 1.525 -2.45
wire gate_top m1 -1.95 2.69 1.345 2.95
wire gate_bottom m1 -1.95 -2.95 0.865 -2.69
wire gate_side m1 -1.95 -2.95 -1.80 2.95
foreach x {-0.96 0 0.96} { via drain via1 $x 1.0 }
foreach x {-1.44 -0.48 0.48 1.44} { via source via1 $x -1.0 }
via gate via1 -1.3 2.82 h

# NMOS UNIT
# nfet_01v8_lvt 2 x 4 / 0.22, drain on the middle strip. The longer gate moves the source
# contacts out to x = 0.51 um.

cellname create vco_nmos_unit
load vco_nmos_unit
place $dev_nmos 0 0
wire ring_top li -0.595 1.95 -0.425 2.78
wire ring_bottom li 0.425 -2.78 0.595 -1.95
wire gate_top m1 -1.0 2.145 0.4 2.405
wire gate_bottom m1 -1.0 -2.405 -0.11 -2.145
wire gate_side m1 -1.0 -2.405 -0.85 2.405
via drain via1 0 0.9
foreach x {-0.51 0.51} { via source via1 $x -0.9 }
via gate via1 -0.55 2.275 h

# CAPACITOR UNIT
# pfet 3 / 0.5 with source, drain and n-well on one net; the varactors and the fixed capacitors

cellname create vco_cap_unit
load vco_cap_unit
place $dev_var 0 0
wire ring_left li -0.9 -0.3 -0.4 0.3
wire ring_right li 0.4 -0.3 0.9 0.3
foreach x {-0.395 0.395} { via body via1 $x 0 }
via gate via1 0 1.82 h

# TAIL UNIT
# pfet 16 x 4 / 0.5, odd strips on the drain; only the top gate contacts are joined

proc tail_unit {name diode} {
    global dev_tail
    cellname create $name
    load $name
    place $dev_tail 0 0
    wire ring_left li -6.85 -0.3 -6.3 0.3
    wire ring_right li 6.3 -0.3 6.85 0.3
    wire gate_bar m1 -6.2 2.19 6.2 2.45
    for {set k 0} {$k <= 16} {incr k} {
        set x [expr {-6.32 + 0.79 * $k}]
        if {$k % 2} {
            via drain via1 $x 0.9
        } else {
            via source via1 $x -0.9
        }
    }
    via gate via1 0 2.32 h
    if {$diode} {
        wire drain m2 -5.7 0.75 5.7 1.05
        via diode_drain via2 -3.0 0.9 s
        via diode_gate via2 -3.0 2.32 s
        wire diode m3 -3.2 0.9 -2.8 2.32
    }
}
tail_unit vco_tail_unit 0
tail_unit vco_diode_unit 1

# BAND UNIT
# Two MIMs on outp and outn with the series switch between their bottom plates, and a
# pull-down and a pull-up on each plate. The right half mirrors the left.

cellname create vco_bank_unit
load vco_bank_unit
place $dev_switch 0 0
place $dev_bank -11.7 0
place $dev_bank 11.7 0 h
place $dev_up -6.6 0
place $dev_up 6.6 0 h
place $dev_down -3.0 0
place $dev_down 3.0 0 h
foreach side {-1 1} {
    set s $side
    # plate, switch, pull-down and pull-up
    wire plate m3 [expr {$s * 9.6}] -1.2 [expr {$s * 1.3}] -0.8
    wire switch_stub m1 [expr {$s * 1.5}] -1.15 [expr {$s * 0.105}] -0.85
    via switch.v1 via1 [expr {$s * 1.3}] -1.0 s
    via switch.v2 via2 [expr {$s * 1.3}] -1.0 s
    foreach x {5.955 2.605} {
        via plate.v1 via1 [expr {$s * $x}] 0
        wire plate_stub m2 [expr {$s * $x - 0.13}] -1.0 [expr {$s * $x + 0.13}] 0
        via plate.v2 via2 [expr {$s * $x}] -1.0 s
    }
    # ground
    wire down_ring li [expr {$s * 3.95}] -0.23 [expr {$s * 3.4}] 0.23
    via ground.v1 via1 [expr {$s * 3.395}] 0
    wire ground_stub m2 [expr {$s * 3.395 - 0.13}] -3.5 [expr {$s * 3.395 + 0.13}] 0
    via ground.v2 via2 [expr {$s * 3.395}] -3.5 s
    wire ground m3 [expr {$s * 3.2}] -3.7 [expr {$s * 25.0}] -3.3
    # supply
    wire up_ring li [expr {$s * 7.85}] -0.23 [expr {$s * 7.25}] 0.23
    via supply.v1 via1 [expr {$s * 7.245}] 0
    wire supply_stub m2 [expr {$s * 7.245 - 0.13}] 0 [expr {$s * 7.245 + 0.13}] 3.3
    via supply.v2 via2 [expr {$s * 7.245}] 3.3 s
    wire supply m3 [expr {$s * 7.05}] 3.1 [expr {$s * 27.5}] 3.5
    # select
    foreach {x y} {6.6 0.53 3.0 0.485} {
        via select.v1 via1 [expr {$s * $x}] $y h
        wire select_stub m2 [expr {$s * $x - 0.13}] $y [expr {$s * $x + 0.13}] 4.3
        via select.v2 via2 [expr {$s * $x}] 4.3 s
    }
    # plate on the tank spine
    wire tank m4 [expr {$s * 13.5}] -0.4 [expr {$s * 22.0}] 0.4
}
via select.v1 via1 0 3.275 h
wire switch_gate_bottom m1 -0.35 -3.39 0.35 -3.16
wire select_stub m2 -0.13 3.275 0.13 4.3
via select.v2 via2 0 4.3 s
wire select m3 -6.8 4.1 6.8 4.5

# TOP CELL

cellname create vco_core
load vco_core

set tank_x 22.0
set tail_x 24.5
set supply_x 27.0
set ground_x 29.5
set edge_x 31.0

# VARACTORS
# Left eight on outp, right eight on outn; wells and bodies on vctrl.

set y -4.0
for {set j 0} {$j < 16} {incr j} {
    place vco_cap_unit [expr {-18.45 + 2.46 * $j}] $y
}
wire var_gate_p m2 [expr {-$tank_x}] [expr {$y + 1.6}] -0.4 [expr {$y + 2.04}]
wire var_gate_n m2 0.4 [expr {$y + 1.6}] $tank_x [expr {$y + 2.04}]
stack var_gate_p [expr {-$tank_x}] [expr {$y + 1.82}]
stack var_gate_n $tank_x [expr {$y + 1.82}]
wire var_body m2 [expr {-$tail_x}] [expr {$y - 0.22}] $tail_x [expr {$y + 0.22}]
foreach s {-1 1} {
    via var_body.v2 via2 [expr {$s * $tail_x}] $y s
    wire vctrl m3 [expr {$s * $tail_x - 0.4}] $y [expr {$s * $tail_x + 0.4}] 0
}

# FIXED CAPACITORS
# One row, wells and bodies on vss

set pad_rows {-10.695 3}
foreach {y count} $pad_rows {
    for {set j 0} {$j < $count} {incr j} {
        place vco_cap_unit [expr {-1.23 - 2.46 * $j}] $y
        place vco_cap_unit [expr {1.23 + 2.46 * $j}] $y
    }
    wire pad_gate_p m2 [expr {-$tank_x}] [expr {$y + 1.6}] -0.4 [expr {$y + 2.04}]
    wire pad_gate_n m2 0.4 [expr {$y + 1.6}] $tank_x [expr {$y + 2.04}]
    stack pad_gate_p [expr {-$tank_x}] [expr {$y + 1.82}]
    stack pad_gate_n $tank_x [expr {$y + 1.82}]
    wire pad_body m2 [expr {-$ground_x}] [expr {$y - 0.22}] $ground_x [expr {$y + 0.22}]
}

# NMOS PAIR
# One row each, drain to its own side and gate across to the other

foreach {y orient drain_side} {-22.995 0 -1 -29.485 h 1} {
    place vco_nmos_unit 0 $y $orient
    set s $drain_side
    wire nmos_drain m2 [expr {$s * $tank_x}] [expr {$y + 0.68}] [expr {-$s * 1.26}] [expr {$y + 1.12}]
    stack nmos_drain [expr {$s * $tank_x}] [expr {$y + 0.9}]
    wire nmos_gate m2 [expr {-$s * $tank_x}] [expr {$y + 2.055}] [expr {$s * 1.26}] [expr {$y + 2.495}]
    stack nmos_gate [expr {-$s * $tank_x}] [expr {$y + 2.275}]
    wire nmos_source m2 [expr {-$ground_x}] [expr {$y - 1.12}] $ground_x [expr {$y - 0.68}]
}

# BAND BANK
# Eight, four, two and one units from the top. Each select runs up a pair of buses at +x and -x
# to the edge, so that outp and outn see the same band wiring.

set bank_top -38.6
set bank_pitch 9.2
set band_x {3 0.5 2 1.5 1 2.5 0 3.5}
set units {3 3 3 3 3 3 3 3 2 2 2 2 1 1 0}
set index 0
foreach bit $units {
    set y [expr {$bank_top - $bank_pitch * $index}]
    place vco_bank_unit 0 $y
    foreach s {-1 1} {
        via band$bit.v3 via3 [expr {$s * [dict get $band_x $bit]}] [expr {$y + 4.3}] s
    }
    set bottom($bit) [expr {$y + 4.0}]
    incr index
}
foreach bit {3 2 1 0} {
    foreach s {-1 1} {
        set x [expr {$s * [dict get $band_x $bit]}]
        wire band$bit m4 [expr {$x - 0.3}] $bottom($bit) [expr {$x + 0.3}] 0
    }
}

# PMOS PAIR
# Rows xp1, xp2, xp2, xp1 from the top. Each drain track runs to its own side and each gate track across.

set pair_rows {-176.495 0 -183.685 h -190.875 h -198.065 0}
set pair_count 7
set pair_left [expr {-2.275 * ($pair_count - 1)}]
set pair_end [expr {2.3 - $pair_left}]
foreach {y orient} $pair_rows {
    set s [expr {$orient == "h" ? 1 : -1}]
    for {set j 0} {$j < $pair_count} {incr j} {
        place vco_pair_unit [expr {$pair_left + 4.55 * $j}] $y $orient
    }
    wire pair_drain m2 [expr {$s * $tank_x}] [expr {$y + 0.78}] [expr {-$s * $pair_end}] [expr {$y + 1.22}]
    stack pair_drain [expr {$s * $tank_x}] [expr {$y + 1.0}]
    wire pair_gate m2 [expr {-$s * $tank_x}] [expr {$y + 2.6}] [expr {$s * $pair_end}] [expr {$y + 3.04}]
    stack pair_gate [expr {-$s * $tank_x}] [expr {$y + 2.82}]
    wire pair_source m2 [expr {-$tail_x}] [expr {$y - 1.22}] $tail_x [expr {$y - 0.78}]
    foreach side {-1 1} { via pair_source.v2 via2 [expr {$side * $tail_x}] [expr {$y - 1.0}] s }
}

# TANK SPINES
# The coil's ports sit on the top edge at a 44 um pitch.

wire outp m4 [expr {-$tank_x - 0.5}] -198.5 [expr {-$tank_x + 0.5}] 0
wire outn m4 [expr {$tank_x - 0.5}] -198.5 [expr {$tank_x + 0.5}] 0

# TAIL UNITS
# Six rows of three; the diode xpdio takes the middle of the third row.

set tail_top -206.755
for {set row 0} {$row < 6} {incr row} {
    set y [expr {$tail_top - 6.19 * $row}]
    foreach x {-14.31 0 14.31} {
        if {$row == 2 && $x == 0} {
            place vco_diode_unit $x $y
        } else {
            place vco_tail_unit $x $y
        }
    }
    if {$row == 2} {
        wire tail_drain m2 [expr {-$tail_x}] [expr {$y + 0.68}] -8.6 [expr {$y + 1.12}]
        wire tail_drain m2 8.6 [expr {$y + 0.68}] $tail_x [expr {$y + 1.12}]
    } else {
        wire tail_drain m2 [expr {-$tail_x}] [expr {$y + 0.68}] $tail_x [expr {$y + 1.12}]
    }
    wire tail_source m2 [expr {-$supply_x}] [expr {$y - 1.12}] $supply_x [expr {$y - 0.68}]
    wire tail_gate m2 -21.0 [expr {$y + 2.1}] 21.0 [expr {$y + 2.54}]
    via tail_gate.v2 via2 4.0 [expr {$y + 2.32}] s
    foreach side {-1 1} {
        via tail_drain.v2 via2 [expr {$side * $tail_x}] [expr {$y + 0.9}] s
        via tail_source.v2 via2 [expr {$side * $supply_x}] [expr {$y - 0.9}] s
    }
}

# BIAS ROW
# xmirror_2, xbias, xmirror, xenable and xoff from the left, and the second diode xpdio_2 on the right

set y -244.8
place $dev_bias -12.0 $y
place $dev_mirror -5.0 $y
place $dev_enable 2.5 $y
place $dev_off 6.5 $y
place $dev_mirror -20.0 $y
place vco_diode_unit 16.5 [expr {$y - 1.1}]

wire bias_diode m1 -12.76 [expr {$y + 0.9}] -12.4 [expr {$y + 1.39}]
wire bias_ring li -11.35 [expr {$y - 0.3}] -10.8 [expr {$y + 0.3}]
wire mirror_ring li -8.8 [expr {$y - 0.3}] -8.2 [expr {$y + 0.3}]
wire mirror_gate m1 -8.06 [expr {$y + 1.145}] -1.94 [expr {$y + 1.405}]
wire mirror_ring li -23.8 [expr {$y - 0.3}] -23.2 [expr {$y + 0.3}]
wire mirror_gate m1 -23.06 [expr {$y + 1.145}] -16.94 [expr {$y + 1.405}]
wire enable_gate_top m1 1.5 [expr {$y + 1.145}] 2.885 [expr {$y + 1.405}]
wire enable_gate_bottom m1 1.5 [expr {$y - 1.405}] 2.405 [expr {$y - 1.145}]
wire enable_gate_side m1 1.5 [expr {$y - 1.405}] 1.65 [expr {$y + 1.405}]
wire off_gate_bottom m1 6.15 [expr {$y - 0.935}] 6.85 [expr {$y - 0.705}]
wire off_ring li 6.75 [expr {$y - 0.3}] 7.25 [expr {$y + 0.3}]

# ib_vco
via ib_vco.v1 via1 -12.0 [expr {$y + 1.275}] h
via ib_vco.v1 via1 -7.5 [expr {$y + 1.275}] h
via ib_vco.v1 via1 -22.5 [expr {$y + 1.275}] h
wire ib_vco m2 -22.7 [expr {$y + 1.145}] -7.3 [expr {$y + 1.405}]
stack ib_vco -13.5 [expr {$y + 1.275}]
wire ib_vco m4 [expr {-$edge_x}] [expr {$y + 0.975}] -13.3 [expr {$y + 1.575}]

# mir
foreach x {-6.935 -4.355 -1.775 2.02 2.98} { via mir.v1 via1 $x [expr {$y + 0.45}] }
foreach x {-21.935 -19.355 -16.775} { via mir.v1 via1 $x [expr {$y + 0.45}] }
wire mir m2 -22.1 [expr {$y + 0.25}] 3.15 [expr {$y + 0.65}]

# vss
foreach x {-23.225 -20.645 -18.065 -11.355 -8.225 -5.645 -3.065} { via bias_vss.v1 via1 $x [expr {$y - 0.45}] }
wire bias_vss m2 [expr {-$ground_x}] [expr {$y - 0.65}] -2.9 [expr {$y - 0.25}]

# pdio
via pdio.v1 via1 2.5 [expr {$y - 0.45}]
via pdio.v1 via1 6.28 [expr {$y - 0.3}]
wire pdio m2 2.3 [expr {$y - 0.65}] 6.41 [expr {$y - 0.25}]
via pdio.v2 via2 4.0 [expr {$y - 0.45}] s
wire pdio m3 3.8 [expr {$y - 0.45}] 4.2 [expr {$tail_top + 2.32}]
wire pdio m3 3.8 [expr {$y - 0.4}] 11.7 $y
via pdio.v2 via2 11.5 [expr {$y - 0.2}] s
wire pdio m2 13.1 [expr {$y + 1.0}] 16.9 [expr {$y + 1.44}]

# en
via en.v1 via1 1.9 [expr {$y + 1.275}] h
via en.v1 via1 6.5 [expr {$y + 0.82}] h
wire en m2 1.7 [expr {$y + 1.145}] 6.63 [expr {$y + 1.405}]
wire en m2 6.37 [expr {$y + 0.69}] 6.63 [expr {$y + 1.405}]
stack en 1.0 [expr {$y + 1.275}]
wire en m2 0.8 [expr {$y + 1.145}] 1.9 [expr {$y + 1.405}]
wire en m4 0.7 [expr {$y - 1.9}] 1.3 [expr {$y + 1.575}]
wire en m4 [expr {-$edge_x}] [expr {$y - 1.9}] 1.3 [expr {$y - 1.3}]

# vdd
# xoff and xpdio_2 share one track to a stub below the right vdd spine.
via off_vdd.v1 via1 6.72 $y
wire off_vdd m2 6.59 [expr {$y - 2.2}] 6.85 $y
wire off_vdd m2 6.59 [expr {$y - 2.2}] [expr {$supply_x + 0.2}] [expr {$y - 1.8}]
via off_vdd.v2 via2 $supply_x [expr {$y - 2.0}] s
wire vdd m3 [expr {$supply_x - 0.5}] [expr {$y - 2.4}] [expr {$supply_x + 0.5}] -245.2

# TAIL CAPACITOR
# Top plate on the tail spine, bottom plate on vss

set y -264.0
place $dev_ctail 0 $y
wire ctail_top m4 [expr {-$tail_x}] [expr {$y - 0.5}] -15.3 [expr {$y + 0.5}]
via ctail_top.v3 via3 [expr {-$tail_x}] $y s
via ctail_bottom.v2 via2 15.65 $y s
wire ctail_bottom m2 15.5 [expr {$y - 0.3}] $ground_x [expr {$y + 0.3}]

# SPINES

foreach s {-1 1} {
    wire tail m3 [expr {$s * $tail_x - 0.4}] -264.5 [expr {$s * $tail_x + 0.4}] -175.0
    wire vdd m3 [expr {$s * $supply_x - 0.5}] -245.2 [expr {$s * $supply_x + 0.5}] -34.0
    wire vss m2 [expr {$s * $ground_x - 0.5}] -264.5 [expr {$s * $ground_x + 0.5}] -8.0
    # The bank's ground track drops to m2 ahead of the vdd spine.
    for {set index 0} {$index < 15} {incr index} {
        set y [expr {$bank_top - $bank_pitch * $index}]
        via bank_vss.v2 via2 [expr {$s * 25.0}] [expr {$y - 3.5}] s
        wire bank_vss m2 [expr {$s * 25.0}] [expr {$y - 3.7}] [expr {$s * $ground_x}] [expr {$y - 3.3}]
        via bank_vdd.v2 via2 [expr {$s * $supply_x}] [expr {$y + 3.3}] s
    }
}

# PORTS

label_port outp m4 [expr {-$tank_x}] -0.5
label_port outn m4 $tank_x -0.5
label_port vctrl m3 [expr {-$tail_x}] -0.5
foreach bit {3 2 1 0} { label_port band$bit m4 [expr {-[dict get $band_x $bit]}] -0.5 }
label_port ib_vco m4 [expr {-$edge_x + 0.3}] [expr {-244.8 + 1.275}]
label_port en m4 [expr {-$edge_x + 0.3}] [expr {-244.8 - 1.6}]
label_port vdd m3 [expr {-$supply_x}] -245.0
label_port vss m2 [expr {-$ground_x}] -264.3

# OUTPUT

select top cell
file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
