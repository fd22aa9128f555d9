# Run in batch: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl
# Writes build/layout/vco_core.gds. Coordinates are in um, with x = 0 on the tank axis and y = 0 on the top edge.

# Side of the trim MIMs xcfp and xcfn, re-trimmed after extraction
set trim_side 5.25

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

# Inner nets keep these names in the extracted netlist.
proc label_net {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# DEVICES
# Multi-finger sizes give w per finger: the schematic's w is the total.
# Source and drain metal1 cover only the end of each strip that carries its via1, so the
# strips of the two nets do not run side by side, which takes about 50 fF off each tank node.

set dev_pair   [device pfet_01v8 w 5 l 0.15 nf 6 viasrc -30 viadrn +30]
set dev_nmos   [device nfet_01v8_lvt w 4 l 0.22 nf 4 viasrc -40 viadrn +40]
set dev_var    [device pfet_01v8 w 3 l 0.5 nf 1 viasrc 30 viadrn 30]
set dev_tail   [device pfet_01v8 w 4 l 0.5 nf 16]
set dev_switch [device nfet_01v8 w 6 l 0.15 nf 1]
set dev_down   [device nfet_01v8 w 0.42 l 0.5 nf 1]
set dev_up     [device pfet_01v8 w 0.42 l 1 nf 1]
set dev_bank   [device cap_mim_m3_1 w 3.45 l 3.45]
set dev_couple [device cap_mim_m3_1 w 30 l 30]
set dev_trim   [device cap_mim_m3_1 w $trim_side l $trim_side]
set dev_ctail  [device cap_mim_m3_1 w 30 l 30]
set dev_cvb    [device cap_mim_m3_1 w 20 l 20]
set dev_gate_r [device res_xhigh_po_0p35 l 1.2]
set dev_filter [device res_xhigh_po_0p35 l 35]
set dev_bias   [device nfet_01v8 w 2 l 1 nf 1]
set dev_mirror [device nfet_01v8 w 2 l 1 nf 5]
set dev_enable [device nfet_01v8 w 2 l 0.15 nf 2]
set dev_off    [device pfet_01v8 w 1 l 0.15 nf 1]
set dev_bypass [device nfet_01v8 w 2 l 0.15 nf 1]
set dev_vbres  [device res_xhigh_po_0p69 l 3.4]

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
# nfet_01v8_lvt 4 x 4 / 0.22, drains on the second and fourth strips. The outer source strips
# reach the ring at opposite corners, clear of the gate contacts.

cellname create vco_nmos_unit
load vco_nmos_unit
place $dev_nmos 0 0
wire ring_top li -1.105 1.95 -0.935 2.78
wire ring_bottom li 0.935 -2.78 1.105 -1.95
wire gate_top m1 -1.5 2.145 0.91 2.405
wire gate_bottom m1 -1.5 -2.405 0.40 -2.145
wire gate_side m1 -1.5 -2.405 -1.35 2.405
foreach x {-0.51 0.51} { via drain via1 $x 0.9 }
foreach x {-1.02 0 1.02} { via source via1 $x -0.9 }
via gate via1 -1.0 2.275 h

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
set vb_x 38.7
set edge_x 39.2
set right_x 37.2

# Rows from the top edge down
set var_y -4.0
set track_y -10.6
set couple_y -30.83
set pad_top -49.4
set pad_pitch 5.19
set pad_rows 5
set trim_y [expr {$pad_top - ($pad_rows - 1) * $pad_pitch - 0.35 - $trim_side / 2.0}]
set nmos_top [expr {$trim_y - $trim_side / 2.0 - 4.3}]
set nmos_rows [list $nmos_top 0 -1 [expr {$nmos_top - 6.49}] h 1]
set bank_top [expr {$nmos_top - 15.605}]
set bank_pitch 9.2
set pair_top [expr {$bank_top - 14 * $bank_pitch - 9.095}]
set pair_rows [list $pair_top 0 [expr {$pair_top - 7.19}] h]
set tail_top [expr {$pair_top - 15.88}]
set tail_pitch 6.19
set bias_y [expr {$tail_top - 5 * $tail_pitch - 7.095}]
set bypass_y [expr {$bias_y - 4.52}]
set filter_y [expr {$bias_y - 8.0}]
set store_y [expr {$filter_y - 19.0}]
set vb_row_y [expr {$store_y - 22.0}]
set cvb_y [expr {$store_y - 26.6}]
set gate_y [expr {$var_y + 1.82}]
set track_gate_y [expr {$track_y + 1.82}]

# VARACTORS
# Left nine on vgp, right nine on vgn; wells and bodies on vctrl.

for {set j 0} {$j < 18} {incr j} {
    place vco_cap_unit [expr {-20.91 + 2.46 * $j}] $var_y
}
wire var_body m2 [expr {-$tail_x}] [expr {$var_y - 0.22}] $tail_x [expr {$var_y + 0.22}]
foreach s {-1 1} {
    via var_body.v2 via2 [expr {$s * $tail_x}] $var_y s
    wire vctrl m3 [expr {$s * $tail_x - 0.4}] $var_y [expr {$s * $tail_x + 0.4}] 0
}

# VARACTOR GATES
# Each gate track runs out past the spine to its bias resistor and drops to the top plate of
# its coupling MIM, whose bottom plate carries the tank spine over its 30 um.

foreach s {-1 1} {
    set gate [expr {$s < 0 ? "vgp" : "vgn"}]
    wire $gate m2 [expr {$s * 0.4}] [expr {$gate_y - 0.22}] [expr {$s * 28.4}] [expr {$gate_y + 0.22}]
    place $dev_gate_r [expr {$s * 30.35}] $gate_y 90
    via $gate.v1 via1 [expr {$s * 28.2}] $gate_y h
    stack $gate [expr {$s * 26.8}] $gate_y
    wire $gate m4 [expr {$s * 26.8 - 0.3}] [expr {$gate_y + 0.3}] [expr {$s * 26.8 + 0.3}] [expr {$couple_y + 15.3}]
    place $dev_couple [expr {$s * $tank_x}] $couple_y 90
    # spine onto the bottom plate
    set y [expr {$couple_y + 15.73 + 1.4}]
    wire tank m3 [expr {$s * $tank_x - 0.5}] [expr {$couple_y + 15.73}] [expr {$s * $tank_x + 0.5}] [expr {$y + 0.22}]
    foreach dx {-0.26 0.26} { via tank.v3 via3 [expr {$s * $tank_x + $dx}] $y s }
    # bias, joined across the top edge
    via vb.v1 via1 [expr {$s * 32.0}] $gate_y h
    wire vb m2 [expr {$s * 32.2}] [expr {$gate_y - 0.2}] [expr {$s * 31.8}] -0.7
}
wire vb m2 -32.2 -1.1 32.2 -0.7
wire vb m2 [expr {-$vb_x - 0.2}] [expr {$gate_y - 0.2}] -31.8 [expr {$gate_y + 0.2}]
via vb.v2 via2 [expr {-$vb_x}] $gate_y s

# TRACKING VARACTORS
# One row under the varactors, its n-well 1.4 um clear of theirs. The left half has its gates on
# vgp and the right half on vgn, each track reaching the gate drop beside its coupling MIM.
# vtrack runs along the body track to the right edge.

set track_count 9
set track_left [expr {-2.46 * ($track_count - 0.5)}]
for {set j 0} {$j < 2 * $track_count} {incr j} {
    place vco_cap_unit [expr {$track_left + 2.46 * $j}] $track_y
}
wire vtrack m2 [expr {$track_left - 0.6}] [expr {$track_y - 0.22}] $right_x [expr {$track_y + 0.22}]
foreach s {-1 1} {
    set gate [expr {$s < 0 ? "vgp" : "vgn"}]
    wire $gate m2 [expr {$s * 0.4}] [expr {$track_gate_y - 0.22}] [expr {$s * 27.1}] [expr {$track_gate_y + 0.22}]
    stack $gate [expr {$s * 26.8}] $track_gate_y
}

# FIXED CAPACITORS
# Five rows of seven units a side, abutted, wells and bodies on vss

for {set row 0} {$row < $pad_rows} {incr row} {
    set y [expr {$pad_top - $pad_pitch * $row}]
    for {set j 0} {$j < 7} {incr j} {
        place vco_cap_unit [expr {-1.23 - 2.46 * $j}] $y
        place vco_cap_unit [expr {1.23 + 2.46 * $j}] $y
    }
    wire pad_gate_p m2 [expr {-$tank_x}] [expr {$y + 1.6}] -0.4 [expr {$y + 2.04}]
    wire pad_gate_n m2 0.4 [expr {$y + 1.6}] $tank_x [expr {$y + 2.04}]
    stack pad_gate_p [expr {-$tank_x}] [expr {$y + 1.82}]
    stack pad_gate_n $tank_x [expr {$y + 1.82}]
    wire pad_body m2 [expr {-$ground_x}] [expr {$y - 0.22}] $ground_x [expr {$y + 0.22}]
}

# TRIM CAPACITORS
# Centred on the spines, which join their top plates. The bottom plates reach vss from the outer strip.

set trim_offset [expr {$trim_side / 2.0 + 1.4}]
place $dev_trim [expr {-$tank_x - 0.73}] $trim_y h
place $dev_trim [expr {$tank_x + 0.73}] $trim_y
foreach s {-1 1} {
    set x [expr {$s * ($tank_x + $trim_offset)}]
    via trim_vss.v2 via2 $x $trim_y s
    wire trim_vss m2 $x [expr {$trim_y - 0.3}] [expr {$s * $ground_x}] [expr {$trim_y + 0.3}]
}

# NMOS PAIR
# One row each, drain to its own side and gate across to the other

foreach {y orient drain_side} $nmos_rows {
    place vco_nmos_unit 0 $y $orient
    set s $drain_side
    wire nmos_drain m2 [expr {$s * $tank_x}] [expr {$y + 0.68}] [expr {-$s * 0.8}] [expr {$y + 1.12}]
    stack nmos_drain [expr {$s * $tank_x}] [expr {$y + 0.9}]
    wire nmos_gate m2 [expr {-$s * $tank_x}] [expr {$y + 2.055}] [expr {$s * 1.3}] [expr {$y + 2.495}]
    stack nmos_gate [expr {-$s * $tank_x}] [expr {$y + 2.275}]
    wire nmos_source m2 [expr {-$ground_x}] [expr {$y - 1.12}] $ground_x [expr {$y - 0.68}]
}

# BAND BANK
# Eight, four, two and one units from the top. Each select runs up a pair of buses at +x and -x
# to the edge, so that outp and outn see the same band wiring.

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
# xp1 over xp2, three units each. Each drain track runs to its own side and each gate track across.

set pair_count 3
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
set pair_bottom [expr {[lindex $pair_rows end-1] - 0.435}]

# TANK SPINES
# The coil's ports sit on the top edge at a 44 um pitch. Each spine stops above its coupling
# MIM and goes on from the strip along the MIM's bottom edge.

foreach s {-1 1} {
    set net [expr {$s < 0 ? "outp" : "outn"}]
    wire $net m4 [expr {$s * $tank_x - 0.5}] [expr {$couple_y + 15.73 + 1.18}] [expr {$s * $tank_x + 0.5}] 0
    wire $net m4 [expr {$s * $tank_x - 0.5}] $pair_bottom [expr {$s * $tank_x + 0.5}] [expr {$couple_y - 15.43}]
}

# TAIL UNITS
# Six rows of three; the diode xpdio takes the middle of the third row. The tail gates meet on
# tracks at x = -19 and +19 um, clear of the diode's gate, which pdio reaches at x = 4 um.

set tail_gate_x 19.0
for {set row 0} {$row < 6} {incr row} {
    set y [expr {$tail_top - $tail_pitch * $row}]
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
        wire tail_gate m2 -21.0 [expr {$y + 2.1}] -7.6 [expr {$y + 2.54}]
        wire tail_gate m2 7.6 [expr {$y + 2.1}] 21.0 [expr {$y + 2.54}]
        wire pdio m2 -3.4 [expr {$y + 2.1}] 4.4 [expr {$y + 2.54}]
        via pdio.v2 via2 4.0 [expr {$y + 2.32}] s
        set diode_gate_y [expr {$y + 2.32}]
    } else {
        wire tail_drain m2 [expr {-$tail_x}] [expr {$y + 0.68}] $tail_x [expr {$y + 1.12}]
        wire tail_gate m2 -21.0 [expr {$y + 2.1}] 21.0 [expr {$y + 2.54}]
    }
    wire tail_source m2 [expr {-$supply_x}] [expr {$y - 1.12}] $supply_x [expr {$y - 0.68}]
    foreach side {-1 1} {
        via tail_gate.v2 via2 [expr {$side * $tail_gate_x}] [expr {$y + 2.32}] s
        via tail_drain.v2 via2 [expr {$side * $tail_x}] [expr {$y + 0.9}] s
        via tail_source.v2 via2 [expr {$side * $supply_x}] [expr {$y - 0.9}] s
    }
    set tail_bottom $y
}
wire tail_gate m3 [expr {$tail_gate_x - 0.2}] [expr {$tail_bottom + 2.32}] [expr {$tail_gate_x + 0.2}] [expr {$tail_top + 2.32}]
wire tail_gate m3 [expr {-$tail_gate_x - 0.2}] $filter_y [expr {-$tail_gate_x + 0.2}] [expr {$tail_top + 2.32}]

# BIAS ROW
# xmirror_2, xbias, xmirror, xenable and xoff from the left, and the second diode xpdio_2 on the right

set y $bias_y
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
# One track at x = 4 um joins the diodes, xenable, xoff, xbypass and the filter.
via pdio.v1 via1 2.5 [expr {$y - 0.45}]
via pdio.v1 via1 6.28 [expr {$y - 0.3}]
wire pdio m2 2.3 [expr {$y - 0.65}] 6.41 [expr {$y - 0.25}]
via pdio.v2 via2 4.0 [expr {$y - 0.45}] s
wire pdio m3 3.8 [expr {$bypass_y + 0.3}] 4.2 $diode_gate_y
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

# TAIL FILTER
# xbypass sits between the bias row and xfilter, drain on the pdio track and source on the
# left tail-gate track. Its gate runs out to the fast pin below en.

set y $bypass_y
place $dev_bypass 0 $y
via bypass_drain.v1 via1 0.22 [expr {$y + 0.5}]
wire pdio m2 0.09 [expr {$y + 0.3}] 4.2 [expr {$y + 0.7}]
via bypass_drain.v2 via2 4.0 [expr {$y + 0.5}] s
via bypass_source.v1 via1 -0.22 [expr {$y - 0.5}]
wire tail_gate m2 [expr {-$tail_gate_x - 0.2}] [expr {$y - 0.7}] -0.09 [expr {$y - 0.3}]
via bypass_source.v2 via2 [expr {-$tail_gate_x}] [expr {$y - 0.5}] s
wire bypass_gate_bottom m1 -0.35 [expr {$y - 1.39}] 0.35 [expr {$y - 1.16}]
via fast.v1 via1 0 [expr {$y + 1.275}] h
wire fast m2 -2.2 [expr {$y + 1.145}] 0.19 [expr {$y + 1.405}]
stack fast -2.0 [expr {$y + 1.275}]
wire fast m4 [expr {-$edge_x}] [expr {$y + 0.975}] -1.7 [expr {$y + 1.575}]

# pdio runs on to the right end of the filter, tail_gate drops onto the left end and on to xcfilt.
set y $filter_y
place $dev_filter 0 $y 90
wire pdio m3 3.8 [expr {$bypass_y + 0.3}] [expr {$tail_gate_x + 0.2}] [expr {$bypass_y + 0.7}]
wire pdio m3 [expr {$tail_gate_x - 0.2}] $y [expr {$tail_gate_x + 0.2}] [expr {$bypass_y + 0.7}]
via filter_pdio.v2 via2 $tail_gate_x $y s
via filter_pdio.v1 via1 18.0 $y h
wire pdio m2 18.0 [expr {$y - 0.13}] $tail_gate_x [expr {$y + 0.13}]
stack filter_gate [expr {-$tail_gate_x}] $y
via filter_gate.v1 via1 -18.0 $y h
wire tail_gate m2 [expr {-$tail_gate_x}] [expr {$y - 0.13}] -18.0 [expr {$y + 0.13}]
wire tail_gate m4 [expr {-$tail_gate_x - 0.3}] [expr {$store_y + 14.5}] [expr {-$tail_gate_x + 0.3}] [expr {$y + 0.3}]

# CAPACITORS
# xcfilt on the left, top plate on the tail gates and bottom plate on the left vdd spine.
# xctail on the right, top plate on the tail spine and bottom plate on vss.

set y $store_y
place $dev_ctail -16.6 $y h
place $dev_ctail 16.6 $y
via ctail_top.v3 via3 $tail_x [expr {$filter_y - 2.2}] s
wire ctail_top m4 [expr {$tail_x - 0.3}] [expr {$y + 14.5}] [expr {$tail_x + 0.3}] [expr {$filter_y - 2.0}]
via ctail_bottom.v2 via2 32.27 $y s
wire ctail_bottom m2 [expr {$ground_x - 0.5}] [expr {$y - 0.3}] 32.49 [expr {$y + 0.3}]

# VARACTOR BIAS
# xvbcopy is a tail unit under xcfilt, then xvbres, then xcvb with its strip on the right vss spine.
# vb runs along the row on the drain track and up the left edge to the resistors.

set y $vb_row_y
set x -24.0
place vco_tail_unit $x $y
wire vdd m2 [expr {$x - 6.5}] [expr {$y - 1.12}] [expr {$x + 6.5}] [expr {$y - 0.68}]
via vbcopy_source.v2 via2 [expr {-$supply_x}] [expr {$y - 0.9}] s
wire vdd m3 [expr {-$supply_x - 0.3}] [expr {$y - 1.1}] [expr {-$supply_x + 0.3}] [expr {$store_y - 15.0}]
via vbcopy_gate.v1 via1 -20.0 [expr {$y + 2.32}] h
wire tail_gate m2 -20.13 [expr {$y + 2.32}] -19.87 [expr {$y + 3.5}]
stack vbcopy_gate -20.0 [expr {$y + 3.5}]
wire tail_gate m4 -20.3 [expr {$y + 3.5}] -19.7 [expr {$store_y - 14.5}]

# The resistor hangs below the row, its top contact under the drain track.
set x -9.0
set res_y [expr {$y - 1.8}]
place $dev_vbres $x $res_y
via vbres_top.v1 via1 $x [expr {$y + 0.9}]
via vbres_bottom.v1 via1 $x $cvb_y
wire vss m2 [expr {$x - 0.2}] [expr {$cvb_y - 0.3}] $ground_x [expr {$cvb_y + 0.3}]

wire vb m2 [expr {-$vb_x - 0.2}] [expr {$y + 0.68}] 5.3 [expr {$y + 1.12}]
via vb.v2 via2 [expr {-$vb_x}] [expr {$y + 0.9}] s
stack vb 5.0 [expr {$y + 0.9}]
wire vb m4 4.7 [expr {$y + 0.6}] 10.2 [expr {$y + 1.2}]

place $dev_cvb 20.33 $cvb_y
via cvb_bottom.v2 via2 31.0 $cvb_y s
wire cvb_bottom m2 [expr {$ground_x - 0.5}] [expr {$cvb_y - 0.3}] 31.22 [expr {$cvb_y + 0.3}]

# SPINES

foreach s {-1 1} {
    wire vdd m3 [expr {$s * $supply_x - 0.5}] [expr {$bias_y - 0.4}] [expr {$s * $supply_x + 0.5}] [expr {$bank_top + 4.6}]
    wire vss m2 [expr {$s * $ground_x - 0.5}] [expr {$bias_y - 0.65}] [expr {$s * $ground_x + 0.5}] [expr {$pad_top + 0.5}]
    # The bank's ground track drops to m2 ahead of the vdd spine.
    for {set index 0} {$index < 15} {incr index} {
        set y [expr {$bank_top - $bank_pitch * $index}]
        via bank_vss.v2 via2 [expr {$s * 25.0}] [expr {$y - 3.5}] s
        wire bank_vss m2 [expr {$s * 25.0}] [expr {$y - 3.7}] [expr {$s * $ground_x}] [expr {$y - 3.3}]
        via bank_vdd.v2 via2 [expr {$s * $supply_x}] [expr {$y + 3.3}] s
    }
}
wire tail m3 [expr {-$tail_x - 0.4}] [expr {$tail_bottom + 0.6}] [expr {-$tail_x + 0.4}] [expr {$pair_top + 1.5}]
wire tail m3 [expr {$tail_x - 0.4}] [expr {$filter_y - 2.5}] [expr {$tail_x + 0.4}] [expr {$pair_top + 1.5}]
wire vdd m3 [expr {$supply_x - 0.5}] [expr {$bias_y - 2.4}] [expr {$supply_x + 0.5}] [expr {$bias_y - 0.4}]
wire vdd m3 [expr {-$supply_x - 0.5}] [expr {$store_y + 15.0}] [expr {-$supply_x + 0.5}] [expr {$bias_y - 0.4}]
wire vss m2 [expr {$ground_x - 0.5}] [expr {$cvb_y - 0.3}] [expr {$ground_x + 0.5}] [expr {$bias_y - 0.65}]
wire vb m3 [expr {-$vb_x - 0.3}] [expr {$vb_row_y + 0.6}] [expr {-$vb_x + 0.3}] [expr {$gate_y + 0.3}]

# LABELS

label_port outp m4 [expr {-$tank_x}] -0.5
label_port outn m4 $tank_x -0.5
label_port vctrl m3 [expr {-$tail_x}] -0.5
label_port vtrack m2 [expr {$right_x - 0.3}] $track_y
foreach bit {3 2 1 0} { label_port band$bit m4 [expr {-[dict get $band_x $bit]}] -0.5 }
label_port ib_vco m4 [expr {-$edge_x + 0.3}] [expr {$bias_y + 1.275}]
label_port en m4 [expr {-$edge_x + 0.3}] [expr {$bias_y - 1.6}]
label_port fast m4 [expr {-$edge_x + 0.3}] [expr {$bypass_y + 1.275}]
label_port vdd m3 [expr {-$supply_x}] [expr {$bias_y - 0.6}]
label_port vss m2 [expr {-$ground_x}] [expr {$bias_y - 0.45}]
label_net tail m3 $tail_x [expr {$tail_top + 2.0}]
label_net tail_gate m3 [expr {-$tail_gate_x}] [expr {$bias_y - 3.0}]
label_net pdio m3 4.0 [expr {$bias_y - 2.0}]
label_net vb m3 [expr {-$vb_x}] [expr {$bank_top - 40.0}]
label_net vgp m4 -26.8 [expr {$gate_y - 3.0}]
label_net vgn m4 26.8 [expr {$gate_y - 3.0}]

# OUTPUT

select top cell
file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
