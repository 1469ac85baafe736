# Magic layout of cml_d2s, the CML to CMOS converter at the end of the strobe delay line

namespace eval cml_d2s {
    namespace path ::leaf
}

proc cml_d2s::vertical {layer x y1 y2 {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc cml_d2s::horizontal {layer y x1 x2 {half 0.105}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Metal2 landing pad on a Metal1 track, labelled beside its via
proc cml_d2s::pad {name x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    pin $name $x $y metal2 0.14
}

proc cml_d2s::pin {name x y layer {offset 0}} {
    leaf::pin cml_d2s $name $x $y $layer $offset
}

proc draw_cml_d2s {} {
    set previous [cellname list self]
    cellname create cml_d2s
    load cml_d2s
    set ::pins(cml_d2s) [dict create]

    set width 7.2
    set height 12.0
    set nbottom 0.95
    set pbottom 7.04
    # Gate tracks, lowest first. A gate column from one row must stop short of
    # a column coming from the other row at the same place, which fixes the order.
    set level0 5.18
    set level1 5.74
    set level2 6.26
    set level3 6.78

    # Devices: name x w l fingers. Contacts shared by neighbours:
    #   n row  vss [M11 trim] out | out [M9 y] vss [M8 y] y | x1 [M1 inp] tail [M2 inn] x2 | tail [M3 ibias] vss [M3 ibias] tail
    #   p row  vdd [M10 trim] out | out [M6 x1] vdd [M4 x1] x1 | x2 [M5 x2] vdd [M7 x2] y
    # Different widths never share a contact, since their contact arrays would not line up.
    set x0 0.5
    set nmos {
        m11 0.44 0.5 0.5 1
        m9 1.645 2 0.13 1
        m8 2.155 2 0.13 1
        m1 3.175 4 0.13 1
        m2 3.685 4 0.13 1
        m3 5.33 3 0.5 2
    }
    set pmos {
        m10 1.205 1.5 0.5 1
        m6 2.41 4 0.13 1
        m4 2.92 4 0.13 1
        m5 3.94 4 0.13 1
        m7 4.45 4 0.13 1
    }
    foreach {name x w l fingers} $nmos {
        leaf::mos sg13_lv_nmos $name [expr {$x0 + $x}] $nbottom $w $l $fingers
    }
    foreach {name x w l fingers} $pmos {
        leaf::mos sg13_lv_pmos $name [expr {$x0 + $x}] $pbottom $w $l $fingers
    }

    # Gate columns to their tracks: x l w row level
    set gates [list \
        0.44 0.5 0.5 n $level3   1.645 0.13 2 n $level1   2.155 0.13 2 n $level1 \
        3.175 0.13 4 n $level0   3.685 0.13 4 n $level0 \
        4.89 0.5 3 n $level2   5.77 0.5 3 n $level2 \
        1.205 0.5 1.5 p $level3   2.41 0.13 4 p $level3   2.92 0.13 4 p $level3 \
        3.94 0.13 4 p $level3   4.45 0.13 4 p $level3]
    foreach {x l w row level} $gates {
        set x [expr {$x0 + $x}]
        set edge [expr {$row eq "n" ? $nbottom + $w : $pbottom}]
        cml_d2s::vertical poly $x $edge $level [expr {$l / 2.0}]
        leaf::polycontact $x $level
    }

    # Metal1 tracks: level from to (relative x of the end terminals)
    foreach {level from to} [list \
        $level0 1.90 3.175   $level0 3.685 4.45 \
        $level1 1.645 4.705 \
        $level2 4.89 5.77 \
        $level3 0.44 1.205   $level3 2.41 3.175   $level3 3.685 4.45] {
        cml_d2s::horizontal metal1 $level [expr {$x0 + $from - 0.15}] [expr {$x0 + $to + 0.15}]
    }

    # Drains to tracks on Metal2: contact x, via height in its row, level, end.
    # Stubs that meet a stub of the same net from the other row end on a
    # bridge, and only one of the pair drops a via to the track, since two
    # would break V1.b.
    foreach {x ycontact level end} [list \
        1.39 [expr {$nbottom + 1.7}] $level2 bridge \
        1.645 [expr {$pbottom + 0.3}] $level2 bridge \
        2.41 [expr {$nbottom + 1.7}] $level1 via \
        4.705 [expr {$pbottom + 0.3}] $level1 via \
        2.92 [expr {$nbottom + 3.7}] $level3 both \
        3.175 [expr {$pbottom + 0.3}] $level3 bridge \
        3.94 [expr {$nbottom + 3.7}] $level3 both \
        3.685 [expr {$pbottom + 0.3}] $level3 bridge] {
        set x [expr {$x0 + $x}]
        leaf::via1 $x $ycontact
        set direction [expr {$level > $ycontact ? 1 : -1}]
        set overhang 0.1
        if {$end ne "bridge"} {
            leaf::via1 $x $level
        }
        if {$end eq "via"} {
            set overhang 0.15
        }
        cml_d2s::vertical metal2 $x [expr {$ycontact - 0.15 * $direction}] \
            [expr {$level + $overhang * $direction}]
    }
    foreach {from to level} [list 1.39 1.645 $level2  2.92 3.175 $level3  3.685 3.94 $level3] {
        cml_d2s::horizontal metal2 $level [expr {$x0 + $from - 0.15}] [expr {$x0 + $to + 0.15}] 0.1
    }

    # Split out contacts joined on Metal1
    cml_d2s::horizontal metal1 [expr {$nbottom + 0.25}] [expr {$x0 + 0.88}] [expr {$x0 + 1.39}] 0.13
    cml_d2s::horizontal metal1 [expr {$pbottom + 0.75}] [expr {$x0 + 1.645}] [expr {$x0 + 2.155}] 0.13

    # Tail on Metal2 along the bottom of the n row
    set ytail [expr {$nbottom + 0.3}]
    foreach x {3.43 4.45 6.21} {
        leaf::via1 [expr {$x0 + $x}] $ytail
    }
    cml_d2s::horizontal metal2 $ytail [expr {$x0 + 3.28}] [expr {$x0 + 6.36}] 0.1

    # Rails with substrate and NWell ties
    leaf::rect metal1 0 0 $width 0.8
    leaf::rect psd 0.3 0.25 [expr {$width - 0.3}] 0.55
    leaf::rect psc 0.37 0.32 [expr {$width - 0.37}] 0.48
    foreach x {0 1.90 5.33} {
        set x [expr {$x0 + $x}]
        leaf::rect metal1 [expr {$x - 0.13}] 0.8 [expr {$x + 0.13}] [expr {$nbottom + 0.43}]
    }
    leaf::rect metal1 0 [expr {$height - 0.8}] $width $height
    leaf::rect nwell 0 [expr {$pbottom - 0.31}] $width $height
    leaf::rect nsd 0.3 [expr {$height - 0.55}] [expr {$width - 0.3}] [expr {$height - 0.25}]
    leaf::rect nsc 0.37 [expr {$height - 0.48}] [expr {$width - 0.37}] [expr {$height - 0.32}]
    foreach x {0.765 2.665 4.195} {
        set x [expr {$x0 + $x}]
        leaf::rect metal1 [expr {$x - 0.13}] [expr {$pbottom + 0.5}] [expr {$x + 0.13}] \
            [expr {$height - 0.8}]
    }

    # Ports
    cml_d2s::pad inp [expr {$x0 + 1.90}] $level0
    cml_d2s::pad inn [expr {$x0 + 4.45}] $level0
    cml_d2s::pad ibias [expr {$x0 + 5.33}] $level2
    cml_d2s::pad trim [expr {$x0 + 0.82}] $level3
    cml_d2s::pin out [expr {$x0 + 1.5175}] $level2 metal2
    cml_d2s::pin vss [expr {$width / 2.0}] 0.1 metal1
    cml_d2s::pin vdd [expr {$width / 2.0}] [expr {$height - 0.1}] metal1

    box values 0 0 ${width}um ${height}um
    property FIXED_BBOX [box values]
    set ::size(cml_d2s) [list $width $height]
    if {$previous ne "" && $previous ne "(UNNAMED)"} {
        load $previous
    }
}
