proc rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} return
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Vias are drawn as strips three cuts wide across the current, so that no strip is a large
# array (wider spacing) and each strip is extracted as a contact of its own.
proc vias {via x0 y0 x1 y1 {pitch 1.4} {width 1.02} {least 0.29}} {
    if {$y1 - $y0 < $least || $x1 - $x0 < $least} return
    if {$x1 - $x0 >= $y1 - $y0} {
        for {set x $x0} {$x + $least <= $x1 + 1e-6} {set x [expr {$x + $pitch}]} {
            rect $via $x $y0 [expr {min($x + $width, $x1)}] $y1
        }
    } else {
        for {set y $y0} {$y + $least <= $y1 + 1e-6} {set y [expr {$y + $pitch}]} {
            rect $via $x0 $y $x1 [expr {min($y + $width, $y1)}]
        }
    }
}

set cutof {m1 via1 m2 via2 m3 via3 m4 via4 m5 via5 m6}
proc cut {lower} {
    global cutof
    return [lindex $cutof [expr {[lsearch $cutof $lower] + 1}]]
}

# metal on every layer of a stack, with vias between them over vx0 to vx1
proc stack {layers x0 y0 x1 y1 {vx0 {}} {vx1 {}} {vy1 {}}} {
    foreach layer $layers {rect $layer $x0 $y0 $x1 $y1}
    if {$vx0 ne {}} {set x0 [expr {$vx0 - 0.06}]}
    if {$vx1 ne {}} {set x1 [expr {$vx1 + 0.06}]}
    if {$vy1 ne {}} {set y1 [expr {$vy1 + 0.06}]}
    for {set i 0} {$i < [llength $layers] - 1} {incr i} {
        set via [cut [lindex $layers $i]]
        if {$via eq "via5"} {
            vias via5 [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x1 - 0.35}] [expr {$y1 - 0.35}] 2.0 1.46 0.62
        } else {
            vias $via [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
        }
    }
}

proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# SWITCH BLOCK
# One cell, placed four times around a ring: a, Maa, a2, Mba, b, Mbb, b2, Mab. Each switch is
# two rows of 36 fingers. The sources leave the rows on Metal1 into combs above and below that
# run left to the source spine, the drains on Metal1 into a bus between the rows that runs
# right to the drain spine, so that no metal of one terminal lies over the other.
set nf 36
set comb 2.9
set split 4.0
set xr [expr {0.4 + 0.51 * $nf}]
set ws 7.0
set gap 0.9
set collector {m2 m3 m4 m5}
set spine {m2 m3 m4 m5 m6}

set yd [expr {3.3 + $split}]
set ybot [expr {-0.03 - $comb}]
set ytop [expr {$yd + 3.05 + $comb}]
set xs0 [expr {-$gap - $ws}]
set xs1 [expr {-$gap}]
set xd0 [expr {$xr + $gap}]
set xd1 [expr {$xr + $gap + $ws}]
set xpoly [expr {0.47 + 0.51 * ($nf - 1)}]

# Contacts cover 90% of each stripe, which still gives seven per stripe but shortens the
# Metal1 that faces the other terminal. m1lo and m1hi are where the generator's Metal1 ends.
set cover 90
set m1lo [expr {1.525 - 0.01225 * $cover}]
set m1hi [expr {1.425 + 0.01225 * $cover}]

cellname create dpdt_switch
load dpdt_switch
cellname delete (UNNAMED)

foreach row {up dn} y [list 0 $yd] {
    box 0 ${y}um 0 ${y}um
    magic::gencell sg13g2::sg13_lv_nmos $row w 2.585 l 0.13 nf $nf m 1 guard 0 conn_gates 1 \
        diffcov $cover viagate 0 viasrc 0 viadrn 0 topc 0 botc 0
}

# sources reach the combs and drains the bus, all on Metal1
for {set k 0} {$k <= $nf} {incr k} {
    set x [expr {0.15 + 0.51 * $k}]
    if {$k % 2} {
        rect m1 [expr {$x - 0.13}] -0.05 [expr {$x + 0.13}] $m1lo
        rect m1 [expr {$x - 0.13}] [expr {$yd + $m1hi}] [expr {$x + 0.13}] [expr {$yd + 3.0}]
    } else {
        rect m1 [expr {$x - 0.15}] $m1hi [expr {$x + 0.15}] 2.95
        rect m1 [expr {$x - 0.15}] $yd [expr {$x + 0.15}] [expr {$yd + $m1lo}]
    }
}

# The gates are joined by poly strips beyond the drain ends instead of the generator's
# Metal1 bars, so that the drains reach their bus on Metal1 without a Via1 each.
foreach g0 [list 2.9 [expr {$yd - 0.3}]] {
    rect poly -0.55 $g0 $xpoly [expr {$g0 + 0.35}]
    rect pc -0.48 [expr {$g0 + 0.095}] -0.32 [expr {$g0 + 0.255}]
}

# DRAIN BUS
set b0 2.9
set b1 [expr {$yd + 0.05}]
rect m1 0.0 $b0 $xr $b1
vias via1 0.06 [expr {$b0 + 0.06}] [expr {$xr - 0.06}] [expr {$b1 - 0.06}]
stack $collector 0.05 $b0 [expr {$xd0 + 0.5}] $b1 0.1 [expr {$xd0 - 0.3}]

# substrate tie under the ground line, clear of the rows
rect psd [expr {$xr + 0.2}] 3.5 [expr {$xr + 0.6}] [expr {$yd - 0.5}]
rect psc [expr {$xr + 0.32}] 3.57 [expr {$xr + 0.48}] [expr {$yd - 0.57}]

# SOURCE COMBS
foreach {c0 c1 b0 b1} [list $ybot 0.07 $ybot -0.03 [expr {$yd + 2.95}] $ytop [expr {$yd + 3.05}] $ytop] {
    rect m1 0.0 $c0 $xr $c1
    vias via1 0.06 [expr {$b0 + 0.06}] [expr {$xr - 0.06}] [expr {$b1 - 0.06}]
    stack $collector [expr {$xs1 - 0.5}] $b0 $xr $b1 [expr {$xs1 + 0.3}] [expr {$xr - 0.06}]
}

# gate and ground lines, both leaving at the top
rect m1 -0.55 2.95 -0.25 $ytop
rect m1 [expr {$xr + 0.25}] 3.5 [expr {$xr + 0.55}] $ytop

# SPINES
# Cuts stay back from the ends where the next block's spine abuts, so that the two cells'
# cuts keep their spacing.
stack $spine $xs0 $ybot $xs1 $ytop [expr {$xs0 + 0.3}]
stack $spine $xd0 $ybot $xd1 $ytop {} {} [expr {$ytop - 0.3}]

save dpdt_switch

# RING
# Block k is turned by k quarter turns anticlockwise about the centre of the ring.
set tx [expr {$xd0 + $ytop}]
set ty [expr {$ytop - $xs0}]
set cx [expr {($tx - $ty) / 2.0}]
set cy [expr {($tx + $ty) / 2.0}]

proc turn {k x y} {
    global cx cy
    set dx [expr {$x - $cx}]
    set dy [expr {$y - $cy}]
    for {set i 0} {$i < $k} {incr i} {
        lassign [list [expr {-$dy}] $dx] dx dy
    }
    return [list [expr {$cx + $dx}] [expr {$cy + $dy}]]
}

proc turned {k layer x0 y0 x1 y1} {
    lassign [turn $k $x0 $y0] u0 v0
    lassign [turn $k $x1 $y1] u1 v1
    rect $layer [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]
}

cellname create dpdt
load dpdt
cellname delete (UNNAMED)

set corner {a2 b b2 a}
for {set k 0} {$k < 4} {incr k} {
    lassign [turn $k 0 0] x y
    box 0 0 0 0
    getcell dpdt_switch [lindex {0 270 180 90} $k] child 0 0 parent ${x}um ${y}um

    # Corner plates are metal only, since cuts over the spines' own would merge into odd shapes.
    foreach layer $spine {
        turned $k $layer $xd0 [expr {$ytop - 1.5}] $xd1 [expr {$ytop + 1.5}]
    }
    lassign [turn $k [expr {$xd0 + $ws / 2}] $ytop] x y
    pin [lindex $corner $k] m6 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]

    # gate line onto Metal2 just inside the ring
    turned $k m1 -0.55 $ytop -0.25 [expr {$ytop + 0.65}]
    turned $k via1 -0.5 [expr {$ytop + 0.33}] -0.3 [expr {$ytop + 0.53}]
    turned $k m2 -0.55 [expr {$ytop + 0.28}] -0.25 [expr {$ytop + 0.58}]
    lappend entry [turn $k -0.4 [expr {$ytop + 0.43}]]
}

# INSIDE THE RING
set xin0 [expr {$cx - ($xd0 - $xs0) / 2.0}]
set xin1 [expr {$cx + ($xd0 - $xs0) / 2.0}]
set yin0 [expr {$cy - ($xd0 - $xs0) / 2.0}]
set yin1 [expr {$cy + ($xd0 - $xs0) / 2.0}]

proc wire {layer x0 y0 x1 y1 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

proc drop {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wire m1 $x [expr {$y - 0.05}] $x [expr {$y + 0.05}]
    wire m2 $x [expr {$y - 0.05}] $x [expr {$y + 0.05}]
}

# the gate resistors and drivers as one group, towards the lower left
set gx [expr {$xin0 + 4.4}]
set ystrip [expr {$yin0 + 4.9}]
proc xline {line} {
    global gx
    return [expr {$gx - 0.8 - 0.6 * $line}]
}

# GATE RESISTORS
# One per gate, in line order (gbb, gaa, gba, gab), each a step higher so that its
# Metal2 feed passes below the resistors before it.
for {set line 0} {$line < 4} {incr line} {
    set x [expr {$gx + 2.5 * $line}]
    set y [expr {$ystrip + $line}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd r$line w 0.5 l 9.5 bar 0
    set xl [xline $line]
    rect via1 [expr {$xl - 0.25}] [expr {$y + 0.65}] [expr {$xl - 0.05}] [expr {$y + 0.85}]
    rect m2 [expr {$xl - 0.3}] [expr {$y + 0.565}] [expr {$x + 0.99}] [expr {$y + 0.935}]
    rect m1 [expr {$x + 0.5}] [expr {$ystrip - 0.6}] [expr {$x + 1.1}] $y
    rect m2 [expr {$x + 0.6}] [expr {$y + 10.5}] [expr {$x + 1.02}] [expr {$y + 10.96}]
    rect via2 [expr {$x + 0.71}] [expr {$y + 10.63}] [expr {$x + 0.91}] [expr {$y + 10.83}]
}
rect m3 [expr {$gx + 0.6}] [expr {$ystrip + 10.5}] [expr {$gx + 3.52}] [expr {$ystrip + 11.95}]
rect m3 [expr {$gx + 5.6}] [expr {$ystrip + 12.5}] [expr {$gx + 8.52}] [expr {$ystrip + 13.95}]

# DRIVERS
# Two inverters: cross to thru, thru to swap, with the PMOS above the NMOS.
set xinv [list [expr {$gx + 11.0}] [expr {$gx + 14.6}]]
foreach x $xinv {
    box ${x}um ${ystrip}um ${x}um ${ystrip}um
    magic::gencell sg13g2::sg13_lv_nmos n[lsearch $xinv $x] w 1 l 0.13 nf 1 m 1 guard 1
    set yp [expr {$ystrip + 3.5}]
    box ${x}um ${yp}um ${x}um ${yp}um
    magic::gencell sg13g2::sg13_lv_pmos p[lsearch $xinv $x] w 2 l 0.13 nf 1 m 1 guard 1
    rect m1 [expr {$x + 1.15}] [expr {$ystrip + 0.8}] [expr {$x + 1.45}] [expr {$ystrip + 1.3}]
    rect m1 [expr {$x + 1.15}] [expr {$yp + 0.8}] [expr {$x + 1.45}] [expr {$yp + 2.3}]
    rect m1 [expr {$x + 0.5}] [expr {$ystrip - 0.6}] [expr {$x + 1.1}] $ystrip
    rect m2 [expr {$x + 0.62}] [expr {$ystrip + 1.665}] [expr {$x + 0.91}] [expr {$yp + 0.515}]
    rect m2 [expr {$x + 0.62}] [expr {$ystrip + 0.0}] [expr {$x + 0.91}] [expr {$ystrip + 0.515}]
    rect m2 [expr {$x + 0.62}] [expr {$yp + 2.665}] [expr {$x + 0.91}] [expr {$yp + 3.2}]
    rect via2 [expr {$x + 0.41}] [expr {$ystrip + 1.0}] [expr {$x + 0.61}] [expr {$ystrip + 1.2}]
    rect via2 [expr {$x + 0.41}] [expr {$yp + 1.5}] [expr {$x + 0.61}] [expr {$yp + 1.7}]
}
lassign $xinv x1 x2
set yp [expr {$ystrip + 3.5}]
rect m1 [expr {$x1 - 0.08}] [expr {$yp + 3.1}] [expr {$x2 + 1.61}] [expr {$yp + 3.26}]
rect m1 [expr {$gx - 0.3}] [expr {$ystrip - 0.6}] [expr {$x2 + 1.61}] [expr {$ystrip - 0.3}]

# thru: first inverter's drains, the second inverter's gate and two resistors
rect m3 [expr {$x1 + 0.36}] [expr {$ystrip + 0.1}] [expr {$x1 + 0.61}] [expr {$ystrip + 10.8}]
rect m3 [expr {$x1 + 0.36}] [expr {$ystrip + 0.1}] [expr {$x2 + 0.93}] [expr {$ystrip + 0.55}]
rect via2 [expr {$x2 + 0.665}] [expr {$ystrip + 0.26}] [expr {$x2 + 0.865}] [expr {$ystrip + 0.46}]
rect m3 [expr {$gx + 0.6}] [expr {$ystrip + 10.5}] [expr {$x1 + 0.61}] [expr {$ystrip + 10.8}]

# swap: second inverter's drains and the other two resistors
rect m3 [expr {$x2 + 0.36}] [expr {$ystrip + 0.95}] [expr {$x2 + 0.61}] [expr {$ystrip + 12.9}]
rect m3 [expr {$gx + 5.6}] [expr {$ystrip + 12.5}] [expr {$x2 + 0.61}] [expr {$ystrip + 12.9}]

# GATE FEEDS
# Each block's gate enters on Metal2 at its own side of the ring. Three of them come round
# to the resistor group's left side along tracks below it, the gate of Mab straight across.
lassign $entry eaa eba ebb eab
set yt [lmap t {3.83 2.43 3.13} {expr {$yin0 + $t}}]
set xbb [expr {$xin1 - 2.75}]
set xba [expr {$xin1 - 2.1}]
set ybend [expr {$yin1 - 2.7}]
lassign $eaa x y
wire m2 $x $y $x [lindex $yt 1]
wire m2 $x [lindex $yt 1] [xline 1] [lindex $yt 1]
lassign $eba x y
wire m2 $x $y $xba $y
wire m2 $xba $y $xba [lindex $yt 2]
wire m2 $xba [lindex $yt 2] [xline 2] [lindex $yt 2]
lassign $ebb x y
wire m2 $x $y $x $ybend
wire m2 $x $ybend $xbb $ybend
wire m2 $xbb $ybend $xbb [lindex $yt 0]
wire m2 $xbb [lindex $yt 0] [xline 0] [lindex $yt 0]
for {set line 0} {$line < 3} {incr line} {
    set x [expr {[xline $line] - 0.15}]
    drop $x [lindex $yt $line]
    wire m1 $x [lindex $yt $line] $x [expr {$ystrip + $line + 0.85}]
}
lassign $eab x y
set x3 [expr {[xline 3] - 0.15}]
wire m2 $x $y $x3 $y
drop $x3 $y
wire m1 $x3 [expr {$ystrip + 3.65}] $x3 $y

# GROUND
# The blocks' ties join the drivers' ground along the bottom, the right side and the top.
set yg0 [expr {$yin0 + 1.7}]
set yg1 [expr {$yin1 - 1.65}]
set xg [expr {$xin1 - 1.28}]
lassign [turn 0 [expr {$xr + 0.4}] $ytop] xe y
wire m1 $xe $y $xe $yg0 0.3
lassign [turn 3 [expr {$xr + 0.4}] $ytop] x y
wire m1 $x $y [expr {$x + 0.75}] $y 0.3
wire m1 [expr {$x + 0.75}] $y [expr {$x + 0.75}] $yg0 0.3
wire m1 [expr {$x + 0.75}] $yg0 $xe $yg0 0.4
wire m1 $xg $yg0 $xg $yg1 0.4
lassign [turn 1 [expr {$xr + 0.4}] $ytop] x y
wire m1 $x $y [expr {$xg + 0.2}] $y 0.3
wire m1 $xg $y $xg $yg1 0.4
lassign [turn 2 [expr {$xr + 0.4}] $ytop] x y
wire m1 $x $y $x $yg1 0.3
wire m1 $x $yg1 $xg $yg1 0.4
rect m1 [expr {$x2 + 1.61}] [expr {$ystrip - 0.6}] [expr {$xg + 0.2}] [expr {$ystrip - 0.3}]

# PORTS
pin cross m2 [expr {$x1 + 0.62}] [expr {$ystrip + 0.0}] [expr {$x1 + 0.91}] [expr {$ystrip + 0.515}]
pin vdd m1 $x2 [expr {$yp + 3.1}] [expr {$x2 + 1.0}] [expr {$yp + 3.26}]
pin vss m1 [expr {$x2 - 1.0}] [expr {$ystrip - 0.6}] $x2 [expr {$ystrip - 0.3}]

writeall force
gds write dpdt.gds
quit -noprompt
