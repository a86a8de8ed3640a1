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
set metals {m1 m2 m3 m4 m5 m6}
set vias {via1 via2 via3 via4 via5}

# Paints metals lo..hi over one box and fills it with the vias between them.
# TopVia1 needs a wider landing, so its cuts keep a larger margin.
proc stack {lo hi x1 y1 x2 y2 {margin 0.06}} {
    global metals vias
    set a [lsearch $metals $lo]
    set b [lsearch $metals $hi]
    for {set i $a} {$i <= $b} {incr i} {
        rect [lindex $metals $i] $x1 $y1 $x2 $y2
    }
    set xa [expr {min($x1, $x2) + $margin}]
    set xb [expr {max($x1, $x2) - $margin}]
    set ya [expr {min($y1, $y2) + $margin}]
    set yb [expr {max($y1, $y2) - $margin}]
    for {set i $a} {$i < $b} {incr i} {
        if {$i == 4} {
            set grow 0.11
            rect via5 [expr {$xa + $grow}] [expr {$ya + $grow}] [expr {$xb - $grow}] [expr {$yb - $grow}]
        } else {
            rect [lindex $vias $i] $xa $ya $xb $yb
        }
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

# Places a generator cell with its centre at x y, optionally turned by 90 degrees. Each is
# made far away first, because Magic refuses a move that passes over an identical copy.
proc place {device name x y params {turn 0}} {
    box values 0 500um 0 500um
    magic::gencell sg13g2::$device $name {*}$params
    select clear
    select cell $name
    if {$turn} {rotate 90}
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

set finger 0.51

# Stripe k of an nf-finger device centred at x: drains at even k, sources at odd k.
proc stripe {x nf k} {
    global finger
    return [expr {$x - $finger * $nf / 2.0 + $finger * $k}]
}

# Via2 on the stripes of one parity, within one half of the device.
proc stripe_vias {x nf parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set xs [stripe $x $nf $k]
        rect via2 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2
    }
}

# SERIES ARMS
# Each arm is four rows of 18 fingers, arm a above the axis y = 0 and arm b mirrored below
# it. The rows share their guard rings. Drains (even stripes) go to c on the half of each
# row nearer the axis, sources to the arm port on the far half.

set series_w 2.585
set series_nf 18
set row_pitch 3.77
set rows 4
set stripe_half 1.16
set strip_gap 0.105
set c_left -9.5
set c_right -6.0
set arm_left 8.0
set arm_right 11.0
set gate_left 5.6
set gate_right 5.9
set row_top [expr {$row_pitch / 2 + ($rows - 1) * $row_pitch + 1.965}]

foreach arm {a b} side {1 -1} {
    for {set i 0} {$i < $rows} {incr i} {
        set y [expr {$side * ($row_pitch / 2 + $i * $row_pitch)}]
        place sg13_lv_nmos xs${arm}$i 0 $y "w $series_w l 0.13 nf $series_nf m 1 guard 1 conn_gates 1"

        set near_lo [expr {$y - $side * $stripe_half}]
        set near_hi [expr {$y - $side * $strip_gap}]
        set far_lo [expr {$y + $side * $strip_gap}]
        set far_hi [expr {$y + $side * $stripe_half}]
        set last [stripe 0 $series_nf $series_nf]
        set first [stripe 0 $series_nf 1]

        stack m3 m5 $c_right $near_lo [expr {$last + 0.1}] $near_hi
        stack m3 m5 [expr {$first - 0.1}] $far_lo [expr {$arm_left + 0.1}] $far_hi
        stripe_vias 0 $series_nf 0 [expr {$near_lo + $side * 0.08}] [expr {$near_hi - $side * 0.085}]
        stripe_vias 0 $series_nf 1 [expr {$far_lo + $side * 0.085}] [expr {$far_hi - $side * 0.08}]

        # gate bars out to the strap
        foreach bar {1 -1} {
            set yb [expr {$y + $bar * 1.415}]
            rect m2 4.5 $yb $gate_right [expr {$yb + $bar * 0.2}]
        }
    }
    rect m2 $gate_left [expr {$side * 0.27}] $gate_right [expr {$side * 15.0}]
}

# c strap on both arms, with TopMetal1 for the top-up and the port
stack m3 m5 $c_left -$row_top $c_right $row_top
stack m5 m6 $c_left -$row_top $c_right $row_top 0.1

# arm straps
foreach side {1 -1} {
    stack m3 m5 $arm_left [expr {$side * 0.2}] $arm_right [expr {$side * 16.9}]
}

# SHUNTS AND TERMINATIONS
# Each arm shunt is one row of 32 fingers beyond the outer series row, sharing its ring,
# with drains (arm side) toward the series rows and sources (termination side) toward the
# rppd. The termination return is the rppd's outer bar, taken up to the TopMetal1 ground.

set shunt_x -3.57
set shunt_y 16.92
set shunt_nf 32
set term_y 21.91

foreach arm {a b} side {1 -1} {
    set y [expr {$side * $shunt_y}]
    place sg13_lv_nmos xt$arm $shunt_x $y "w 2.5 l 0.13 nf $shunt_nf m 1 guard 1 conn_gates 1"
    set first [stripe $shunt_x $shunt_nf 0]
    set last [stripe $shunt_x $shunt_nf [expr {$shunt_nf - 1}]]
    set near_lo [expr {$y - $side * 1.115}]
    set near_hi [expr {$y - $side * 0.105}]
    set far_lo [expr {$y + $side * 0.105}]
    set far_hi [expr {$y + $side * 1.115}]
    rect m3 [expr {$first - 0.1}] $near_lo [expr {$arm_left + 0.1}] $near_hi
    rect m3 [expr {[stripe $shunt_x $shunt_nf 1] - 0.1}] $far_lo [expr {$last + 0.1}] $far_hi
    stripe_vias $shunt_x $shunt_nf 0 [expr {$near_lo + $side * 0.08}] [expr {$near_hi - $side * 0.085}]
    stripe_vias $shunt_x $shunt_nf 1 [expr {$far_lo + $side * 0.085}] [expr {$far_hi - $side * 0.08}]

    set yt [expr {$side * $term_y}]
    place rppd rt$arm $shunt_x $yt "w 20 l 3.0 bar 0"
    set bar_lo [expr {$yt - $side * 1.925}]
    set bar_hi [expr {$yt - $side * 1.555}]
    stack m2 m3 -13.5 $bar_lo 3.3 $bar_hi
    foreach x {-11.0 -8.0 -5.0 -2.0 1.0} {
        rect m3 [expr {$x - 0.5}] $far_lo [expr {$x + 0.5}] $bar_hi
    }
    pin t$arm m3 2.3 [expr {min($bar_lo, $bar_hi)}] 3.3 [expr {max($bar_lo, $bar_hi)}]

    set out_lo [expr {$yt + $side * 1.555}]
    set out_hi [expr {$yt + $side * 1.925}]
    stack m2 m5 -13.5 $out_lo 3.3 $out_hi
    stack m5 m6 -13.5 [expr {$yt + $side * 1.3}] 3.3 [expr {$yt + $side * 2.4}] 0.1
    rect m6 -21.0 [expr {$yt + $side * 1.0}] 7.6 [expr {$yt + $side * 2.6}]
}

# GATE CHANNEL
# Four gate lines run down between the series rows and the arm straps: the shunt of arm a,
# the series gate of arm a, then those of arm b, which drop to Metal1 to pass arm a.

set jog {sa 21.3 ga 20.8 gb 20.3 sb 19.8}
set channel {sa 4.0 ga 5.75 gb 6.45 sb 7.25}
set top_via 14.825

set drop [dict create sa [expr {$shunt_y + 1.495}] ga $top_via gb $top_via sb $top_via]

foreach {net x} $channel {
    rect m4 [expr {$x - 0.15}] [expr {[dict get $jog $net] + 0.15}] [expr {$x + 0.15}] [dict get $drop $net]
}
via_stack m2 m4 4.0 [expr {$shunt_y + 1.495}] 0.6 0.25
via_stack m2 m4 5.75 $top_via 0.4 0.35
via_stack m1 m4 6.45 $top_via 0.4 0.35
via_stack m1 m4 7.25 $top_via 0.4 0.35
rect m1 6.3 15.0 6.6 -0.75
rect m2 $gate_left -0.75 6.6 -0.45
rect via1 6.35 -0.7 6.55 -0.5
rect m1 7.1 15.0 7.4 [expr {-$shunt_y - 1.57}]
rect m2 4.5 [expr {-$shunt_y - 1.57}] 7.4 [expr {-$shunt_y - 1.37}]
rect via1 7.15 [expr {-$shunt_y - 1.57}] 7.35 [expr {-$shunt_y - 1.37}]

# TopMetal1 ground over the channel, from one termination return to the other and the port
rect m6 5.0 [expr {-$term_y - 2.6}] 7.6 48.0

# COMMON NODE
# The calibration shunt and the top-up MIM sit left of the c strap in the upper half, so
# the port at c stays open on the left. Their ground is a Metal5 link to the TopMetal1 plate.

set calshunt_x -15.0
set calshunt_y 12.8
place sg13_lv_nmos xc $calshunt_x $calshunt_y "w 2.5 l 0.13 nf 16 m 1 guard 1 conn_gates 1"
set first [stripe $calshunt_x 16 0]
set last [stripe $calshunt_x 16 15]
stack m3 m5 [expr {$first - 0.1}] [expr {$calshunt_y - 1.115}] [expr {$c_left + 0.1}] [expr {$calshunt_y - 0.105}]
stripe_vias $calshunt_x 16 0 [expr {$calshunt_y - 1.035}] [expr {$calshunt_y - 0.19}]
rect m3 -21.0 [expr {$calshunt_y + 0.105}] [expr {$last + 0.1}] [expr {$calshunt_y + 1.115}]
stripe_vias $calshunt_x 16 1 [expr {$calshunt_y + 0.19}] [expr {$calshunt_y + 1.035}]
stack m3 m5 -21.0 [expr {$calshunt_y + 0.105}] -19.5 [expr {$calshunt_y + 1.115}]
rect m2 -22.1 [expr {$calshunt_y + 1.37}] [expr {$first + 0.1}] [expr {$calshunt_y + 1.57}]
via_stack m2 m3 -21.95 [expr {$calshunt_y + 1.47}] 0.6 0.25

set mim_x -14.5
set mim_y 6.05
set mim_side 5.89
place cap_cmim xm $mim_x $mim_y "w $mim_side l $mim_side"
rect m6 -11.9 4.0 [expr {$c_left + 0.1}] 8.0
rect m5 -21.0 3.0 -18.0 9.0
rect m5 -21.0 3.0 -19.5 [expr {$term_y + 2.6}]
stack m5 m6 -21.0 [expr {$term_y + 1.0}] -19.5 [expr {$term_y + 2.6}] 0.1

# DRIVERS
# One row of NMOS under one row of PMOS, each device in its own column. Every terminal
# rises on Metal3 to a Metal4 track of its net: gates below the NMOS and above the PMOS,
# drains and sources between the rows. Risers at the left join the three levels of a net.

set base 25.5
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
set resistors {gc -21.95 sa 17.0 ga 19.5 gb 22.0 sb 24.5}
foreach {net x} $resistors {
    place rppd rg$net $x $resistor_y "w 0.5 l 9.5 bar 0"
    set top [expr {$resistor_y + 4.99}]
    set bottom [expr {$resistor_y - 4.99}]
    via_stack m2 m3 $x $top 0.36 0.37
    stub $x 0.3 $top mid $net
    via_stack m2 m3 $x $bottom 0.36 0.37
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
    rect m4 -22.25 [expr {[track_y mid $net] - 0.15}] 24.8 [expr {[track_y mid $net] + 0.15}]
}

set top_edge 48.0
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

# ring lines to the supply tracks, and the ground track up to TopMetal1
via_stack m1 m3 -15.4 [expr {$nmos_y - 1.09}]
stub -15.4 0.3 [expr {$nmos_y - 1.09}] mid vss
via_stack m1 m3 -14.8 [expr {$pmos_y + 1.59}]
rect m3 -14.95 [expr {[track_y mid vdd] - 0.15}] -14.65 $top_edge
rect via3 -14.9 [expr {[track_y mid vdd] - 0.1}] -14.7 [expr {[track_y mid vdd] + 0.1}]
set yv [track_y mid vss]
rect via4 5.2 [expr {$yv - 0.1}] 7.4 [expr {$yv + 0.1}]
stack m5 m6 5.0 [expr {$yv - 0.6}] 7.6 [expr {$yv + 0.6}] 0.1

# PORTS

pin c m6 $c_left -0.5 [expr {$c_left + 1.0}] 0.5
pin a m5 [expr {$arm_right - 1.0}] 7.0 $arm_right 8.0
pin b m5 [expr {$arm_right - 1.0}] -8.0 $arm_right -7.0
pin sel m3 -19.15 [expr {$top_edge - 0.5}] -18.85 $top_edge
pin cal m3 -18.55 [expr {$top_edge - 0.5}] -18.25 $top_edge
pin vdd m3 -14.95 [expr {$top_edge - 0.5}] -14.65 $top_edge
pin vss m6 5.0 [expr {$top_edge - 1.0}] 7.6 $top_edge

gds write spdt.gds
quit -noprompt
