# Magic layout of dline_dec, the 2-to-4 select decoder of the strobe delay line

namespace eval dline_dec {
    namespace path ::leaf
    # contact pitch of two l=0.13 devices sharing a diffusion contact
    variable pitch 0.51
    variable x0 1.36
}

proc dline_dec::contact {k} {
    variable pitch
    variable x0
    return [expr {$x0 + $k * $pitch}]
}

proc dline_dec::pin {name x y layer {offset 0}} {
    leaf::pin dline_dec $name $x $y $layer $offset
}

proc draw_dline_dec {} {
    namespace upvar dline_dec pitch pitch
    set previous [cellname list self]
    cellname create dline_dec
    load dline_dec
    set ::pins(dline_dec) [dict create]

    # Outline. The select NWell keeps 0.9 um from the left, right and top
    # edges, so a neighbour's NWell on another net (NW.b1, 1.8 um) can do
    # the same from its side.
    set c0 [dline_dec::contact 0]
    set c12 [dline_dec::contact 12]
    set width [format %.2f [expr {$c12 + $c0}]]
    set height 6.89
    set nbottom 0.95
    set pbottom 3.1
    set tracks {1.695 2.085 2.475 2.865}
    set jog 2.28

    # Contact columns, shared by neighbours in a row:
    #   p row  a1b vdd a0b | s0 s0m vdd s1m s1 | s2 s2m vdd s3m s3
    #   n row  a1b vss a0b | vss s0 vss s1 vss | vss s2 vss s3 vss
    # Gate columns sit between the contacts named in gates below.
    set gates {
        {0 a1 1} {1 a0 1} {3 a0 2} {4 a1 2} {5 a1 2}
        {6 a0b 2} {8 a0 2} {9 a1b 2} {10 a1b 2} {11 a0b 2}
    }
    set track [dict create a1 [lindex $tracks 0] a0 [lindex $tracks 1] \
        a1b [lindex $tracks 2] a0b [lindex $tracks 3]]

    # Transistors, columns and gate contacts
    set index 0
    foreach gate $gates {
        lassign $gate k net pwidth
        set x [expr {[dline_dec::contact $k] + $pitch / 2.0}]
        incr index
        leaf::mos sg13_lv_nmos n$index $x $nbottom 0.5 0.13
        leaf::mos sg13_lv_pmos p$index $x $pbottom $pwidth 0.13
        leaf::rect poly [expr {$x - 0.065}] [expr {$nbottom + 0.5}] \
            [expr {$x + 0.065}] $pbottom
        leaf::polycontact $x [dict get $track $net]
        dict lappend span $net $x
    }

    # Gate tracks on Metal1
    dict lappend span a1b $c0
    dict lappend span a0b [dline_dec::contact 2]
    foreach net {a1 a0 a1b a0b} {
        set xs [lsort -real [dict get $span $net]]
        set y [dict get $track $net]
        leaf::rect metal1 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.105}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.105}]
    }

    # Supplies: vss rail with substrate ties, select line with NWell ties
    leaf::rect metal1 0 0 $width 0.8
    leaf::rect psd 0.3 0.25 [expr {$width - 0.3}] 0.55
    leaf::rect psc 0.37 0.32 [expr {$width - 0.37}] 0.48
    foreach k {1 3 5 7 8 10 12} {
        set x [dline_dec::contact $k]
        leaf::rect metal1 [expr {$x - 0.13}] 0.8 [expr {$x + 0.13}] [expr {$nbottom + 0.43}]
    }
    leaf::rect nwell [expr {$c0 - 0.46}] [expr {$pbottom - 0.31}] \
        [expr {$c12 + 0.46}] 5.99
    leaf::rect nsd [expr {$c0 - 0.15}] 5.45 [expr {$c12 + 0.15}] 5.75
    leaf::rect nsc [expr {$c0 - 0.08}] 5.52 [expr {$c12 + 0.08}] 5.68
    leaf::rect metal1 [expr {$c0 - 0.2}] 5.3 [expr {$c12 + 0.2}] 5.9
    foreach k {1 5 10} {
        set x [dline_dec::contact $k]
        leaf::rect metal1 [expr {$x - 0.13}] [expr {$pbottom + 0.07}] [expr {$x + 0.13}] 5.3
    }

    # Inverter outputs on Metal2, dropped onto their tracks
    foreach {k net} {0 a1b 2 a0b} {
        set x [dline_dec::contact $k]
        leaf::via1 $x 1.2
        leaf::via1 $x [expr {$pbottom + 0.4}]
        leaf::via1 $x [dict get $track $net]
        leaf::rect metal2 [expr {$x - 0.1}] 1.05 [expr {$x + 0.1}] [expr {$pbottom + 0.55}]
    }

    # Outputs: n drain up, jog, p drain down
    foreach {kn kp net} {4 3 s0 6 7 s1 9 8 s2 11 12 s3} {
        set xn [dline_dec::contact $kn]
        set xp [dline_dec::contact $kp]
        leaf::via1 $xn 1.2
        leaf::via1 $xp [expr {$pbottom + 0.3}]
        leaf::rect metal2 [expr {$xn - 0.1}] 1.05 [expr {$xn + 0.1}] [expr {$jog + 0.1}]
        leaf::rect metal2 [expr {min($xn, $xp) - 0.1}] [expr {$jog - 0.1}] \
            [expr {max($xn, $xp) + 0.1}] [expr {$jog + 0.1}]
        leaf::rect metal2 [expr {$xp - 0.1}] [expr {$jog - 0.1}] [expr {$xp + 0.1}] \
            [expr {$pbottom + 0.45}]
        dline_dec::pin $net [expr {($xn + $xp) / 2.0}] $jog metal2
    }

    # Input and select pads on Metal2
    foreach {k y net} [list 1 [dict get $track a1] a1 5 [dict get $track a0] a0 1 5.6 vdd] {
        set x [dline_dec::contact $k]
        leaf::via1 $x $y
        leaf::rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        dline_dec::pin $net $x $y metal2 0.14
    }
    dline_dec::pin vss [expr {$width / 2.0}] 0.1 metal1

    # Outline for the level above
    box values 0 0 ${width}um ${height}um
    property FIXED_BBOX [box values]
    set ::size(dline_dec) [list $width $height]
    if {$previous ne "" && $previous ne "(UNNAMED)"} {
        load $previous
    }
}
