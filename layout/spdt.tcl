snap internal
cellname create spdt
load spdt
cellname delete (UNNAMED)

# HELPERS

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Metals from bottom to top, with the via between each one and the next.
set metals {m1 m2 m3 m4 m5 m6 m7}
set vias {via1 via2 via3 via4 via5 via6}

# Paints metals lo..hi over one box and fills it with the vias between them. The top
# vias need wider landings, so their cut areas keep larger margins.
proc stack {lo hi x1 y1 x2 y2 {margin 0.06}} {
    global metals vias
    set a [lsearch $metals $lo]
    set b [lsearch $metals $hi]
    for {set i $a} {$i <= $b} {incr i} {
        rect [lindex $metals $i] $x1 $y1 $x2 $y2
    }
    for {set i $a} {$i < $b} {incr i} {
        set inset [expr {$margin + [lindex {0 0 0 0 0.27 0 0} $i]}]
        rect [lindex $vias $i] [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# A single cut from metal lo up to metal hi, on pads w by h centred at x y.
proc via_stack {lo hi x y {w 0.4} {h 0.4}} {
    global metals vias
    set a [lsearch $metals $lo]
    set b [lsearch $metals $hi]
    for {set i $a} {$i <= $b} {incr i} {
        rect [lindex $metals $i] [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
    for {set i $a} {$i < $b} {incr i} {
        rect [lindex $vias $i] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc shift {dx dy} {
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
}

# Places a generator cell with its centre at x y. Each is made far away first, because
# Magic refuses a move that passes over an identical copy.
proc place {device name x y params} {
    box values 0 500um 0 500um
    magic::gencell sg13g2::$device $name {*}$params
    select clear
    select cell $name
    lassign [box values] x1 y1 x2 y2
    shift [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Stripe k of an nf-finger device centred at x: drains at even k, sources at odd k.
proc stripe {x nf k {pitch 0.51}} {
    return [expr {$x - $pitch * $nf / 2.0 + $pitch * $k}]
}

# Via2 on the stripes of one parity, within one half of the device.
proc stripe_vias {x nf parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set xs [stripe $x $nf $k]
        rect via2 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2
    }
}

# SERIES ARMS
# Four rows of 18 fingers per arm, arm a above the axis y = 0 and arm b mirrored below it.
# Rows alternate in direction, so each gap between rows holds one wide bus, of c or of the
# arm port, from Metal1 to TopMetal1. The generator's gate contacts would block the gaps,
# so the rows are drawn without them and their gates are joined by a poly bar on the arm
# side, contacted beyond the last finger. Substrate ties run down both ends of the rows.

set series_cols 2
set series_pitch [expr {$series_cols == 1 ? 0.51 : 0.85}]
set series_m1 [expr {$series_cols == 1 ? 0.13 : 0.3}]
set series_nf 18
set rows 4
set row_pitch 6.5
set bus_m1 [expr {$row_pitch / 2 - 1.405}]
set bus_half [expr {$row_pitch / 2 - 1.37}]
set arm_top [expr {$rows * $row_pitch + $bus_half}]

set first [stripe 0 $series_nf 0 $series_pitch]
set last [stripe 0 $series_nf $series_nf $series_pitch]
set active_right [expr {$last + ($series_cols == 1 ? 0.15 : 0.32)}]
set contact_x [expr {$active_right + 0.37}]
set gb_x [expr {$contact_x + 0.75}]
set sb_x [expr {$gb_x + 0.7}]
set tie_right [expr {$sb_x + 0.55}]
set arm_left [expr {$tie_right + 0.9}]
set arm_right [expr {$arm_left + 3.0}]
set tie_left [expr {-$active_right - 0.9}]
set c_right [expr {$tie_left - 0.4}]
set c_left [expr {$c_right - 3.5}]
set drop_y [expr {($rows - 1) * $row_pitch + $bus_half + 0.62}]

set series "w 2.585 l 0.13 nf $series_nf m 1 guard 0 conn_gates 0 topc 0 botc 0 ccols $series_cols"

foreach arm {a b} side {1 -1} {
    for {set i 0} {$i < $rows} {incr i} {
        set y [expr {$side * ($row_pitch / 2 + $i * $row_pitch)}]
        set c_dir [expr {$i % 2 ? $side : -$side}]
        set a_dir [expr {-$c_dir}]
        place sg13_lv_nmos xs${arm}$i 0 $y $series

        # stripes into the buses on either side
        for {set k 0} {$k <= $series_nf} {incr k} {
            set x [stripe 0 $series_nf $k $series_pitch]
            set dir [expr {$k % 2 ? $a_dir : $c_dir}]
            set y_bus [expr {$y + $dir * $row_pitch / 2}]
            rect m1 [expr {$x - $series_m1}] $y [expr {$x + $series_m1}] $y_bus
            rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $y_bus
        }

        # gate bar and its contact
        set y_bar [expr {$y + $a_dir * 1.465}]
        rect poly [expr {$first + $series_pitch / 2 - 0.065}] [expr {$y_bar - 0.1}] [expr {$contact_x + 0.18}] [expr {$y_bar + 0.1}]
        rect poly [expr {$contact_x - 0.18}] [expr {$y_bar - 0.18}] [expr {$contact_x + 0.18}] [expr {$y_bar + 0.18}]
        rect pc [expr {$contact_x - 0.08}] [expr {$y_bar - 0.08}] [expr {$contact_x + 0.08}] [expr {$y_bar + 0.08}]
        rect m1 [expr {$contact_x - 0.18}] [expr {$y_bar - 0.18}] [expr {$contact_x + 0.18}] [expr {$y_bar + 0.18}]
        rect via1 [expr {$contact_x - 0.1}] [expr {$y_bar - 0.1}] [expr {$contact_x + 0.1}] [expr {$y_bar + 0.1}]
    }

    # gate strap over the contacts
    set low [expr {$side * ($row_pitch / 2 + 1.465) - 0.2 * $side}]
    set high [expr {$side * (($rows - 0.5) * $row_pitch - 1.465) + 0.2 * $side}]
    if {$side == 1} {set high [expr {$drop_y + 0.2}]}
    rect m2 [expr {$contact_x - 0.2}] $low [expr {$contact_x + 0.2}] $high
}

# buses in the gaps, even gaps for c and odd ones for the arms
for {set j [expr {-$rows}]} {$j <= $rows} {incr j} {
    set y [expr {$j * $row_pitch}]
    set y1 [expr {$y - $bus_half}]
    set y2 [expr {$y + $bus_half}]
    if {$j % 2 == 0} {
        rect m1 [expr {$first - $series_m1}] [expr {$y - $bus_m1}] [expr {$last + $series_m1}] [expr {$y + $bus_m1}]
        rect m2 [expr {$first - 0.1}] $y1 [expr {$last + 0.1}] $y2
        rect via1 [expr {$first - 0.04}] [expr {$y - $bus_m1 + 0.06}] [expr {$last + 0.04}] [expr {$y + $bus_m1 - 0.06}]
        stack m2 m6 [expr {$c_right + 0.3}] $y1 [expr {$last + 0.1}] $y2
        foreach layer {m2 m3 m4 m5 m6} {rect $layer $c_right $y1 [expr {$c_right + 0.3}] $y2}
    } else {
        set f [stripe 0 $series_nf 1 $series_pitch]
        set l [stripe 0 $series_nf [expr {$series_nf - 1}] $series_pitch]
        rect m1 [expr {$f - $series_m1}] [expr {$y - $bus_m1}] [expr {$l + $series_m1}] [expr {$y + $bus_m1}]
        rect via1 [expr {$f - 0.04}] [expr {$y - $bus_m1 + 0.06}] [expr {$l + 0.04}] [expr {$y + $bus_m1 - 0.06}]
        stack m2 m3 [expr {$f - 0.1}] $y1 [expr {$l + 0.1}] $y2
        stack m3 m6 [expr {$f - 0.1}] $y1 [expr {$arm_left - 0.3}] $y2
        foreach layer {m3 m4 m5 m6} {rect $layer [expr {$arm_left - 0.3}] $y1 $arm_left $y2}
    }
}

# substrate ties down both ends
foreach x [list $tie_left $tie_right] {
    rect ptap $x -$arm_top [expr {$x + 0.5}] $arm_top
    rect ptapc [expr {$x + 0.12}] [expr {-$arm_top + 0.12}] [expr {$x + 0.38}] [expr {$arm_top - 0.12}]
    rect m1 $x -$arm_top [expr {$x + 0.5}] $arm_top
}

# c strap on both arms, and one strap for each arm port
stack m2 m6 $c_left -$arm_top $c_right $arm_top 0.1

set shunt_x -3.57
set shunt_y [expr {$rows * $row_pitch + $bus_m1 + 2.65}]
foreach side {1 -1} {
    stack m2 m6 $arm_left [expr {$side * 0.82}] $arm_right [expr {$side * ($shunt_y - 0.105)}] 0.1
}

# SHUNTS AND TERMINATIONS
# Each arm shunt is one row of 32 fingers beyond the arm, drains (arm side) toward the
# series rows and sources (termination side) toward the rppd. The stripes carry vias on
# their own half only, which halves the drain-to-source coupling of the off shunt. The
# termination return is the rppd's outer bar, taken up to a TopMetal1 plate.

set shunt_nf 32
set term_y [expr {$shunt_y + 5.3}]

foreach arm {a b} side {1 -1} {
    set y [expr {$side * $shunt_y}]
    if {$side == 1} {set halves "viadrn +45 viasrc -45"} else {set halves "viadrn -45 viasrc +45"}
    place sg13_lv_nmos xt$arm $shunt_x $y "w 2.5 l 0.13 nf $shunt_nf m 1 guard 1 conn_gates 1 $halves"
    set near_lo [expr {$y - $side * 1.115}]
    set near_hi [expr {$y - $side * 0.105}]
    set far_lo [expr {$y + $side * 0.105}]
    set far_hi [expr {$y + $side * 1.115}]
    rect m3 [expr {[stripe $shunt_x $shunt_nf 0] - 0.1}] $near_lo [expr {$arm_left + 0.1}] $near_hi
    rect m3 [expr {[stripe $shunt_x $shunt_nf 1] - 0.1}] $far_lo [expr {[stripe $shunt_x $shunt_nf 31] + 0.1}] $far_hi
    stripe_vias $shunt_x $shunt_nf 0 [expr {$y - $side * 0.9}] [expr {$y - $side * 0.3}]
    stripe_vias $shunt_x $shunt_nf 1 [expr {$y + $side * 0.3}] [expr {$y + $side * 0.9}]

    set yt [expr {$side * $term_y}]
    place rppd rt$arm $shunt_x $yt "w 20 l 3.0 bar 0"
    set bar_lo [expr {$yt - $side * 1.925}]
    set bar_hi [expr {$yt - $side * 1.555}]
    stack m2 m3 -13.5 $bar_lo 3.3 $bar_hi
    foreach x {-11.0 -8.0 -5.0 -2.0 1.0} {
        rect m3 [expr {$x - 0.5}] $far_lo [expr {$x + 0.5}] $bar_hi
    }
    pin t$arm m3 2.3 [expr {min($bar_lo, $bar_hi)}] 3.3 [expr {max($bar_lo, $bar_hi)}]

    stack m2 m5 -13.5 [expr {$yt + $side * 1.555}] 3.3 [expr {$yt + $side * 1.925}]
    stack m5 m6 -13.5 [expr {$yt + $side * 1.2}] 3.3 [expr {$yt + $side * 2.5}]
    rect m6 [expr {$c_left - 11.46}] [expr {$yt + $side * 0.9}] 7.6 [expr {$yt + $side * 2.9}]
}

# GATE CHANNEL
# Four gate lines come down between the series rows and the arm straps: the shunt of arm a,
# the series gate of arm a, then those of arm b, which drop to Metal1 to pass arm a.

set channel [dict create sa 4.0 ga $contact_x gb $gb_x sb $sb_x]
set jog [dict create sa [expr {$term_y - 0.3}] ga [expr {$term_y - 0.9}] gb [expr {$term_y - 1.5}] sb [expr {$term_y - 2.1}]]
set drop [dict create sa [expr {$shunt_y + 1.47}] ga $drop_y gb $drop_y sb $drop_y]

dict for {net x} $channel {
    rect m4 [expr {$x - 0.15}] [expr {[dict get $jog $net] + 0.15}] [expr {$x + 0.15}] [dict get $drop $net]
}
via_stack m2 m4 4.0 [expr {$shunt_y + 1.47}] 0.6 0.25
via_stack m2 m4 $contact_x $drop_y
via_stack m1 m4 $gb_x $drop_y
via_stack m1 m4 $sb_x $drop_y

set b_contact [expr {-($row_pitch / 2 + 1.465)}]
rect m1 [expr {$gb_x - 0.15}] $drop_y [expr {$gb_x + 0.15}] [expr {$b_contact - 0.2}]
rect m2 [expr {$contact_x - 0.2}] [expr {$b_contact - 0.2}] [expr {$gb_x + 0.2}] [expr {$b_contact + 0.2}]
rect via1 [expr {$gb_x - 0.1}] [expr {$b_contact - 0.1}] [expr {$gb_x + 0.1}] [expr {$b_contact + 0.1}]

set b_bar [expr {-$shunt_y - 1.47}]
rect m1 [expr {$sb_x - 0.15}] $drop_y [expr {$sb_x + 0.15}] [expr {$b_bar - 0.25}]
rect m2 4.5 [expr {$b_bar - 0.1}] [expr {$sb_x + 0.15}] [expr {$b_bar + 0.1}]
rect via1 [expr {$sb_x - 0.1}] [expr {$b_bar - 0.1}] [expr {$sb_x + 0.1}] [expr {$b_bar + 0.1}]

# TopMetal2 ground over the channel, from one termination return to the other and the port
set ground_left 4.3
set ground_right 6.7
set top_edge [expr {$term_y + 26.1}]
rect m7 $ground_left [expr {-$term_y - 2.9}] $ground_right $top_edge
foreach side {1 -1} {
    stack m6 m7 $ground_left [expr {$side * ($term_y + 0.9)}] $ground_right [expr {$side * ($term_y + 2.9)}] 0.0
}

# COMMON NODE
# The calibration shunt and the top-up MIM sit left of the c strap in the upper half, so
# the port at c stays open on the left. Their ground is a Metal5 link to the TopMetal1 plate.

set calshunt_x [expr {$c_left - 5.46}]
set calshunt_y 12.8
set link_left [expr {$c_left - 11.46}]
set link_right [expr {$c_left - 9.96}]
place sg13_lv_nmos xc $calshunt_x $calshunt_y "w 2.5 l 0.13 nf 16 m 1 guard 1 conn_gates 1 viadrn +45 viasrc -45"
set first_c [stripe $calshunt_x 16 0]
set last_c [stripe $calshunt_x 16 15]
stack m3 m5 [expr {$first_c - 0.1}] [expr {$calshunt_y - 1.115}] [expr {$c_left - 0.3}] [expr {$calshunt_y - 0.105}]
foreach layer {m3 m4 m5} {rect $layer [expr {$c_left - 0.3}] [expr {$calshunt_y - 1.115}] [expr {$c_left + 0.1}] [expr {$calshunt_y - 0.105}]}
stripe_vias $calshunt_x 16 0 [expr {$calshunt_y - 0.9}] [expr {$calshunt_y - 0.3}]
rect m3 $link_left [expr {$calshunt_y + 0.105}] [expr {$last_c + 0.1}] [expr {$calshunt_y + 1.115}]
stripe_vias $calshunt_x 16 1 [expr {$calshunt_y + 0.3}] [expr {$calshunt_y + 0.9}]
stack m3 m5 $link_left [expr {$calshunt_y + 0.105}] $link_right [expr {$calshunt_y + 1.115}]
rect m2 [expr {$link_left - 1.1}] [expr {$calshunt_y + 1.37}] [expr {$first_c + 0.1}] [expr {$calshunt_y + 1.57}]
via_stack m2 m3 [expr {$link_left - 0.95}] [expr {$calshunt_y + 1.47}] 0.6 0.25

set mim_x [expr {$c_left - 4.96}]
set mim_y 6.05
set mim_side 5.89
place cap_cmim xm $mim_x $mim_y "w $mim_side l $mim_side"
rect m6 [expr {$c_left - 2.36}] 4.0 [expr {$c_left + 0.1}] 8.0
rect m5 $link_left 3.0 [expr {$mim_x - 3.5}] 9.0
rect m5 $link_left 3.0 $link_right [expr {$term_y + 2.9}]
stack m5 m6 $link_left [expr {$term_y + 0.9}] $link_right [expr {$term_y + 2.9}] 0.1

# DRIVERS
# One row of NMOS under one row of PMOS, each device in its own column. Every terminal
# rises on Metal3 to a Metal4 track of its net: gates below the NMOS and above the PMOS,
# drains and sources between the rows. Risers at the left join the three levels of a net.

set base [expr {$term_y + 3.6}]
set nmos_y [expr {$base + 5.2}]
set pmos_y [expr {$base + 16.0}]
set track_pitch 0.6
set gate_tracks {sel cal sel_n ga gb cal_n}
set mid_tracks {vss sel_n ga gb sa sb cal_n gc pa pb vdd}

proc track_y {level net} {
    global base track_pitch gate_tracks mid_tracks
    switch $level {
        low {return [expr {$base + 0.3 + $track_pitch * [lsearch $gate_tracks $net]}]}
        mid {return [expr {$base + 7.3 + $track_pitch * [lsearch $mid_tracks $net]}]}
        high {return [expr {$base + 18.6 + $track_pitch * [lsearch $gate_tracks $net]}]}
    }
}

# A Metal3 stub from y0 to the track of net, with its via3.
proc stub {x w y0 level net} {
    set yt [track_y $level $net]
    set half [expr {$w / 2}]
    if {$yt > $y0} {set y1 [expr {$yt + 0.15}]} else {set y1 [expr {$yt - 0.15}]}
    rect m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
}

# column: nmos drain gate source, pmos drain gate source and fingers
set columns {
    {sel_n sel vss    sel_n sel vdd 1}
    {ga sel vss       pa sel vdd 2}
    {ga cal vss       ga cal pa 2}
    {gb sel_n vss     pb sel_n vdd 2}
    {gb cal vss       gb cal pb 2}
    {sa ga vss        sa ga vdd 1}
    {sb gb vss        sb gb vdd 1}
    {cal_n cal vss    cal_n cal vdd 1}
    {gc cal_n vss     gc cal_n vdd 1}
}
set column_x0 -12.4
set column_pitch 3.2

set j 0
foreach column $columns {
    lassign $column nd ng ns pd pg ps pnf
    set xn [expr {$column_x0 + $column_pitch * $j}]
    set xp [expr {$xn + 1.0}]
    place sg13_lv_nmos xn$j $xn $nmos_y "w 1 l 0.13 nf 1 m 1 guard 1 conn_gates 1"
    place sg13_lv_pmos xp$j $xp $pmos_y "w 2 l 0.13 nf $pnf m 1 guard 1 conn_gates 1"

    # The generator's gate bars on one finger are under the Metal2 minimum area.
    foreach side {1 -1} {
        rect m2 [expr {$xn - 0.4}] [expr {$nmos_y + $side * 0.62}] [expr {$xn + 0.4}] [expr {$nmos_y + $side * 0.82}]
        if {$pnf == 1} {
            rect m2 [expr {$xp - 0.4}] [expr {$pmos_y + $side * 1.12}] [expr {$xp + 0.4}] [expr {$pmos_y + $side * 1.32}]
        }
    }

    foreach net [list $nd $ns] dx {-0.255 0.255} {
        set x [expr {$xn + $dx}]
        rect via2 [expr {$x - 0.1}] [expr {$nmos_y - 0.25}] [expr {$x + 0.1}] [expr {$nmos_y + 0.25}]
        stub $x 0.2 [expr {$nmos_y - 0.3}] mid $net
    }
    rect via2 [expr {$xn - 0.1}] [expr {$nmos_y - 0.82}] [expr {$xn + 0.1}] [expr {$nmos_y - 0.62}]
    stub $xn 0.2 [expr {$nmos_y - 0.575}] low $ng

    if {$pnf == 1} {
        set pins [list $pd -0.255 $ps 0.255]
        set gate_x $xp
    } else {
        set pins [list $pd -0.51 $ps 0 $pd 0.51]
        set gate_x [expr {$xp - 0.255}]
    }
    foreach {net dx} $pins {
        set x [expr {$xp + $dx}]
        rect via2 [expr {$x - 0.1}] [expr {$pmos_y - 0.5}] [expr {$x + 0.1}] [expr {$pmos_y + 0.5}]
        stub $x 0.2 [expr {$pmos_y + 0.55}] mid $net
    }
    rect via2 [expr {$gate_x - 0.1}] [expr {$pmos_y + 1.12}] [expr {$gate_x + 0.1}] [expr {$pmos_y + 1.32}]
    stub $gate_x 0.2 [expr {$pmos_y + 1.075}] high $pg
    incr j
}
set column_x1 [expr {$column_x0 + $column_pitch * ($j - 1)}]

# one well for the PMOS row, and a ring line along each row
rect nwell [expr {$column_x0 + 1.0 - 1.48}] [expr {$pmos_y - 2.05}] [expr {$column_x1 + 1.0 + 1.48}] [expr {$pmos_y + 2.05}]
rect m1 -15.55 [expr {$nmos_y - 1.17}] [expr {$column_x1 + 0.845}] [expr {$nmos_y - 1.01}]
rect m1 -14.95 [expr {$pmos_y + 1.51}] [expr {$column_x1 + 1.0 + 1.1}] [expr {$pmos_y + 1.67}]

# GATE RESISTORS
# Each sits in the driver strip and hangs from its net's middle track. Its lower end drops on
# Metal3 to a Metal4 jog over the arm a termination, which leads into the gate channel.

set resistor_y [expr {$base + 9.0}]
set resistors [list gc [expr {$link_left - 0.95}] sa 17.0 ga 19.5 gb 22.0 sb 24.5]
foreach {net x} $resistors {
    place rppd rg$net $x $resistor_y "w 0.5 l 9.5 bar 0"
    set top [expr {$resistor_y + 4.99}]
    set bottom [expr {$resistor_y - 4.99}]
    via_stack m2 m3 $x $top
    stub $x 0.3 $top mid $net
    via_stack m2 m3 $x $bottom
    if {$net eq "gc"} {
        rect m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$calshunt_y + 1.47}]
    } else {
        set yj [dict get $jog $net]
        rect m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$yj - 0.15}]
        rect via3 [expr {$x - 0.1}] [expr {$yj - 0.1}] [expr {$x + 0.1}] [expr {$yj + 0.1}]
        rect m4 [expr {[dict get $channel $net] - 0.15}] [expr {$yj - 0.15}] [expr {$x + 0.15}] [expr {$yj + 0.15}]
    }
}

# TRACKS AND RISERS

foreach net $gate_tracks {
    rect m4 -19.15 [expr {[track_y low $net] - 0.15}] [expr {$column_x1 + 0.3}] [expr {[track_y low $net] + 0.15}]
    rect m4 -19.15 [expr {[track_y high $net] - 0.15}] [expr {$column_x1 + 1.3}] [expr {[track_y high $net] + 0.15}]
}
foreach net $mid_tracks {
    rect m4 [expr {$link_left - 1.3}] [expr {[track_y mid $net] - 0.15}] 24.8 [expr {[track_y mid $net] + 0.15}]
}

set risers {sel -19.0 cal -18.4 sel_n -17.8 ga -17.2 gb -16.6 cal_n -16.0}
foreach {net x} $risers {
    set y0 [track_y low $net]
    if {$net in {sel cal}} {set y1 $top_edge} else {set y1 [expr {[track_y high $net] + 0.15}]}
    rect m3 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] $y1
    foreach level {low mid high} {
        if {$level eq "mid" && $net ni $mid_tracks} continue
        set yt [track_y $level $net]
        rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    }
}

# ring lines to the supply tracks, and the ground track up to TopMetal2
via_stack m1 m3 -15.4 [expr {$nmos_y - 1.09}]
stub -15.4 0.3 [expr {$nmos_y - 1.09}] mid vss
via_stack m1 m3 -14.8 [expr {$pmos_y + 1.59}]
rect m3 -14.95 [expr {[track_y mid vdd] - 0.15}] -14.65 $top_edge
rect via3 -14.9 [expr {[track_y mid vdd] - 0.1}] -14.7 [expr {[track_y mid vdd] + 0.1}]
set yv [track_y mid vss]
rect via4 [expr {$ground_left + 0.2}] [expr {$yv - 0.1}] [expr {$ground_right - 0.2}] [expr {$yv + 0.1}]
stack m5 m7 $ground_left [expr {$yv - 1.1}] $ground_right [expr {$yv + 1.1}] 0.1

# PORTS

pin c m6 [expr {$c_left - 1.0}] -1.5 $c_left 1.5
set arm_mid [expr {$rows * $row_pitch / 2}]
pin a m6 $arm_right [expr {$arm_mid - 1.5}] [expr {$arm_right + 1.0}] [expr {$arm_mid + 1.5}]
pin b m6 $arm_right [expr {-$arm_mid - 1.5}] [expr {$arm_right + 1.0}] [expr {-$arm_mid + 1.5}]
pin sel m3 -19.15 [expr {$top_edge - 0.5}] -18.85 $top_edge
pin cal m3 -18.55 [expr {$top_edge - 0.5}] -18.25 $top_edge
pin vdd m3 -14.95 [expr {$top_edge - 0.5}] -14.65 $top_edge
pin vss m7 $ground_left [expr {$top_edge - 2.0}] $ground_right $top_edge

gds write spdt.gds
quit -noprompt
