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

# metal and via order
set metals {m1 m2 m3 m4 m5 m6 m7}
set vias {via1 via2 via3 via4 via5 via6}

# Metals lo..hi over one box, each via filling the box less a margin. TopVia1 needs
# 0.42 um of TopMetal1 round its cuts, so its margin is wider.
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

# one cut from lo up to hi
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

# labelled patch in the top cell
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

# via2 on one parity of stripes
proc stripe_vias {x nf parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set xs [stripe $x $nf $k]
        rect via2 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2
    }
}

# SWITCH ROWS
# The generator's gate contacts would block the space beside a row, so switch rows are
# drawn without them and their gates are joined by a poly bar on the source side,
# contacted beyond the last finger. Drain strips then run out on Metal1 to one side and
# source strips to the other, straight into wide buses.

proc switch_row {name x y nf cols w dir reach bar} {
    set pitch [expr {0.51 + 0.34 * ($cols - 1)}]
    set half [expr {0.13 + 0.17 * ($cols - 1)}]
    place sg13_lv_nmos $name $x $y "w $w l 0.13 nf $nf m 1 guard 0 conn_gates 0 topc 0 botc 0 ccols $cols viasrc 0 viadrn 0"
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [stripe $x $nf $k $pitch]
        set side [expr {$k % 2 ? -$dir : $dir}]
        rect m1 [expr {$xs - $half}] $y [expr {$xs + $half}] [expr {$y + $side * $reach}]
    }
    set gate [row_contact $x $nf $cols]
    set y_bar [expr {$y - $dir * $bar}]
    rect poly [expr {[stripe $x $nf 0 $pitch] + $pitch / 2 - 0.065}] [expr {$y_bar - 0.1}] [expr {$gate + 0.18}] [expr {$y_bar + 0.1}]
    rect poly [expr {$gate - 0.18}] [expr {$y_bar - 0.18}] [expr {$gate + 0.18}] [expr {$y_bar + 0.18}]
    rect pc [expr {$gate - 0.08}] [expr {$y_bar - 0.08}] [expr {$gate + 0.08}] [expr {$y_bar + 0.08}]
    rect m1 [expr {$gate - 0.18}] [expr {$y_bar - 0.18}] [expr {$gate + 0.18}] [expr {$y_bar + 0.18}]
    rect via1 [expr {$gate - 0.1}] [expr {$y_bar - 0.1}] [expr {$gate + 0.1}] [expr {$y_bar + 0.1}]
    rect m2 [expr {$gate - 0.2}] [expr {$y_bar - 0.2}] [expr {$gate + 0.2}] [expr {$y_bar + 0.2}]
}

# x of a row's gate contact
proc row_contact {x nf cols} {
    set pitch [expr {0.51 + 0.34 * ($cols - 1)}]
    return [expr {$x + $pitch * $nf / 2.0 + 0.15 + 0.17 * ($cols - 1) + 0.37}]
}

# ptap strip
proc tie {x y1 y2} {
    rect ptap $x $y1 [expr {$x + 0.5}] $y2
    rect ptapc [expr {$x + 0.12}] [expr {$y1 + 0.12}] [expr {$x + 0.38}] [expr {$y2 - 0.12}]
    rect m1 $x $y1 [expr {$x + 0.5}] $y2
}

# SERIES ARMS
# Four rows of 18 fingers per arm, arm a above the axis y = 0 and arm b mirrored below it.
# Rows alternate in direction, so each gap between rows holds one bus, of c or of the arm
# port, from Metal1 to TopMetal1. Strips carry two contact columns to halve their contact
# resistance, because with one column the drawn Ron exceeds its 10% limit at ff_cold.

set series_cols 2
set series_pitch [expr {0.51 + 0.34 * ($series_cols - 1)}]
set series_m1 [expr {0.13 + 0.17 * ($series_cols - 1)}]
set series_nf 18
set rows 4
set row_pitch 7.0
set bus_m1 [expr {$row_pitch / 2 - 1.405}]
set bus_half [expr {$row_pitch / 2 - 1.37}]
set arm_top [expr {$rows * $row_pitch + $bus_half}]

set first [stripe 0 $series_nf 0 $series_pitch]
set last [stripe 0 $series_nf $series_nf $series_pitch]
set contact_x [row_contact 0 $series_nf $series_cols]
set gb_x [expr {$contact_x + 0.75}]
set sb_x [expr {$gb_x + 0.7}]
set tie_right [expr {$sb_x + 0.55}]
set arm_left [expr {$tie_right + 0.9}]
set arm_right [expr {$arm_left + 5.0}]
set tie_left [expr {$first - 0.32 - 0.9}]
set c_right [expr {$tie_left - 0.4}]
set c_left [expr {$c_right - 5.0}]
set drop_y [expr {($rows - 1) * $row_pitch + $bus_half + 0.62}]

foreach arm {a b} side {1 -1} {
    for {set i 0} {$i < $rows} {incr i} {
        set y [expr {$side * ($row_pitch / 2 + $i * $row_pitch)}]
        set c_dir [expr {$i % 2 ? $side : -$side}]
        switch_row xs${arm}$i 0 $y $series_nf $series_cols 2.585 $c_dir [expr {$row_pitch / 2}] 1.465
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

foreach x [list $tie_left $tie_right] {tie $x -$arm_top $arm_top}

# c strap on both arms
stack m2 m6 $c_left -$arm_top $c_right $arm_top 0.1

# SHUNTS AND TERMINATIONS
# Each arm shunt is one switch row of 32 fingers beyond the arm, between a Metal1 bus to
# the arm strap and one to its rppd. The termination return is the rppd's outer bar, taken
# up to TopMetal1 and on to the TopMetal2 ground.

set shunt_x -3.57
set shunt_nf 32
set shunt_first [stripe $shunt_x $shunt_nf 0]
set shunt_last [stripe $shunt_x $shunt_nf $shunt_nf]
set shunt_contact [row_contact $shunt_x $shunt_nf 1]
set arm_bus_lo [expr {$rows * $row_pitch + $bus_half + 0.4}]
set arm_bus_hi [expr {$arm_bus_lo + 1.8}]
set shunt_y [expr {$arm_bus_hi + 1.36}]
set term_bus_lo [expr {$shunt_y + 1.36}]
set term_bus_hi [expr {$term_bus_lo + 1.8}]
set term_y [expr {$term_bus_hi + 2.8}]
set ground_left 3.3
set ground_right 7.3

foreach arm {a b} side {1 -1} {
    set y [expr {$side * $shunt_y}]
    switch_row xt$arm $shunt_x $y $shunt_nf 1 2.5 [expr {-$side}] 2.0 1.425

    # bus to the arm strap
    set b1 [expr {$side * $arm_bus_lo}]
    set b2 [expr {$side * $arm_bus_hi}]
    rect m1 [expr {$shunt_first - 0.13}] $b1 [expr {$shunt_last + 0.13}] $b2
    rect via1 [expr {$shunt_first - 0.07}] [expr {$b1 + $side * 0.06}] [expr {$shunt_last + 0.07}] [expr {$b2 - $side * 0.06}]
    stack m2 m3 [expr {$shunt_first - 0.13}] $b1 [expr {$arm_left - 0.3}] $b2
    stack m3 m5 [expr {$shunt_first - 0.13}] $b1 [expr {$contact_x - 0.6}] $b2
    foreach layer {m2 m3} {rect $layer [expr {$arm_left - 0.3}] $b1 $arm_left $b2}
    stack m2 m6 $arm_left [expr {$side * 0.82}] $arm_right $b2 0.1

    # bus to the rppd, up over its ring onto its inner bar
    set yt [expr {$side * $term_y}]
    place rppd rt$arm $shunt_x $yt "w 20 l 3.0 bar 0"
    set t1 [expr {$side * $term_bus_lo}]
    set t2 [expr {$side * $term_bus_hi}]
    set source_first [expr {[stripe $shunt_x $shunt_nf 1] - 0.13}]
    set source_last [expr {[stripe $shunt_x $shunt_nf [expr {$shunt_nf - 1}]] + 0.13}]
    rect m1 $source_first $t1 $source_last $t2
    rect via1 [expr {$source_first + 0.06}] [expr {$t1 + $side * 0.06}] [expr {$source_last - 0.06}] [expr {$t2 - $side * 0.06}]
    stack m2 m3 $source_first $t1 $source_last [expr {$yt - $side * 1.555}]
    pin t$arm m3 [expr {$source_last - 1.0}] [expr {min($t1, $t2)}] $source_last [expr {max($t1, $t2)}]

    foreach x [list [expr {$shunt_first - 1.05}] [expr {$shunt_contact + 0.6}]] {
        tie $x [expr {$y - 1.25}] [expr {$y + 1.25}]
    }

    # return from the outer bar to TopMetal2
    stack m2 m5 -13.5 [expr {$yt + $side * 1.555}] 3.0 [expr {$yt + $side * 3.4}]
    set plate_left [expr {$side == 1 ? $c_left - 11.46 : -13.5}]
    rect m6 $plate_left [expr {$yt + $side * 0.3}] [expr {$ground_right + 1.0}] [expr {$yt + $side * 4.3}]
    stack m5 m6 -13.5 [expr {$yt + $side * 1.555}] 3.0 [expr {$yt + $side * 3.4}]
    stack m6 m7 [expr {$ground_left - 1.0}] [expr {$yt + $side * 0.3}] [expr {$ground_right + 1.0}] [expr {$yt + $side * 4.3}] 0.0
}

# GATE CHANNEL
# Four gate lines come down between the series rows and the arm straps: the shunt of arm a,
# the series gate of arm a, then those of arm b, which drop to Metal1 to pass arm a.

set channel [dict create sa $shunt_contact ga $contact_x gb $gb_x sb $sb_x]
set jog [dict create sa [expr {$term_y - 0.3}] ga [expr {$term_y - 0.9}] gb [expr {$term_y - 1.5}] sb [expr {$term_y - 2.1}]]
set drop [dict create sa [expr {$shunt_y + 1.425}] ga $drop_y gb $drop_y sb $drop_y]

dict for {net x} $channel {
    rect m4 [expr {$x - 0.15}] [expr {[dict get $jog $net] + 0.15}] [expr {$x + 0.15}] [dict get $drop $net]
}
via_stack m2 m4 $shunt_contact [expr {$shunt_y + 1.425}]
via_stack m2 m4 $contact_x $drop_y
via_stack m1 m4 $gb_x $drop_y
via_stack m1 m4 $sb_x $drop_y

set b_contact [expr {-($row_pitch / 2 + 1.465)}]
rect m1 [expr {$gb_x - 0.15}] $drop_y [expr {$gb_x + 0.15}] [expr {$b_contact - 0.2}]
rect m2 [expr {$contact_x - 0.2}] [expr {$b_contact - 0.2}] [expr {$gb_x + 0.2}] [expr {$b_contact + 0.2}]
rect via1 [expr {$gb_x - 0.1}] [expr {$b_contact - 0.1}] [expr {$gb_x + 0.1}] [expr {$b_contact + 0.1}]

set b_bar [expr {-$shunt_y - 1.425}]
rect m1 [expr {$sb_x - 0.15}] $drop_y [expr {$sb_x + 0.15}] [expr {$b_bar - 0.2}]
rect m2 $shunt_contact [expr {$b_bar - 0.2}] [expr {$sb_x + 0.2}] [expr {$b_bar + 0.2}]
rect via1 [expr {$sb_x - 0.1}] [expr {$b_bar - 0.1}] [expr {$sb_x + 0.1}] [expr {$b_bar + 0.1}]

# TopMetal2 ground spine
set top_edge [expr {$term_y + 26.1}]
rect m7 $ground_left [expr {-$term_y - 4.3}] $ground_right $top_edge

# COMMON NODE
# The calibration shunt sits left of the c strap in the upper half, so the port at c stays
# open on the left. Its ground is a Metal5 link up to the TopMetal1 plate of arm a.

set calshunt_x [expr {$c_left - 5.46}]
set calshunt_y 12.8
# The drain strap below and the source strap above are each about 1 um wide and run side by side
# for 7.8 um, so they keep rule Mn.e's 0.24 um apart, not Mn.b's 0.21 um.
set strap_half 0.12
set link_left [expr {$c_left - 11.46}]
set link_right [expr {$c_left - 9.96}]
place sg13_lv_nmos xc $calshunt_x $calshunt_y "w 2.5 l 0.13 nf 16 m 1 guard 1 conn_gates 1 viadrn +45 viasrc -45"
set first_c [stripe $calshunt_x 16 0]
set last_c [stripe $calshunt_x 16 15]
stack m3 m5 [expr {$first_c - 0.1}] [expr {$calshunt_y - 1.115}] [expr {$c_left - 0.3}] [expr {$calshunt_y - $strap_half}]
foreach layer {m3 m4 m5} {rect $layer [expr {$c_left - 0.3}] [expr {$calshunt_y - 1.115}] [expr {$c_left + 0.1}] [expr {$calshunt_y - $strap_half}]}
stripe_vias $calshunt_x 16 0 [expr {$calshunt_y - 0.9}] [expr {$calshunt_y - 0.3}]
rect m3 $link_left [expr {$calshunt_y + $strap_half}] [expr {$last_c + 0.1}] [expr {$calshunt_y + 1.115}]
stripe_vias $calshunt_x 16 1 [expr {$calshunt_y + 0.3}] [expr {$calshunt_y + 0.9}]
stack m3 m5 $link_left [expr {$calshunt_y + $strap_half}] $link_right [expr {$calshunt_y + 1.115}]
rect m2 [expr {$link_left - 1.1}] [expr {$calshunt_y + 1.37}] [expr {$first_c + 0.1}] [expr {$calshunt_y + 1.57}]
via_stack m2 m3 [expr {$link_left - 0.95}] [expr {$calshunt_y + 1.47}] 0.6 0.25

rect m5 $link_left [expr {$calshunt_y + $strap_half}] $link_right [expr {$term_y + 2.9}]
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

# Metal3 stub to a track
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

    # Widen the one-finger gate bars, which are under the Metal2 minimum area.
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
