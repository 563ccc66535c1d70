# Run from build/layout with the kit's magicrc; writes sc_core.mag and sc_core.gds there.
# Lengths are in um. Every shape left of the axis (side p) is drawn again mirrored (side n),
# with the p and n nets swapped, so the two halves are exact mirror images.

drc off
snap internal
crashbackups stop
load sc_core

proc iu {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values [iu $xa] [iu $ya] [iu $xb] [iu $yb]
    paint $layer
}

# shapes of one half, in distance d from the axis
proc hrect {s layer d1 y1 d2 y2} { rect $layer [expr {$s * $d1}] $y1 [expr {$s * $d2}] $y2 }

proc hsquare {s layer d y size} {
    set h [expr {$size / 2.0}]
    hrect $s $layer [expr {$d - $h}] [expr {$y - $h}] [expr {$d + $h}] [expr {$y + $h}]
}

proc hlabel {s name layer d y} {
    set x [expr {$s * $d}]
    box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $name c $layer
}

# net of a half: own side or the other side
proc net {s kind base} {
    set own [expr {$s < 0 ? "p" : "n"}]
    set other [expr {$s < 0 ? "n" : "p"}]
    if {$kind eq "own"} { return $base$own }
    return $base$other
}

# device cells, one generator call per size
proc makedevice {generator args} {
    box 0 0 0 0
    magic::gencell sky130::$generator proto {*}$args
    set def [instance list celldef proto]
    select cell proto
    delete
    return $def
}

proc place {def x y flip} {
    if {$flip} {
        getcell $def h child 0 0 parent [iu $x] [iu $y]
    } else {
        getcell $def child 0 0 parent [iu $x] [iu $y]
    }
}

set unit [makedevice sky130_fd_pr__cap_mim_m3_1 w 9.85 l 9.85]
set trimcap(b0) [makedevice sky130_fd_pr__cap_mim_m3_1 w 4.426 l 4.426]
set trimcap(b1) [makedevice sky130_fd_pr__cap_mim_m3_1 w 6.322 l 6.322]
set trimcap(b2) [makedevice sky130_fd_pr__cap_mim_m3_1 w 9.002 l 9.002]
set trimcap(b3) $trimcap(b2)
set trimcap(b4) $trimcap(b2)
set capsize(F) 9.85
set capsize(T) 9.85
set capsize(D) 9.85
set capsize(b0) 4.43
set capsize(b1) 6.32
set capsize(b2) 9.0
set capsize(b3) 9.0
set capsize(b4) 9.0

# Guard rings of neighbouring gates merge, so their sides carry no contacts except at the row ends.
foreach w {2 4 8 10 20} {
    set nfet($w) [makedevice sky130_fd_pr__nfet_g5v0d10v5 w $w l 0.5 nf 1 glc 0 grc 0]
    set pfet($w) [makedevice sky130_fd_pr__pfet_g5v0d10v5 w $w l 0.5 nf 1 glc 0 grc 0]
}
foreach s {-1 1} left {1 0} right {0 1} {
    set nfetend($s) [makedevice sky130_fd_pr__nfet_g5v0d10v5 w 2 l 0.5 nf 1 glc $left grc $right]
    set pfetend($s) [makedevice sky130_fd_pr__pfet_g5v0d10v5 w 4 l 0.5 nf 1 glc $left grc $right]
}

# a mim whose capm is centred on (xc, yc), bottom-plate via3 to the outside of its half
proc placecap {def s d y} {
    if {$s < 0} {
        place $def [expr {-$d - 0.73}] $y 1
    } else {
        place $def [expr {$d + 0.73}] $y 0
    }
}

# array
# Columns of one half from the axis outwards. Every column holds units of one side only, so
# its top plates share one met4 strap; the pattern p n n p | n p p n puts the centroids of
# both sides on the axis. Rows are listed from the bottom: F is Cf, T is Ct, b0 to b4 trim bits.
set columns {
    {own  {T b1 T T T T T F F F T T T T T T T}}
    {other {T T T T T T F F b2 F F T T T T T T}}
    {other {b4 b4 T T T T T T F T T T T T T b4 b4}}
    {own  {b3 T T T T T T F T F T T T T T b0 b3}}
}
set channelnets {
    {cf ct t1}
    {cf ct t2}
    {cf ct t4}
    {cf ct t3 t0}
}
set pitchx 18.0
set pitchy 11.5
set axisd 5.875
set rows 17
set ringd [expr {$axisd + 4 * $pitchx}]
proc rowy {r} {
    global pitchy rows
    if {$r >= $rows} { return [expr {$r * $pitchy + 4.0}] }
    return [expr {$r * $pitchy}]
}
set ytop [rowy $rows]
set ybottom [rowy -1]

# channel wires (met2) beside each column, each net's lowest and highest tab
set wirenets {}
foreach s {-1 1} {
    for {set c 0} {$c < 4} {incr c} {
        set dc [expr {$axisd + $c * $pitchx}]
        set side [lindex $columns $c 0]
        set map [lindex $columns $c 1]
        set nets [lindex $channelnets $c]
        for {set r 0} {$r < $rows} {incr r} {
            set kind [lindex $map $r]
            set y [rowy $r]
            if {[string match b* $kind]} {
                placecap $trimcap($kind) $s $dc $y
                set base "t[string index $kind 1]"
            } else {
                placecap $unit $s $dc $y
                set base [expr {$kind eq "F" ? "cf" : "ct"}]
            }
            set k [lsearch $nets $base]
            set wire [expr {$dc + 6.585 + 0.9 + $k * 1.2}]
            set edge [expr {$dc + $capsize($kind) / 2.0 + 1.66 - 0.3}]
            hrect $s metal3 $edge [expr {$y - 0.4}] [expr {$wire + 0.3}] [expr {$y + 0.4}]
            hsquare $s via2 $wire $y 0.3
            set name [net $s $side $base]
            set key "$s,$c,$k"
            if {![info exists wiretop($key)]} {
                set wiretop($key) $y
                set wirenet($key) $name
                set wired($key) $wire
            }
            set wiretop($key) [expr {max($wiretop($key), $y)}]
        }

        # summing-node strap over the column, via4 to met5 above the last row
        set ystrap [expr {[rowy [expr {$rows - 1}]] + 7.75}]
        hrect $s metal4 [expr {$dc - 1.5}] [rowy 0] [expr {$dc + 1.5}] [expr {$ystrap + 0.9}]
        hsquare $s via4 $dc $ystrap 1.2
        hsquare $s metal5 $dc $ystrap 1.8
        set sum [expr {[net $s $side x] eq "xp" ? "sump" : "sumn"}]
        lappend strap($sum) [list $s $dc]
    }
}

# dummy ring, both plates on vss
foreach s {-1 1} {
    for {set c 0} {$c < 4} {incr c} {
        set dc [expr {$axisd + $c * $pitchx}]
        placecap $unit $s $dc $ybottom
        placecap $unit $s $dc $ytop
    }
    for {set r -1} {$r <= $rows} {incr r} {
        placecap $unit $s $ringd [rowy $r]
    }
    hrect $s metal3 [expr {$ringd - 5.125}] [expr {$ybottom - 5.125}] [expr {$ringd + 6.585}] [expr {$ytop + 5.125}]
    hrect $s metal4 [expr {$ringd - 3.0}] [expr {$ybottom - 3.0}] [expr {$ringd + 3.0}] [expr {$ytop + 3.0}]
}
foreach y [list $ybottom $ytop] {
    rect metal3 [expr {-$ringd - 6.585}] [expr {$y - 5.125}] [expr {$ringd + 6.585}] [expr {$y + 5.125}]
    rect metal4 [expr {-$ringd - 3.0}] [expr {$y - 3.0}] [expr {$ringd + 3.0}] [expr {$y + 3.0}]
}

# drive-plate buses below the ring, p nets to the left side, n nets to the right
set drivenets {cf ct t0 t1 t2 t3 t4}
set busy0 [expr {$ybottom - 5.125 - 2.0}]
set sided0 [expr {$ringd + 8.0}]
set index 0
foreach side {p n} {
    foreach base $drivenets {
        set busy($base$side) [expr {$busy0 - $index * 1.2}]
        incr index
    }
}
foreach key [array names wiretop] {
    lassign [split $key ,] s c k
    set name $wirenet($key)
    set by $busy($name)
    hrect $s metal2 [expr {$wired($key) - 0.25}] [expr {$by - 0.25}] [expr {$wired($key) + 0.25}] [expr {$wiretop($key) + 0.4}]
    hsquare $s via2 $wired($key) $by 0.3
    lappend busx($name) [expr {$s * $wired($key)}]
}
set sideindex 0
foreach base $drivenets {
    set sided($base) [expr {$sided0 + $sideindex * 1.2}]
    incr sideindex
}
foreach side {p n} s {-1 1} {
    foreach base $drivenets {
        set name $base$side
        set by $busy($name)
        set inner [expr {$s < 0 ? [tcl::mathfunc::max {*}$busx($name)] : [tcl::mathfunc::min {*}$busx($name)]}]
        set outer [expr {$s * ($sided($base) + 0.3)}]
        rect metal3 [expr {$inner - $s * 0.3}] [expr {$by - 0.25}] $outer [expr {$by + 0.25}]
        hsquare $s via2 $sided($base) $by 0.3
    }
}

# summing-node buses above the ring: sumn on met4, then sump on met5
set ysumn 208.0
set ysump 213.0
foreach sum {sump sumn} {
    set xs {}
    foreach item $strap($sum) {
        lassign $item s dc
        lappend xs [expr {$s * $dc}]
        set yend [expr {$sum eq "sump" ? $ysump + 2.0 : $ysumn + 1.9}]
        hrect $s metal5 [expr {$dc - 0.9}] [expr {[rowy [expr {$rows - 1}]] + 7.75 - 0.9}] [expr {$dc + 0.9}] $yend
        if {$sum eq "sumn"} {
            hsquare $s via4 $dc [expr {$ysumn + 1.0}] 1.2
        }
    }
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.9}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.9}]
    if {$sum eq "sump"} {
        rect metal5 $xa $ysump $xb [expr {$ysump + 2.0}]
        box values [iu 0] [iu [expr {$ysump + 0.9}]] [iu 0.2] [iu [expr {$ysump + 1.1}]]
        label sump c metal5
    } else {
        rect metal4 $xa $ysumn $xb [expr {$ysumn + 2.0}]
        box values [iu 0] [iu [expr {$ysumn + 0.9}]] [iu 0.2] [iu [expr {$ysumn + 1.1}]]
        label sumn c metal4
    }
}

# switch row
# One transmission gate a column, PMOS above NMOS, each side from the axis outwards. The
# pitch is 2.2 um, not the generator's 2.13 um, to keep the hvntm of neighbours 0.7 um apart.
set tgpitch 2.2
set ynt 248.0
set ypb 262.0
set gates {
    {az    4  8 p1  p1b}
    {s2cf 10 20 p2d p2db}
    {s1cf 10 20 p1d p1db}
    {s1ct 10 20 p1d p1db}
    {s2ct 10 20 p2d p2db}
}
for {set k 0} {$k < 5} {incr k} {
    lappend gates [list tr$k 4 8 t$k t${k}b]
    lappend gates [list tv$k 2 4 t${k}b t$k]
}
set middle {vb1 vb2 vcm out ve cf ct t0 t1 t2 t3 t4}
set bottomgates {p1 p1d p2d t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b}
set topgates {p1b p1db p2db t0b t1b t2b t3b t4b t0 t1 t2 t3 t4}
proc middley {name} { global middle ynt; return [expr {$ynt + 1.5 + [lsearch $middle $name] * 1.0}] }
proc bottomy {name} { global bottomgates ynt; return [expr {$ynt - 13.7 - [lsearch $bottomgates $name] * 1.0}] }
proc topy {name} { global topgates ypb; return [expr {$ypb + 23.8 + [lsearch $topgates $name] * 1.0}] }

# terminals: outer and inner stripe of each gate, by side
proc terminals {s name} {
    set out [expr {$s < 0 ? "outp" : "outn"}]
    set cf [net $s own cf]
    set ct [net $s own ct]
    switch -glob $name {
        az   { return [list $out sum] }
        s2cf { return [list $out $cf] }
        s1cf { return [list [expr {$s < 0 ? "vb1" : "ve"}] $cf] }
        s1ct { return [list [expr {$s < 0 ? "vb1" : "vb2"}] $ct] }
        s2ct { return [list [expr {$s < 0 ? "vb2" : "vb1"}] $ct] }
        tr*  { return [list $ct [net $s own t[string index $name 2]]] }
        tv*  { return [list vcm [net $s own t[string index $name 2]]] }
    }
}

# middle track name of a net
proc trackof {net} {
    if {[regexp {^(cf|ct)[pn]$} $net -> base]} { return $base }
    if {[regexp {^t([0-4])[pn]$} $net -> bit]} { return t$bit }
    if {[regexp {^out[pn]$} $net]} { return out }
    return $net
}

foreach s {-1 1} {
    set i 0
    foreach gate $gates {
        lassign $gate name wn wp gn gp
        set d [expr {$tgpitch / 2.0 + $i * $tgpitch}]
        set x [expr {$s * $d}]
        set yn [expr {$ynt - ($wn / 2.0 + 1.11)}]
        set yp [expr {$ypb + ($wp / 2.0 + 1.155)}]
        if {$i == [llength $gates] - 1} {
            place $nfetend($s) $x $yn 0
            place $pfetend($s) $x $yp 0
        } else {
            place $nfet($wn) $x $yn 0
            place $pfet($wp) $x $yp 0
        }

        # source and drain straps, nmos stripe to pmos stripe
        foreach offset {0.395 -0.395} term [terminals $s $name] {
            set ds [expr {$d + $offset}]
            foreach yc [list $yn $yp] w [list $wn $wp] {
                hrect $s metal1 [expr {$ds - 0.16}] [expr {$yc - $w / 2.0 + 0.1}] [expr {$ds + 0.16}] [expr {$yc + $w / 2.0 - 0.1}]
                hrect $s via1 [expr {$ds - 0.13}] [expr {$yc - $w / 2.0 + 0.16}] [expr {$ds + 0.13}] [expr {$yc + $w / 2.0 - 0.16}]
            }
            hrect $s metal2 [expr {$ds - 0.2}] [expr {$yn - $wn / 2.0 + 0.1}] [expr {$ds + 0.2}] [expr {$yp + $wp / 2.0 - 0.1}]
            if {$term eq "sum"} {
                set ysum [expr {$ynt + 1.5 + 7.5}]
                hsquare $s via2 $ds $ysum 0.3
                hsquare $s metal3 [expr {$ds}] $ysum 0.8
                hsquare $s via3 $ds $ysum 0.4
                hsquare $s metal4 $ds $ysum 0.8
                set sumline($s) $ds
            } else {
                set ty [middley [trackof $term]]
                hsquare $s via2 $ds $ty 0.3
                lappend trackd($s,[trackof $term]) $ds
            }
        }

        # nmos gate down to its track, pmos gate up to its track
        set pad [expr {$yn - $wn / 2.0 - 0.275}]
        hrect $s metal1 [expr {$d - 0.23}] [expr {$pad - 0.35}] [expr {$d + 0.23}] [expr {$pad + 0.115}]
        hsquare $s via1 $d [expr {$pad - 0.12}] 0.26
        hrect $s metal2 [expr {$d - 0.25}] [expr {[bottomy $gn] - 0.25}] [expr {$d + 0.25}] [expr {$pad + 0.08}]
        hsquare $s via2 $d [bottomy $gn] 0.3
        set pad [expr {$yp + $wp / 2.0 + 0.275}]
        hrect $s metal1 [expr {$d - 0.23}] [expr {$pad - 0.115}] [expr {$d + 0.23}] [expr {$pad + 0.35}]
        hsquare $s via1 $d [expr {$pad + 0.12}] 0.26
        hrect $s metal2 [expr {$d - 0.25}] [expr {$pad - 0.08}] [expr {$d + 0.25}] [expr {[topy $gp] + 0.25}]
        hsquare $s via2 $d [topy $gp] 0.3
        incr i
    }
}
set rowend [expr {$tgpitch * [llength $gates]}]
set lastd [expr {$tgpitch * ([llength $gates] - 0.5)}]
rect nwell [expr {-$lastd - 1.54}] [expr {$ypb - 0.33}] [expr {$lastd + 1.54}] [expr {$ypb + 21.485}]

# middle tracks; drive-plate tracks stop short of the auto-zero gates and run out to the side wires
foreach s {-1 1} {
    foreach track $middle {
        if {![info exists trackd($s,$track)]} { continue }
        set ds $trackd($s,$track)
        set dmin [expr {[tcl::mathfunc::min {*}$ds] - 0.35}]
        set dmax [expr {[tcl::mathfunc::max {*}$ds] + 0.35}]
        set y [middley $track]
        if {$track in $drivenets} {
            set dmax [expr {$sided($track) + 0.3}]
            hsquare $s via2 $sided($track) $y 0.3
            set name [net $s own $track]
            set by $busy($name)
            hrect $s metal2 [expr {$sided($track) - 0.25}] [expr {$by - 0.25}] [expr {$sided($track) + 0.25}] [expr {$y + 0.25}]
        } elseif {$track in {vb1 vb2 vcm}} {
            if {$s > 0} { continue }
            set dmin [expr {-$rowend - 1.0}]
            set dmax [expr {$rowend + 1.0}]
            hlabel $s $track metal3 [expr {$dmax - 0.3}] $y
        } else {
            set dmax [expr {max($dmax, $rowend + 1.0)}]
            set name [expr {$track eq "out" ? ($s < 0 ? "outp" : "outn") : $track}]
            hlabel $s $name metal3 [expr {$dmax - 0.3}] $y
        }
        hrect $s metal3 $dmin [expr {$y - 0.25}] $dmax [expr {$y + 0.25}]
    }
}

# gate tracks across the row, bit lines joined top to bottom beyond both ends
set joind [expr {$rowend + 6.0}]
set gated [expr {$joind + 10.5}]
foreach track $bottomgates {
    set y [bottomy $track]
    rect metal3 [expr {-$gated}] [expr {$y - 0.25}] $gated [expr {$y + 0.25}]
}
foreach track $topgates {
    set y [topy $track]
    rect metal3 [expr {-$gated}] [expr {$y - 0.25}] $gated [expr {$y + 0.25}]
}
set j 0
foreach track {t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b} {
    set d [expr {$joind + $j * 1.0}]
    foreach s {-1 1} {
        hrect $s metal2 [expr {$d - 0.25}] [expr {[bottomy $track] - 0.25}] [expr {$d + 0.25}] [expr {[topy $track] + 0.25}]
        hsquare $s via2 $d [bottomy $track] 0.3
        hsquare $s via2 $d [topy $track] 0.3
    }
    incr j
}
foreach track $bottomgates { hlabel -1 $track metal3 [expr {$gated - 0.3}] [bottomy $track] }
foreach track {p1b p1db p2db} { hlabel -1 $track metal3 [expr {$gated - 0.3}] [topy $track] }

# auto-zero lines down to the summing buses, over a vss shield
foreach s {-1 1} {
    set ds $sumline($s)
    set ysum [expr {$ynt + 1.5 + 7.5}]
    if {$s < 0} {
        hrect $s metal4 [expr {$ds - 0.4}] [expr {$ysump + 0.1}] [expr {$ds + 0.4}] $ysum
        hrect $s metal4 [expr {$ds - 0.4}] [expr {$ysump + 0.1}] [expr {$ds + 1.4}] [expr {$ysump + 1.9}]
        hsquare $s via4 [expr {$ds + 0.5}] [expr {$ysump + 1.0}] 1.2
    } else {
        hrect $s metal4 [expr {$ds - 0.4}] [expr {$ysumn + 1.0}] [expr {$ds + 0.4}] $ysum
    }
}
set shieldd [expr {$ringd + 0.85}]
rect metal3 [expr {-$shieldd}] 218.0 $shieldd 219.0

# vss: nmos rings to the dummy ring and the shield; vwell: pmos rings
set ringedge [expr {$lastd + 1.21 - 0.145}]
set yv [expr {$ynt - 2.1}]
hrect -1 locali [expr {$ringedge - 0.2}] [expr {$yv - 0.5}] [expr {$ringedge + 2.0}] [expr {$yv + 0.5}]
hsquare -1 viali [expr {$ringedge + 1.5}] $yv 0.17
hrect -1 metal1 [expr {$ringedge + 1.0}] [expr {$yv - 0.5}] [expr {$ringedge + 3.6}] [expr {$yv + 0.5}]
hsquare -1 via1 [expr {$ringedge + 3.0}] $yv 0.3
hsquare -1 metal2 [expr {$ringedge + 3.0}] $yv 0.6
hsquare -1 via2 [expr {$ringedge + 3.0}] $yv 0.3
hsquare -1 metal3 [expr {$ringedge + 3.0}] $yv 0.6
hsquare -1 via3 [expr {$ringedge + 3.0}] $yv 0.4
hrect -1 metal4 [expr {$ringedge + 2.6}] [expr {$yv - 0.5}] [expr {$ringd + 0.85}] [expr {$yv + 0.5}]
hrect -1 metal4 [expr {$ringd - 0.85}] [expr {$ytop}] [expr {$ringd + 0.85}] [expr {$yv + 0.5}]
hsquare -1 via3 $ringd 218.5 0.4
hlabel -1 vss metal4 $ringd [expr {$yv - 10.0}]
set yw [expr {$ypb + 1.5}]
hrect -1 locali [expr {$ringedge - 0.2}] [expr {$yw - 0.5}] [expr {$ringedge + 2.0}] [expr {$yw + 0.5}]
hsquare -1 viali [expr {$ringedge + 1.5}] $yw 0.17
hrect -1 metal1 [expr {$ringedge + 1.0}] [expr {$yw - 0.5}] [expr {$ringedge + 2.4}] [expr {$yw + 0.5}]
hlabel -1 vwell metal1 [expr {$ringedge + 1.7}] $yw

select top cell
writeall force
gds write sc_core.gds
puts "sc_core drawn"
quit -noprompt
