# Magic layout of cml_fine, the switched MIM caps on the delay line output

namespace eval cml_fine {
    namespace path ::leaf
}

proc cml_fine::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Generated cell centred on (x, y)
proc cml_fine::place {type name x y params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params
    select cell $name
    lassign [box values] llx lly urx ury
    move to [expr {$x - ($urx - $llx) / 2.0}]um [expr {$y - ($ury - $lly) / 2.0}]um
    select clear
}

proc cml_fine::nmos {name x ybottom width} {
    set params [sg13g2::sg13_lv_nmos_defaults]
    dict set params w $width
    dict set params l 0.13
    foreach key {topc botc viasrc viadrn viagate doports} {
        dict set params $key 0
    }
    place sg13_lv_nmos $name $x [expr {$ybottom + $width / 2.0}] $params
}

proc cml_fine::mim {name x y width length units} {
    set params [sg13g2::cap_cmim_defaults]
    dict set params w $width
    dict set params l $length
    dict set params ny $units
    dict set params doports 0
    place cap_cmim $name $x $y $params
}

# Via stack from Metal2 up to Metal5
proc cml_fine::stack {x y} {
    foreach layer {metal2 metal3 metal4} {
        square $layer $x $y 0.19
    }
    foreach via {via2 via3 via4} {
        square $via $x $y 0.1
    }
}

proc cml_fine::pin {name x y layer {offset 0}} {
    leaf::pin cml_fine $name $x $y $layer $offset
}

proc draw_cml_fine {} {
    set previous [cellname list self]
    cellname create cml_fine
    load cml_fine
    set ::pins(cml_fine) [dict create]

    # Two mirrored columns, outp on the left and outn on the right, with the
    # bottom plates 0.3 um apart. The widths match the schematic's C1 and C2,
    # and the switch width its M1. The cell must not rise past the level-3
    # mux, because the line tracks run just above it, so the plates are short
    # and wide, and everything above the switches moves up by what they grow
    # past 1 um.
    set singlew 3.5
    set pairw 3.4
    set unitl 2.4
    set switchw 1.6
    set rise [expr {$switchw - 1.0}]
    set plate [expr {max($singlew, $pairw) / 2.0 + 0.6}]
    set xp [expr {0.15 + $plate}]
    set xn [expr {$xp + 2 * $plate + 0.3}]
    set width [expr {$xn + $plate + 0.15}]
    set columns [list outp $xp 1 outn $xn -1]
    set nbottom 0.95
    set level0 [expr {2.18 + $rise}]
    set level1 [expr {2.70 + $rise}]

    # Rows from the bottom: switches, the single unit, the two joined units, and
    # TopVia1 1.2 um above the top MIM
    set ysingle [expr {1.76 + $rise + $unitl / 2.0 + 0.6}]
    set singletop [expr {1.76 + $rise + $unitl + 1.2}]
    set ytab [expr {$singletop + 0.44}]
    set doublebottom [expr {$singletop + 0.75}]
    set ydouble [expr {$doublebottom + $unitl + 1.5}]
    set reach [expr {$unitl + 1.6}]
    set ytopvia [expr {$ydouble + $unitl + 2.41}]
    set height [expr {$ytopvia + 1.18}]

    foreach {side x mirror} $columns {
        set suffix [string index $side end]

        # Caps: code0's plate at the bottom, code1's two joined plates above it
        cml_fine::mim c0$suffix $x $ysingle $singlew $unitl 1
        cml_fine::mim c1$suffix $x $ydouble $pairw $unitl 2
        leaf::rect metal6 [expr {$x - 0.82}] [expr {$ysingle + $unitl / 2.0 - 0.4}] \
            [expr {$x + 0.82}] [expr {$ydouble - $reach}]

        # Top plate up to TopVia1 beyond the array, and down to Metal2
        leaf::rect metal6 [expr {$x - 0.82}] [expr {$ydouble + $reach}] [expr {$x + 0.82}] \
            [expr {$ytopvia + 0.63}]
        cml_fine::square metal5 $x $ytopvia 0.31
        cml_fine::square via5 $x $ytopvia 0.31
        cml_fine::stack $x $ytopvia
        cml_fine::pin $side $x $ytopvia metal2 0.14

        # Switches under the single unit, mirrored on the outn side:
        #   x0 [code0] vss [code1] x1 [code1] vss
        set offsets {-0.51 0 0.51}
        foreach offset $offsets name {m0 m1a m1b} {
            cml_fine::nmos $name$suffix [expr {$x + $mirror * $offset}] $nbottom $switchw
        }
        foreach offset $offsets level [list $level0 $level1 $level1] {
            set xgate [expr {$x + $mirror * $offset}]
            leaf::rect poly [expr {$xgate - 0.065}] [expr {$nbottom + $switchw}] \
                [expr {$xgate + 0.065}] $level
            cml_fine::square poly $xgate $level 0.15
            cml_fine::square pc $xgate $level 0.08
        }
        foreach offset {-0.255 0.765} {
            set xcontact [expr {$x + $mirror * $offset}]
            leaf::rect metal1 [expr {$xcontact - 0.13}] 0.8 [expr {$xcontact + 0.13}] \
                [expr {$nbottom + $switchw - 0.07}]
        }

        # Drains to their bottom plates. Via4 keeps 0.81 um from any MIM
        # (MIM.i in the kit's Magic rules), so each plate reaches its via
        # through a Metal5 tab: x0 down over its own switch, x1 into the gap
        # between the two caps.
        set tabs [list [list -0.25 0.25 [expr {1.30 + $rise}] [expr {1.90 + $rise}]] \
            [list -0.245 0.245 [expr {$ytab - 0.15}] [expr {$doublebottom + 0.09}]]]
        foreach offset {-0.765 0.255} ystack [list [expr {1.45 + $rise}] $ytab] tab $tabs {
            set xcontact [expr {$x + $mirror * $offset}]
            cml_fine::square via1 $xcontact [expr {$nbottom + $switchw / 2.0}] 0.1
            leaf::rect metal2 [expr {$xcontact - 0.1}] [expr {$nbottom + 0.35}] \
                [expr {$xcontact + 0.1}] $ystack
            cml_fine::stack $xcontact $ystack
            lassign $tab left right bottom top
            leaf::rect metal5 [expr {$xcontact + $left}] $bottom [expr {$xcontact + $right}] $top
        }
    }

    # Code tracks across both columns
    leaf::rect metal1 [expr {$xp - 0.51 - 0.15}] [expr {$level0 - 0.105}] \
        [expr {$xn + 0.51 + 0.15}] [expr {$level0 + 0.105}]
    leaf::rect metal1 [expr {$xp - 0.15}] [expr {$level1 - 0.105}] \
        [expr {$xn + 0.15}] [expr {$level1 + 0.105}]
    set middle [expr {$width / 2.0}]
    foreach {name x level} [list code0 [expr {$middle - 0.4}] $level0 code1 [expr {$middle + 0.4}] $level1] {
        cml_fine::square via1 $x $level 0.1
        cml_fine::square metal2 $x $level 0.19
        cml_fine::pin $name $x $level metal2 0.14
    }

    # Rails. Nothing here uses vdd, whose rail only passes through.
    leaf::rect metal1 0 0 $width 0.8
    leaf::rect psd 0.3 0.25 [expr {$width - 0.3}] 0.55
    leaf::rect psc 0.37 0.32 [expr {$width - 0.37}] 0.48
    leaf::rect metal1 0 [expr {$height - 0.8}] $width $height
    cml_fine::pin vss [expr {$width / 2.0}] 0.1 metal1
    cml_fine::pin vdd [expr {$width / 2.0}] [expr {$height - 0.1}] metal1

    box values 0 0 ${width}um ${height}um
    property FIXED_BBOX [box values]
    set ::size(cml_fine) [list $width $height]
    if {$previous ne "" && $previous ne "(UNNAMED)"} {
        load $previous
    }
}
