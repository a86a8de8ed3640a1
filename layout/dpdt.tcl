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
proc stack {layers x0 y0 x1 y1 {vx0 {}} {vx1 {}}} {
    foreach layer $layers {rect $layer $x0 $y0 $x1 $y1}
    if {$vx0 ne {}} {set x0 [expr {$vx0 - 0.06}]}
    if {$vx1 ne {}} {set x1 [expr {$vx1 + 0.06}]}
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

cellname create dpdt
load dpdt
cellname delete (UNNAMED)

# The four switches are 72 fingers each, folded into rows of nf fingers. Rows come in pairs
# that share a drain plate, and each switch's pairs are spread over the whole height.
# Gates are contacted on the drain side only, so that the sources leave on Metal1 and skip
# a Via1, which is a third of the stripe resistance.
set nf 12
set npair [expr {144 / $nf}]
set band 3.0
set midgap 0.6
set xr [expr {0.4 + 0.51 * $nf}]
set hm1 [expr {$band / 2.0}]
set hm2 [expr {($band - 0.2) / 2.0}]

# ZONES
# left of the array: the inner spine (b) over the gate lines, then the outer spine (a);
# right of it: the inner spine (a2) over the ground line, then the outer spine (b2)
set wi 8.0
set wo 10.0
set wgap 1.64
set xline 0.8
set xbi1 -0.3
set xbi0 [expr {$xbi1 - $wi}]
set xao1 [expr {$xbi0 - $wgap}]
set xao0 [expr {$xao1 - $wo}]
set xgnd [expr {$xr + 0.3}]
set xai0 [expr {$xr + 0.3}]
set xai1 [expr {$xai0 + $wi}]
set xbo0 [expr {$xai1 + $wgap}]
set xbo1 [expr {$xbo0 + $wo}]
set rgap 0.3
set dx0 0.3
set sx1 [expr {$xr - 0.6}]
set upper {m3 m4 m5}
set outer {m2 m3 m4 m5 m6}
set inner {m4 m5 m6}

# PAIRS
set switch {}
set left {}
set right {}
for {set p 0} {$p < $npair} {incr p} {
    lappend switch [lindex {aa ab bb ba} [expr {$p % 4}]]
    lappend left [lindex {a a b b} [expr {$p % 4}]]
    lappend right [lindex {a2 b2 b2 a2} [expr {$p % 4}]]
}
set y 0.0
for {set p 0} {$p < $npair} {incr p} {
    if {$p > 0} {
        set y [expr {$y + 6.7 + $band}]
        if {[lindex $left $p] ne [lindex $left [expr {$p - 1}]]} {set y [expr {$y + $midgap}]}
    }
    lappend ypair $y
}
set ybot [expr {[lindex $ypair 0] - 0.03 - $hm2}]
set ytop [expr {[lindex $ypair end] + 3.7 + 3.17 + $hm2}]

for {set p 0} {$p < $npair} {incr p} {
    set y [lindex $ypair $p]
    set yd [expr {$y + 3.7}]
    box 0 ${y}um 0 ${y}um
    magic::gencell sg13g2::sg13_lv_nmos up$p w 2.585 l 0.13 nf $nf m 1 guard 0 conn_gates 1 \
        viagate 0 viasrc 0 topc 1 botc 0
    box 0 ${yd}um 0 ${yd}um
    magic::gencell sg13g2::sg13_lv_nmos dn$p w 2.585 l 0.13 nf $nf m 1 guard 0 conn_gates 1 \
        viagate 0 viasrc 0 topc 0 botc 1

    # sources reach the combs on Metal1
    for {set k 1} {$k < $nf} {incr k 2} {
        set x [expr {0.15 + 0.51 * $k}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.05}] [expr {$x + 0.13}] [expr {$y + 0.3}]
        rect m1 [expr {$x - 0.13}] [expr {$yd + 2.85}] [expr {$x + 0.13}] [expr {$yd + 3.12}]
    }

    # The generator's guard ring sits too close to the gates when they are contacted on one
    # side only (pSD.j), so the rows have no ring and share this tie between the gate bars.
    rect psd 0.0 [expr {$y + 3.27}] $xr [expr {$y + 3.57}]
    rect psc 0.07 [expr {$y + 3.34}] [expr {$xr - 0.07}] [expr {$y + 3.5}]
    rect m1 0.0 [expr {$y + 3.29}] [expr {$xgnd + 0.5}] [expr {$y + 3.55}]

    # drain plate over both rows, and its upper region
    set d0 [expr {$y + 0.21}]
    set d1 [expr {$yd + 2.93}]
    set u0 [expr {$y + 1.475 + $rgap / 2}]
    set u1 [expr {$yd + 1.665 - $rgap / 2}]
    if {[lindex $right $p] eq "a2"} {
        rect m2 0.05 $d0 $xai1 $d1
        stack $upper $dx0 $u0 $xai0 $u1 [expr {$dx0 + 0.06}] [expr {$xai0 - 0.35}]
        rect m3 $xai0 $u0 $xai1 $u1
        vias via2 0.05 [expr {$u0 + 0.06}] [expr {$xai1 - 0.06}] [expr {$u1 - 0.06}]
        vias via3 [expr {$xai0 + 0.06}] [expr {$u0 + 0.06}] [expr {$xai1 - 0.06}] [expr {$u1 - 0.06}]
    } else {
        rect m2 0.05 $d0 $xbo1 $d1
        rect m3 [expr {$xai0 - 0.3}] $u0 $xbo1 $u1
        stack $upper $dx0 $u0 [expr {$xai0 - 0.3}] $u1
        vias via2 0.05 [expr {$u0 + 0.06}] [expr {$xbo0 - 0.35}] [expr {$u1 - 0.06}]
    }

    # gates join at the left end and run to their line, over the others on Metal2
    set line [lsearch {bb aa ba ab} [lindex $switch $p]]
    set xl [expr {-$xline - 0.6 * $line}]
    rect m1 -0.55 [expr {$y + 2.91}] 0.3 [expr {$y + 3.07}]
    rect m1 -0.55 [expr {$yd + 0.07}] 0.3 [expr {$yd + 0.23}]
    rect m1 -0.55 [expr {$y + 2.91}] -0.25 [expr {$yd + 0.23}]
    if {$line == 0} {
        rect m1 [expr {$xl - 0.3}] [expr {$y + 3.22}] -0.25 [expr {$y + 3.62}]
    } else {
        rect via1 -0.5 [expr {$y + 3.32}] -0.3 [expr {$y + 3.52}]
        rect m2 [expr {$xl - 0.3}] [expr {$y + 3.27}] -0.25 [expr {$y + 3.57}]
        rect via1 [expr {$xl - 0.25}] [expr {$y + 3.32}] [expr {$xl - 0.05}] [expr {$y + 3.52}]
    }
}

# SOURCE COMBS
# A comb shared by two pairs is drawn once; half combs at the ends and where the node changes.
set bands {}
for {set p 0} {$p <= $npair} {incr p} {
    set below [expr {$p > 0 ? [lindex $left [expr {$p - 1}]] : ""}]
    set above [expr {$p < $npair ? [lindex $left $p] : ""}]
    if {$below ne ""} {set yd [expr {[lindex $ypair [expr {$p - 1}]] + 3.7}]}
    if {$above ne ""} {set yu [lindex $ypair $p]}
    if {$below ne "" && $below eq $above} {
        lappend bands [list $below [expr {$yd + 3.07}] [expr {$yu + 0.07}] [expr {$yd + 3.17}] [expr {$yu - 0.03}] \
            [expr {$yd + 1.665 + $rgap / 2}] [expr {$yu + 1.475 - $rgap / 2}]]
        continue
    }
    if {$below ne ""} {
        lappend bands [list $below [expr {$yd + 3.07}] [expr {$yd + 3.07 + $hm1}] [expr {$yd + 3.17}] \
            [expr {$yd + 3.17 + $hm2}] [expr {$yd + 1.665 + $rgap / 2}] [expr {$yd + 3.17 + $hm2}]]
    }
    if {$above ne ""} {
        lappend bands [list $above [expr {$yu + 0.07 - $hm1}] [expr {$yu + 0.07}] [expr {$yu - 0.03 - $hm2}] \
            [expr {$yu - 0.03}] [expr {$yu - 0.03 - $hm2}] [expr {$yu + 1.475 - $rgap / 2}]]
    }
}
foreach b $bands {
    lassign $b node c0 c1 b0 b1 u0 u1
    rect m1 0.0 $c0 $xr $c1
    vias via1 0.06 [expr {max($c0, $b0) + 0.06}] [expr {$xr - 0.06}] [expr {min($c1, $b1) - 0.06}]
    if {$node eq "a"} {
        rect m2 $xao1 $b0 $xr $b1
        rect m3 $xao1 $u0 $sx1 $u1
        stack $upper [expr {$xbi1 + 0.3}] $u0 $sx1 $u1 [expr {$xbi1 + 0.65}] [expr {$sx1 - 0.06}]
        vias via2 [expr {$xao1 + 0.35}] [expr {$b0 + 0.06}] [expr {$xr - 0.2}] [expr {$b1 - 0.06}]
    } else {
        rect m2 $xbi0 $b0 $xr $b1
        stack $upper $xbi0 $u0 $sx1 $u1 [expr {$xbi1 + 0.35}] [expr {$sx1 - 0.06}]
        vias via2 [expr {$xbi0 + 0.06}] [expr {$b0 + 0.06}] [expr {$xr - 0.2}] [expr {$b1 - 0.06}]
        vias via3 [expr {$xbi0 + 0.06}] [expr {$u0 + 0.06}] [expr {$xbi1 - 0.06}] [expr {$u1 - 0.06}]
    }
}

# SPINES
stack $outer $xao0 $ybot $xao1 $ytop
stack $inner $xbi0 $ybot $xbi1 $ytop
stack $inner $xai0 $ybot $xai1 $ytop
stack $outer $xbo0 $ybot $xbo1 $ytop

# GATE AND GROUND LINES
set ystrip [expr {$ytop + 1.5}]
for {set line 0} {$line < 4} {incr line} {
    set xl [expr {-$xline - 0.6 * $line}]
    rect m1 [expr {$xl - 0.3}] [expr {[lindex $ypair 0] + 2.91}] $xl [expr {$ystrip + $line + 1.0}]
}
rect m1 $xgnd $ybot [expr {$xgnd + 0.5}] [expr {$ystrip - 0.3}]

# GATE RESISTORS
# One per gate, in line order (gbb, gaa, gba, gab), each a step higher so that its
# Metal2 feed passes below the resistors before it.
for {set line 0} {$line < 4} {incr line} {
    set x [expr {2.5 * $line}]
    set y [expr {$ystrip + $line}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd r$line w 0.5 l 9.5 bar 0
    set xl [expr {-$xline - 0.6 * $line}]
    rect via1 [expr {$xl - 0.25}] [expr {$y + 0.65}] [expr {$xl - 0.05}] [expr {$y + 0.85}]
    rect m2 [expr {$xl - 0.3}] [expr {$y + 0.565}] [expr {$x + 0.99}] [expr {$y + 0.935}]
    rect m1 [expr {$x + 0.5}] [expr {$ystrip - 0.6}] [expr {$x + 1.1}] $y
    rect m2 [expr {$x + 0.6}] [expr {$y + 10.5}] [expr {$x + 1.02}] [expr {$y + 10.96}]
    rect via2 [expr {$x + 0.71}] [expr {$y + 10.63}] [expr {$x + 0.91}] [expr {$y + 10.83}]
}
rect m3 0.6 [expr {$ystrip + 10.5}] 3.52 [expr {$ystrip + 11.95}]
rect m3 5.6 [expr {$ystrip + 12.5}] 8.52 [expr {$ystrip + 13.95}]

# DRIVERS
# Two inverters: cross to thru, thru to swap, with the PMOS above the NMOS.
set xinv [list 11.0 14.6]
foreach x $xinv {
    box ${x}um ${ystrip}um ${x}um ${ystrip}um
    magic::gencell sg13g2::sg13_lv_nmos n$x w 1 l 0.13 nf 1 m 1 guard 1
    set yp [expr {$ystrip + 3.5}]
    box ${x}um ${yp}um ${x}um ${yp}um
    magic::gencell sg13g2::sg13_lv_pmos p$x w 2 l 0.13 nf 1 m 1 guard 1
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
rect m1 -0.3 [expr {$ystrip - 0.6}] [expr {$x2 + 1.61}] [expr {$ystrip - 0.3}]

# thru: first inverter's drains, the second inverter's gate and two resistors
rect m3 [expr {$x1 + 0.36}] [expr {$ystrip + 0.1}] [expr {$x1 + 0.61}] [expr {$ystrip + 10.8}]
rect m3 [expr {$x1 + 0.36}] [expr {$ystrip + 0.1}] [expr {$x2 + 0.93}] [expr {$ystrip + 0.55}]
rect via2 [expr {$x2 + 0.665}] [expr {$ystrip + 0.26}] [expr {$x2 + 0.865}] [expr {$ystrip + 0.46}]
rect m3 0.6 [expr {$ystrip + 10.5}] [expr {$x1 + 0.61}] [expr {$ystrip + 10.8}]

# swap: second inverter's drains and the other two resistors
rect m3 [expr {$x2 + 0.36}] [expr {$ystrip + 0.95}] [expr {$x2 + 0.61}] [expr {$ystrip + 12.9}]
rect m3 5.6 [expr {$ystrip + 12.6}] [expr {$x2 + 0.61}] [expr {$ystrip + 12.9}]

# PORTS
set ym [expr {($ybot + $ytop) / 2.0}]
pin a m6 $xao0 $ym [expr {$xao0 + 1.0}] [expr {$ym + 1.0}]
pin b m6 [expr {$xbi0 + 1.0}] $ym [expr {$xbi0 + 2.0}] [expr {$ym + 1.0}]
pin a2 m6 [expr {$xai1 - 2.0}] $ym [expr {$xai1 - 1.0}] [expr {$ym + 1.0}]
pin b2 m6 [expr {$xbo1 - 1.0}] $ym $xbo1 [expr {$ym + 1.0}]
pin cross m2 [expr {$x1 + 0.62}] [expr {$ystrip + 0.0}] [expr {$x1 + 0.91}] [expr {$ystrip + 0.515}]
pin vdd m1 $x2 [expr {$yp + 3.1}] [expr {$x2 + 1.0}] [expr {$yp + 3.26}]
pin vss m1 [expr {$x2 - 1.0}] [expr {$ystrip - 0.6}] $x2 [expr {$ystrip - 0.3}]

writeall force
gds write dpdt.gds
quit -noprompt
