# CML buffer of the strobe delay line, drawn from the kit's generators

# drawing helpers shared by the CML leaves
namespace eval cml {}

proc cml::grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc cml::rect {layer x1 y1 x2 y2} {
    box values [cml::grid $x1]um [cml::grid $y1]um [cml::grid $x2]um [cml::grid $y2]um
    paint $layer
}

# Via1 of 0.2 um on metal that is already there (a source strip or a strap)
proc cml::cut {x y} {
    cml::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 to Metal2 pin pad, 0.4 um square so that both meet the minimum area
proc cml::pad {x y} {
    cml::rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cml::rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cml::cut $x $y
}

# Stack of vias from Metal2 (bottom 2) or Metal1 (bottom 1) up to Metal5
proc cml::stack {x y bottom} {
    set x1 [expr {$x - 0.2}]
    set y1 [expr {$y - 0.2}]
    set x2 [expr {$x + 0.2}]
    set y2 [expr {$y + 0.2}]
    if {$bottom == 1} {
        cml::rect metal1 $x1 $y1 $x2 $y2
        cml::rect metal2 $x1 $y1 $x2 $y2
        cml::cut $x $y
    }
    foreach metal {metal2 metal3 metal4} {
        cml::rect $metal $x1 $y1 $x2 $y2
    }
    foreach via {via2 via3 via4} {
        cml::rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    cml::rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# MOSFET from the kit's generator with its lower-left corner at x y. Contacts on the
# gates at one end only (side top or bottom), no vias of its own. Returns the centres
# of the source and drain strips, their extent, and the gate contact row.
proc cml::mos {type name x y w l nf side} {
    set pitch [expr {$l + 0.38}]
    set halfwidth [expr {$nf * $pitch / 2.0 + 0.15}]
    set halfheight [expr {$w / 2.0 + 0.275}]
    set top [expr {$side eq "top" ? 1 : 0}]
    set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf $nf \
        viasrc 0 viadrn 0 viagate 0 topc $top botc [expr {1 - $top}]]]
    box position [cml::grid $x]um [cml::grid $y]um
    magic::gencell sg13g2::$type $name {*}$params
    select cell $name
    set actual [box values]
    set expected [list $x $y [expr {$x + 2 * $halfwidth}] [expr {$y + 2 * $halfheight}]]
    foreach a $actual e $expected {
        if {abs($a - $e) > 0.006} {
            error "$name: generator box $actual, expected $expected"
        }
    }
    select clear

    set cx [expr {$x + $halfwidth}]
    set cy [expr {$y + $halfheight}]
    set shift [expr {$top ? -0.095 : 0.095}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    if {$top} {
        set gate [list [expr {$cy + $halfheight - 0.23}] [expr {$cy + $halfheight - 0.07}]]
    } else {
        set gate [list [expr {$cy - $halfheight + 0.07}] [expr {$cy - $halfheight + 0.23}]]
    }
    return [dict create strips $strips gates $gates gate $gate \
        low [expr {$cy + $shift - $w / 2.0 + 0.07}] high [expr {$cy + $shift + $w / 2.0 - 0.07}] \
        cx $cx cy $cy halfwidth $halfwidth]
}

# Metal1 bar over the gate contacts of a device, from x1 to x2
proc cml::gatebar {device x1 x2} {
    lassign [dict get $device gate] y1 y2
    cml::rect metal1 $x1 $y1 $x2 $y2
}

# rppd with its lower-left corner at x y; returns the centres of its two contacts
proc cml::res {name x y w l} {
    set params [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 guard 0]]
    box position [cml::grid $x]um [cml::grid $y]um
    magic::gencell sg13g2::rppd $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set reach [expr {$l / 2.0 + 0.28}]
    return [list $cx [expr {$cy - $reach}] [expr {$cy + $reach}]]
}

# cap_cmim centred on x y. The generator's 2 um floor is its own; MIM.a allows 1.14 um.
proc cml::cap {name x y size} {
    set params [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size wmin 1.14 lmin 1.14]]
    set half [expr {$size / 2.0 + 0.6}]
    box position [cml::grid [expr {$x - $half}]]um [cml::grid [expr {$y - $half}]]um
    magic::gencell sg13g2::cap_cmim $name {*}$params
    select clear
}

# Supply rails along the bottom (vss, with a substrate tie) and top (vdd) edges
proc cml::rails {width height} {
    cml::rect metal1 0 0 $width 0.8
    cml::rect psd 0.3 0.2 [expr {$width - 0.3}] 0.6
    cml::rect psc 0.4 0.3 [expr {$width - 0.4}] 0.5
    cml::rect metal1 0 [expr {$height - 0.8}] $width $height
}

proc cml::tag {name x y layer} {
    box values [cml::grid [expr {$x - 0.05}]]um [cml::grid [expr {$y - 0.05}]]um \
        [cml::grid [expr {$x + 0.05}]]um [cml::grid [expr {$y + 0.05}]]um
    magic::label $name c $layer
    port make
}

proc cml::pins {cell pinlist} {
    set ::pins($cell) [dict create]
    foreach {name x y layer} $pinlist {
        dict set ::pins($cell) $name [list $x $y $layer]
        cml::tag $name $x $y $layer
    }
}

proc draw_cml_buf {} {
    load cml_buf -silent
    set width 9.0
    set height 16.4
    set xc [expr {$width / 2}]
    set xl [expr {$xc - 1.6}]
    set xr [expr {$xc + 1.6}]
    cml::rails $width $height

    # tail source, 0.2 mA
    set tail [cml::mos sg13_lv_nmos m0 [expr {$xc - 1.03}] 1.2 3 0.5 2 top]
    lassign [dict get $tail strips] s0 d0 s1
    foreach x [list $s0 $s1] {
        cml::rect metal1 [expr {$x - 0.13}] 0.4 [expr {$x + 0.13}] 1.6
    }
    cml::gatebar $tail [expr {$xc - 2.8}] [expr {$xc + 0.74}]
    cml::pad [expr {$xc - 2.6}] 4.6
    cml::cut $d0 4.1
    cml::rect metal2 [expr {$d0 - 0.15}] 3.9 [expr {$d0 + 0.15}] 6.0

    # input pair, mirrored about the centre line
    set left [cml::mos sg13_lv_nmos m1 [expr {$xl - 0.66}] 5.4 1.5 0.13 2 top]
    set right [cml::mos sg13_lv_nmos m2 [expr {$xr - 0.66}] 5.4 1.5 0.13 2 top]
    cml::rect metal2 [expr {$xl - 0.66}] 5.7 [expr {$xr + 0.66}] 6.0
    foreach device [list $left $right] {
        lassign [dict get $device strips] s0 d0 s1
        cml::cut $s0 5.85
        cml::cut $s1 5.85
        cml::cut $d0 6.8
        cml::rect metal2 [expr {$d0 - 0.15}] 6.6 [expr {$d0 + 0.15}] 9.55
    }
    cml::gatebar $left [expr {$xl - 0.55}] [expr {$xc - 0.15}]
    cml::gatebar $right [expr {$xr - 0.55}] [expr {$xr + 0.55}]

    # Pins on two tracks, inputs left of outputs so that the chain above runs
    # straight: inp and outp at 7.8, inn and outn at 8.5. The n side crosses over,
    # gate on Metal1 and drain on Metal2.
    cml::rect metal1 [expr {$xc - 0.55}] 7.22 [expr {$xc - 0.15}] 8.0
    cml::pad [expr {$xc - 0.35}] 7.8
    cml::rect metal2 [expr {$xc + 0.15}] 7.65 [expr {$xr + 0.15}] 7.95
    cml::rect metal1 [expr {$xr - 0.55}] 7.22 [expr {$xr - 0.25}] 8.65
    cml::rect metal1 [expr {$xc - 2.4}] 8.35 [expr {$xr - 0.25}] 8.65
    cml::pad [expr {$xc - 2.2}] 8.5
    cml::rect metal2 [expr {$xl - 0.15}] 8.35 [expr {$xc + 1.15}] 8.65

    # loads, 2.68 kohm
    foreach {name x} [list r1 $xl r2 $xr] {
        lassign [cml::res $name [expr {$x - 0.25}] 9.2 0.5 5.15] rx bottom top
        cml::rect metal1 [expr {$rx - 0.23}] $top [expr {$rx + 0.23}] [expr {$height - 0.4}]
        cml::rect metal2 [expr {$rx - 0.2}] [expr {$top - 0.2}] [expr {$rx + 0.2}] [expr {$top + 0.2}]
    }

    # Output caps on Metal5 and TopMetal1, the outer edge of each bottom plate on
    # the vss strap. The top plate comes down beside its resistor through TopVia1,
    # kept at least 1.3 um from the cap contact (the rule is 1.17 um).
    set mim 1.6
    set plate [expr {$mim / 2.0 + 0.6}]
    foreach {name x side} [list c4 $xl -1 c3 $xr 1] {
        set edge [expr {$side < 0 ? 1.035 : $width - 1.035}]
        set capx [expr {$edge + $side * (0.5 - $plate)}]
        cml::cap $name $capx 12.0 $mim
        cml::stack $x 9.4 2
        cml::rect via5 [expr {$x - 0.31}] 9.09 [expr {$x + 0.31}] 9.71
        set outer [expr {$capx + $side * max($mim / 2.0 - 0.2, 0.82)}]
        set inner [expr {$x - $side * 0.64}]
        cml::rect metal6 [expr {min($outer, $inner)}] 8.77 [expr {max($outer, $inner)}] \
            [expr {12.0 + max($mim / 2.0 - 0.2, 0.82)}]
        cml::rect metal5 [expr {$edge - 0.5}] 0.1 [expr {$edge + 0.5}] [expr {12.0 - $mim / 2.0}]
        cml::stack $edge 0.4 1
    }

    cml::pins cml_buf [list \
        inp [expr {$xc - 0.35}] 7.8 metal2 \
        inn [expr {$xc - 2.2}] 8.5 metal2 \
        outp [expr {$xc + 0.35}] 7.8 metal2 \
        outn [expr {$xc + 0.95}] 8.5 metal2 \
        ibias [expr {$xc - 2.6}] 4.6 metal2 \
        vdd $xc [expr {$height - 0.4}] metal1 \
        vss $xc 0.4 metal1]
    set ::size(cml_buf) [list $width $height]
}
