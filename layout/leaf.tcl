# Drawing helpers shared by dline_dec, cml_d2s and cml_fine

namespace eval leaf {}

proc leaf::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Generated device centred on x with its active area starting at ybottom
proc leaf::mos {type name x ybottom w l {fingers 1}} {
    set params [sg13g2::${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $fingers
    foreach key {topc botc viasrc viadrn viagate doports} {
        dict set params $key 0
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params
    select cell $name
    lassign [box values] llx lly urx ury
    set yc [expr {$ybottom + $w / 2.0}]
    move to [expr {$x - ($urx - $llx) / 2.0}]um [expr {$yc - ($ury - $lly) / 2.0}]um
    select clear
}

proc leaf::via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Poly contact on a gate column under a Metal1 track
proc leaf::polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Port label of a cell, with the point where the level above lands
proc leaf::pin {cell name x y layer {offset 0}} {
    set ylabel [expr {$y + $offset}]
    box values ${x}um ${ylabel}um ${x}um ${ylabel}um
    label $name c $layer
    port make
    dict set ::pins($cell) $name [list [format %.3f $x] [format %.3f $y] $layer]
}
