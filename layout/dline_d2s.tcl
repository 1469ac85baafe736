# Strobe delay line and CML-to-CMOS converter, tiled from its leaves (make layout)

set here [file dirname [file normalize [info script]]]
set output [file join [file dirname $here] build layout]
set cells [file join $output dline_d2s.cells]
file mkdir $cells
cd $cells

# Stale cells here would be loaded in place of the ones drawn below
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}

drc off
snap internal
box 0 0 0 0

foreach file {leaf cml_buf cml_mux4 dline_dec cml_fine cml_d2s} {
    source [file join $here $file.tcl]
}
foreach cell {cml_buf cml_mux4 dline_dec cml_fine cml_d2s} {
    draw_$cell
}

namespace eval top {
    variable instances [dict create]
    variable wire 0.3
}

# Drawing
proc top::rect {layer x1 y1 x2 y2 net} {
    set x1 [cml::grid $x1]
    set y1 [cml::grid $y1]
    set x2 [cml::grid $x2]
    set y2 [cml::grid $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc top::square {layer x y half net} {
    top::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
}

proc top::h3 {net x1 x2 y} {
    variable wire
    set half [expr {$wire / 2}]
    top::rect metal3 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}] $net
}

proc top::v4 {net x y1 y2} {
    variable wire
    set half [expr {$wire / 2}]
    top::rect metal4 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}] $net
}

proc top::via3 {net x y} {
    top::square metal3 $x $y 0.2 $net
    top::square metal4 $x $y 0.2 $net
    top::square via3 $x $y 0.1 $net
}

# Landing on a leaf's Metal2 pin
proc top::via2 {net x y} {
    top::square metal3 $x $y 0.2 $net
    top::square via2 $x $y 0.1 $net
}

# Landing on a leaf's Metal1 rail, up to Metal3
proc top::via12 {net x y} {
    top::square metal2 $x $y 0.2 $net
    top::square via1 $x $y 0.1 $net
    top::via2 $net $x $y
}

# A Manhattan path: horizontal legs on Metal3, vertical legs on Metal4. An end
# marked pin lands on a leaf's Metal2 pin.
proc top::path {net points {ends {pin pin}}} {
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {abs($y1 - $y2) < 1e-6} {
            top::h3 $net $x1 $x2 $y1
            set layer($i) 3
        } elseif {abs($x1 - $x2) < 1e-6} {
            top::v4 $net $x1 $y1 $y2
            set layer($i) 4
        } else {
            error "$net: leg $x1 $y1 to $x2 $y2 is not Manhattan"
        }
    }
    set corners {}
    for {set i 1} {$i < $count - 1} {incr i} {
        if {$layer([expr {$i - 1}]) != $layer($i)} {
            lappend corners [lindex $points [expr {2 * $i}]] [lindex $points [expr {2 * $i + 1}]]
        }
    }
    # Two corners of a short jog share one via region, since separate cuts would
    # sit closer than the Via3 spacing.
    while {[llength $corners] > 0} {
        lassign $corners xa ya xb yb
        if {[llength $corners] >= 4 && abs($ya - $yb) < 1e-6 && abs($xa - $xb) < 0.62} {
            set x1 [expr {min($xa, $xb)}]
            set x2 [expr {max($xa, $xb)}]
            top::rect metal3 [expr {$x1 - 0.2}] [expr {$ya - 0.2}] [expr {$x2 + 0.2}] [expr {$ya + 0.2}] $net
            top::rect metal4 [expr {$x1 - 0.2}] [expr {$ya - 0.2}] [expr {$x2 + 0.2}] [expr {$ya + 0.2}] $net
            top::rect via3 [expr {$x1 - 0.1}] [expr {$ya - 0.1}] [expr {$x2 + 0.1}] [expr {$ya + 0.1}] $net
            set corners [lrange $corners 4 end]
        } else {
            top::via3 $net $xa $ya
            set corners [lrange $corners 2 end]
        }
    }
    foreach end {0 1} kind $ends {
        set i [expr {$end ? $count - 1 : 0}]
        set leg [expr {$end ? $count - 2 : 0}]
        set x [lindex $points [expr {2 * $i}]]
        set y [lindex $points [expr {2 * $i + 1}]]
        if {$kind eq "pin"} {
            top::via2 $net $x $y
        }
        if {$kind ne "open" && $layer($leg) == 4} {
            top::via3 $net $x $y
        }
    }
}

# Instances and their pins
proc top::place {cell name x y} {
    variable instances
    set x [cml::grid $x]
    set y [cml::grid $y]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    dict set instances $name [list $cell $x $y]
}

proc top::pin {name port} {
    variable instances
    lassign [dict get $instances $name] cell x y
    lassign [dict get $::pins($cell) $port] px py
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc top::pinx {name port} {
    return [lindex [top::pin $name $port] 0]
}

proc top::piny {name port} {
    return [lindex [top::pin $name $port] 1]
}

# Pad a route to a common length with an open stub on its own track, kept
# inside the span lo to hi.
proc top::stub {net xa xb y length lo hi} {
    set left [expr {min($xa, $xb)}]
    set right [expr {max($xa, $xb)}]
    set extra [expr {$length - ($right - $left)}]
    if {$extra < -1e-6} {
        error "$net: route of [expr {$right - $left}] um is longer than $length"
    }
    if {$extra < 0.01} {
        return
    }
    if {$right + $extra <= $hi} {
        top::h3 $net $right [expr {$right + $extra}] $y
    } elseif {$left - $extra >= $lo} {
        top::h3 $net [expr {$left - $extra}] $left $y
    } else {
        error "$net: no room for a stub of $extra um"
    }
}

proc top::portlabel {name x y layer} {
    box values [cml::grid [expr {$x - 0.05}]]um [cml::grid [expr {$y - 0.05}]]um \
        [cml::grid [expr {$x + 0.05}]]um [cml::grid [expr {$y + 0.05}]]um
    magic::label $name c $layer
    port make
}

load dline_d2s -silent

# Floorplan: columns. Every level-1 mux sits under its four buffers. The offsets of
# the muxes and of the select risers were searched so that the drops of different
# nets keep at least 0.9 um apart in the channels, and each higher mux sits near the middle
# of its inputs.
set left 13.0
set bufpitch 9.0
set groupwidth 36.0
set mux1offset 3.65
set decoffset 1.0
set riseroffset 13.6
set mux2x [list [expr {$left + 60.2}] [expr {$left + 60.2 + 144}]]
set mux3x [expr {$left + 142.18}]
set finex [expr {$mux3x + 32.0}]
set d2sx [expr {$finex + [lindex $::size(cml_fine) 0] + 2.0}]
set right [expr {$left + 33 * $bufpitch + 2.0}]
set width [expr {$right + 11.0}]
set pitch 0.7
set muxheight [lindex $::size(cml_mux4) 1]
set decheight [lindex $::size(dline_dec) 1]

# Floorplan: rows from the bottom, with the tracks of each channel
proc tracks {start count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list [expr {$start + $i * $::pitch}]
    }
    return $list
}
# trim runs between two vss shields: unshielded, code0 and ibias each coupled 20 fF
# onto it, and a fine-code edge kicked the duty loop's trim by about 0.5 V
set k3 [tracks 0.5 7]
lassign $k3 ycode6 ycode1 ycode0 ytrimshield0 ytrim ytrimshield1 yibias3
set dec3y 5.4
lassign [tracks [expr {$dec3y + $decheight + 0.6}] 3] s3vdd s3grp0 s3grp1
set mux3y [expr {$s3grp1 + 0.7}]
# The channels between mux levels put a vss shield on each side of every route, so
# that routes of one length see the same neighbours.
set c2 [tracks [expr {$mux3y + $muxheight + 0.8}] 12]
lassign $c2 ylinen shield ylinep shield yl2_0n shield yl2_0p shield yl2_1n shield yl2_1p shield
set shields [lmap i {1 3 5 7 9 11} {lindex $c2 $i}]
lassign [tracks [expr {[lindex $c2 end] + $pitch}] 2] ycode5 ycode4
set dec2y [expr {$ycode4 + 0.7}]
set s2 [tracks [expr {$dec2y + $decheight + 0.6}] 5]
set mux2y [expr {[lindex $s2 end] + 0.7}]
set c1all [tracks [expr {$mux2y + $muxheight + 0.8}] 17]
set c1 [lmap i {1 3 5 7 9 11 13 15} {lindex $c1all $i}]
lappend shields {*}[lmap i {0 2 4 6 8 10 12 14 16} {lindex $c1all $i}]
lassign [tracks [expr {[lindex $c1all end] + $pitch}] 2] ycode3 ycode2
set dec1y [expr {$ycode2 + 0.7}]
set s1 [tracks [expr {$dec1y + $decheight + 0.6}] 5]
set mux1y [expr {[lindex $s1 end] + 0.7}]
set c0 [tracks [expr {$mux1y + $muxheight + 0.8}] 8]
set bufy [expr {[lindex $c0 end] + 0.7}]
set height [expr {$bufy + [lindex $::size(cml_buf) 1] + 3.8}]

# Instances
for {set k 0} {$k <= 32} {incr k} {
    top::place cml_buf xbuf$k [expr {$left + $k * $bufpitch}] $bufy
}
for {set m 0} {$m < 8} {incr m} {
    set x [expr {$left + $m * $groupwidth + $mux1offset}]
    top::place cml_mux4 xmux1_$m $x $mux1y
    top::place dline_dec xdec1_$m [expr {$x + $decoffset}] $dec1y
}
for {set m 0} {$m < 2} {incr m} {
    set x [lindex $mux2x $m]
    top::place cml_mux4 xmux2_$m $x $mux2y
    top::place dline_dec xdec2_$m [expr {$x + $decoffset}] $dec2y
}
top::place cml_mux4 xmux3 $mux3x $mux3y
top::place dline_dec xdec3 [expr {$mux3x + $decoffset}] $dec3y
top::place cml_fine xfine $finex $mux3y
top::place cml_d2s xd2s $d2sx $mux3y

# Tap chain. The n side runs 1.4 um below the p side, and its tap drops 2.5 um away
# from the p tap, to keep the two sides of a tap from coupling.
set chainn 6.4
set dropn 7.35
for {set k 0} {$k < 32} {incr k} {
    set next [expr {$k + 1}]
    lassign [top::pin xbuf$k outp] x1 y1
    lassign [top::pin xbuf$next inp] x2 y2
    top::path tap${k}p [list $x1 $y1 $x2 $y2]
    lassign [top::pin xbuf$k outn] x1 y1
    lassign [top::pin xbuf$next inn] x2 y2
    set y [expr {$bufy + $chainn}]
    top::path tap${k}n [list $x1 $y1 $x1 $y $x2 $y $x2 $y2]
}
lassign [top::pin xbuf0 inp] x y
top::path inp [list 0.2 $y $x $y] {open pin}
top::portlabel inp 0.3 $y metal3
lassign [top::pin xbuf0 inn] x y
top::path inn [list 0.2 $y $x $y] {open pin}
top::portlabel inn 0.3 $y metal3

# Taps into level 1. Each route's Metal3 is padded to a length set for its place in
# the group (0.22 fF a micron), so that both sides of every tap come to the same
# extracted total: the buffer's crossover loads n more than p, and the neighbours
# differ from tap to tap.
set taplength {p {11.8 12.5 8.2 10.4} n {6.1 5.5 4.6 5.0}}
for {set k 0} {$k < 32} {incr k} {
    set m [expr {$k / 4}]
    set j [expr {$k % 4}]
    set lo [expr {$left + $m * $groupwidth + 0.5}]
    set hi [expr {$lo + $groupwidth - 1.0}]
    foreach pol {p n} track [list [lindex $c0 $j] [lindex $c0 [expr {4 + $j}]]] \
        length [list [lindex [dict get $taplength p] $j] [lindex [dict get $taplength n] $j]] {
        lassign [top::pin xbuf$k out$pol] x1 y1
        if {$pol eq "n"} {
            set x1 [expr {$left + $k * $bufpitch + $dropn}]
            set y1 [expr {$bufy + $chainn}]
        }
        lassign [top::pin xmux1_$m in$j$pol] x2 y2
        top::path tap$k$pol [list $x1 $y1 $x1 $track $x2 $track $x2 $y2] [list [expr {$pol eq "p" ? "pin" : "none"}] pin]
        top::stub tap$k$pol $x1 $x2 $track $length $lo $hi
    }
}

# Level 1 to level 2, all routes one length (DR4). The two outputs leave the mux at
# different heights, so the side with the longer drop gets that much less Metal3.
set rise [expr {[top::piny xmux1_0 outp] - [top::piny xmux1_0 outn]}]
set length1 0.0
for {set m 0} {$m < 8} {incr m} {
    set m2 [expr {$m / 4}]
    set j [expr {$m % 4}]
    foreach pol {p n} {
        set dx [expr {abs([top::pinx xmux2_$m2 in$j$pol] - [top::pinx xmux1_$m out$pol])}]
        set length1 [expr {max($length1, $dx + ($pol eq "p" ? $rise : 0))}]
    }
}
for {set m 0} {$m < 8} {incr m} {
    set m2 [expr {$m / 4}]
    set j [expr {$m % 4}]
    set lo [expr {$left + $m2 * 4 * $groupwidth + 0.5}]
    set hi [expr {$lo + 4 * $groupwidth - 1.0}]
    foreach pol {p n} track [list [lindex $c1 [expr {2 * $j}]] [lindex $c1 [expr {2 * $j + 1}]]] {
        lassign [top::pin xmux1_$m out$pol] x1 y1
        lassign [top::pin xmux2_$m2 in$j$pol] x2 y2
        top::path l1_$m$pol [list $x1 $y1 $x1 $track $x2 $track $x2 $y2]
        top::stub l1_$m$pol $x1 $x2 $track [expr {$pol eq "p" ? $length1 - $rise : $length1}] $lo $hi
    }
}

# Level 2 to level 3, the same rule
set rise [expr {[top::piny xmux2_0 outp] - [top::piny xmux2_0 outn]}]
set length2 0.0
for {set m2 0} {$m2 < 2} {incr m2} {
    foreach pol {p n} {
        set dx [expr {abs([top::pinx xmux3 in$m2$pol] - [top::pinx xmux2_$m2 out$pol])}]
        set length2 [expr {max($length2, $dx + ($pol eq "p" ? $rise : 0))}]
    }
}
foreach {m2 pol track} [list 0 p $yl2_0p 0 n $yl2_0n 1 p $yl2_1p 1 n $yl2_1n] {
    lassign [top::pin xmux2_$m2 out$pol] x1 y1
    lassign [top::pin xmux3 in$m2$pol] x2 y2
    top::path l2_$m2$pol [list $x1 $y1 $x1 $track $x2 $track $x2 $y2]
    top::stub l2_$m2$pol $x1 $x2 $track [expr {$pol eq "p" ? $length2 - $rise : $length2}] \
        [expr {$left + 1.0}] [expr {$right - 1.0}]
}

# Line output to the fine caps and the converter
foreach pol {p n} track [list $ylinep $ylinen] {
    lassign [top::pin xmux3 out$pol] x1 y1
    lassign [top::pin xfine out$pol] xf yf
    lassign [top::pin xd2s in$pol] xd yd
    top::path line$pol [list $x1 $y1 $x1 $track $xd $track $xd $yd]
    top::path line$pol [list $xf $track $xf $yf] {open pin}
    top::via3 line$pol $xf $track
    top::portlabel line$pol [expr {($x1 + $xf) / 2}] $track metal3
}

# Level 3 spare inputs and selects held at vss
lassign [top::pin xmux3 in2p] x1 y1
lassign [top::pin xmux3 in3n] x2 y2
foreach port {in2p in2n in3p in3n} {
    lassign [top::pin xmux3 $port] x y
    top::via2 vss $x $y
}
top::h3 vss $x1 $x2 $y1
top::path vss [list $x2 $y2 $x2 [expr {$mux3y + 0.4}]] {pin none}
top::via3 vss $x2 [expr {$mux3y + 0.4}]
foreach port {sel2 sel3} {
    lassign [top::pin xmux3 $port] x y
    top::path vss [list $x $y $x [expr {$mux3y + 0.4}]] {pin none}
    top::via3 vss $x [expr {$mux3y + 0.4}]
}

# Decoders. A level's select line is each decoder's supply, so it rises from the
# level below to the lowest track above the decoder and drops onto the decoder.
proc decoder {name mux tracks selects riser} {
    # tracks: supply s3 s2 s0 s1 from the bottom
    lassign $tracks ysupply y3 y2 y0 y1
    set ys [list $y0 $y1 $y2 $y3]
    for {set j 0} {$j < 4} {incr j} {
        set net [lindex $selects $j]
        if {$net eq ""} {
            continue
        }
        lassign [top::pin $name s$j] x1 y1
        set y [lindex $ys $j]
        if {$mux ne ""} {
            lassign [top::pin $mux sel$j] x2 y2
            top::path $net [list $x1 $y1 $x1 $y $x2 $y $x2 $y2]
        } else {
            top::path $net [list $x1 $y1 $x1 $y] {pin none}
        }
    }
    lassign $riser net xriser yfrom
    lassign [top::pin $name vdd] x y
    top::path $net [list $xriser $yfrom $xriser $ysupply $x $ysupply $x $y] {none pin}
}

for {set m 0} {$m < 8} {incr m} {
    set m2 [expr {$m / 4}]
    set j [expr {$m % 4}]
    set xriser [expr {$left + $m * $groupwidth + $mux1offset + $riseroffset}]
    set net sel2_${m2}_$j
    set ylow [lindex $s2 [lindex {3 4 2 1} $j]]
    decoder xdec1_$m xmux1_$m $s1 [list sel1_${m}_0 sel1_${m}_1 sel1_${m}_2 sel1_${m}_3] \
        [list $net $xriser $ylow]
    top::via3 $net $xriser $ylow
}
for {set m2 0} {$m2 < 2} {incr m2} {
    set xriser [expr {[lindex $mux2x $m2] + 11.0}]
    set ylow [expr {$m2 == 0 ? $s3grp0 : $s3grp1}]
    decoder xdec2_$m2 xmux2_$m2 $s2 [list sel2_${m2}_0 sel2_${m2}_1 sel2_${m2}_2 sel2_${m2}_3] \
        [list grp$m2 $xriser $ylow]
    top::via3 grp$m2 $xriser $ylow
    # the select lines on to the risers of level 1
    for {set j 0} {$j < 4} {incr j} {
        set m [expr {4 * $m2 + $j}]
        set xriser1 [expr {$left + $m * $groupwidth + $mux1offset + $riseroffset}]
        set y [lindex $s2 [lindex {3 4 2 1} $j]]
        lassign [top::pin xdec2_$m2 s$j] xs ys
        top::h3 sel2_${m2}_$j $xs $xriser1 $y
    }
}

# Level 3 decoder: supply vdd, a1 at vss, outputs grp0 and grp1 to level 3 and on to
# the risers of level 2
lassign [top::pin xdec3 s0] x1 y1
lassign [top::pin xmux3 sel0] x2 y2
top::path grp0 [list $x1 $y1 $x1 $s3grp0 $x2 $s3grp0 $x2 $y2]
top::h3 grp0 [expr {[lindex $mux2x 0] + 11.0}] $x1 $s3grp0
lassign [top::pin xdec3 s1] x1 y1
lassign [top::pin xmux3 sel1] x2 y2
top::path grp1 [list $x1 $y1 $x1 $s3grp1 $x2 $s3grp1 $x2 $y2]
top::h3 grp1 $x1 [expr {[lindex $mux2x 1] + 11.0}] $s3grp1
lassign [top::pin xdec3 vdd] x y
top::path vdd [list 8.0 $s3vdd $x $s3vdd $x $y] {none pin}
top::via3 vdd 8.0 $s3vdd
lassign [top::pin xdec3 a1] x y
top::path vss [list $x $y $x [expr {$dec3y + 0.4}]] {pin none}
top::via3 vss $x [expr {$dec3y + 0.4}]

# Codes, trim and bias from the left edge
proc feed {net y targets} {
    set xmax 0
    foreach {name port} $targets {
        lassign [top::pin $name $port] x py
        top::path $net [list $x $y $x $py] {none pin}
        top::via3 $net $x $y
        set xmax [expr {max($xmax, $x)}]
    }
    top::h3 $net 0.2 $xmax $y
    top::portlabel $net 0.3 $y metal3
}
set decs1 {}
for {set m 0} {$m < 8} {incr m} {
    lappend decs1 xdec1_$m
}
feed code3 $ycode3 [concat {*}[lmap d $decs1 {list $d a1}]]
feed code2 $ycode2 [concat {*}[lmap d $decs1 {list $d a0}]]
feed code5 $ycode5 {xdec2_0 a1 xdec2_1 a1}
feed code4 $ycode4 {xdec2_0 a0 xdec2_1 a0}
feed code6 $ycode6 {xdec3 a0}
feed code1 $ycode1 {xfine code1}
feed code0 $ycode0 {xfine code0}
feed trim $ytrim {xd2s trim}
set trimx [top::pinx xd2s trim]
foreach y [list $ytrimshield0 $ytrimshield1] {
    top::h3 vss 1.0 [expr {$trimx + 1.0}] $y
    top::via3 vss 3.0 $y
}
lassign [top::pin xd2s out] x y
top::h3 out $x [expr {$x + 1.5}] $y
top::via2 out $x $y
top::portlabel out [expr {$x + 1.3}] $y metal3

# Bias: a line along each row of tails, joined by a spine on the left
set spine 11.5
set ybias {}
foreach {row count prefix} [list $bufy 33 xbuf $mux1y 8 xmux1_ $mux2y 2 xmux2_] {
    set y [expr {$row + 4.6}]
    set xmax 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [top::pin $prefix$i ibias] x py
        top::via2 ibias $x $py
        set xmax [expr {max($xmax, $x)}]
    }
    top::h3 ibias $spine $xmax $y
    top::via3 ibias $spine $y
    lappend ybias $y
}
lassign [top::pin xmux3 ibias] x y
top::via2 ibias $x $y
top::h3 ibias $spine $x $y
top::via3 ibias $spine $y
lassign [top::pin xd2s ibias] x y
top::path ibias [list $x $y $x $yibias3] {pin none}
top::via3 ibias $x $yibias3
top::h3 ibias $spine $x $yibias3
top::via3 ibias $spine $yibias3
top::v4 ibias $spine $yibias3 [lindex $ybias 0]
top::portlabel ibias $spine [expr {[lindex $ybias 0] - 1.0}] metal4

# Supplies: Metal4 trunks on both sides, a Metal3 line over each rail, and the
# buffers' vss on a Metal5 bus that also joins their cap plates
set trunks [list vss 1.0 5.0 vdd 6.0 10.0 vss [expr {$right + 0.5}] [expr {$right + 4.5}] \
    vdd [expr {$right + 5.5}] [expr {$right + 9.5}]]
foreach {net x1 x2} $trunks {
    top::rect metal4 $x1 0.0 $x2 $height $net
}
proc railline {net y1 y2} {
    foreach {trunk x1 x2} $::trunks {
        if {$trunk eq $net} {
            top::rect via3 [expr {$x1 + 0.3}] [expr {$y1 + 0.1}] [expr {$x2 - 0.3}] [expr {$y2 - 0.1}] $net
        }
    }
    set xstart [expr {$net eq "vss" ? 1.0 : 6.0}]
    set xend [expr {$net eq "vss" ? $::right + 4.5 : $::right + 9.5}]
    top::rect metal3 $xstart $y1 $xend $y2 $net
}
foreach row [list $mux1y $mux2y $mux3y] {
    railline vss [expr {$row - 0.1}] [expr {$row + 0.9}]
    railline vdd [expr {$row + $muxheight - 0.9}] [expr {$row + $muxheight + 0.1}]
}
foreach row [list $dec1y $dec2y $dec3y] {
    railline vss [expr {$row + 0.1}] [expr {$row + 0.7}]
}
railline vdd [expr {$bufy + 15.7}] [expr {$bufy + 19.7}]
foreach y $shields {
    top::rect metal3 1.0 [expr {$y - 0.15}] [expr {$right + 4.5}] [expr {$y + 0.15}] vss
    foreach {trunk x1 x2} $trunks {
        if {$trunk eq "vss"} {
            top::rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] vss
            top::rect via3 [expr {$x1 + 0.3}] [expr {$y - 0.1}] [expr {$x2 - 0.3}] [expr {$y + 0.1}] vss
        }
    }
}
top::rect metal5 1.0 [expr {$bufy - 3.0}] [expr {$right + 4.5}] [expr {$bufy + 0.8}] vss
foreach {trunk x1 x2} $trunks {
    if {$trunk eq "vss"} {
        top::rect via4 [expr {$x1 + 0.3}] [expr {$bufy - 2.8}] [expr {$x2 - 0.3}] [expr {$bufy + 0.6}] vss
    }
}
for {set k 0} {$k <= 32} {incr k} {
    lassign [top::pin xbuf$k vdd] x y
    top::via12 vdd $x $y
}
foreach name [list xmux1_0 xmux1_1 xmux1_2 xmux1_3 xmux1_4 xmux1_5 xmux1_6 xmux1_7 xmux2_0 xmux2_1 xmux3] {
    lassign [dict get $top::instances $name] cell x y
    foreach dx {5.0 15.0 25.0} {
        top::via12 vss [expr {$x + $dx}] [expr {$y + 0.4}]
        top::via12 vdd [expr {$x + $dx}] [expr {$y + $muxheight - 0.4}]
    }
}
foreach name [concat $decs1 xdec2_0 xdec2_1 xdec3] {
    lassign [dict get $top::instances $name] cell x y
    top::via12 vss [expr {$x + [lindex [dict get $::pins(dline_dec) vss] 0]}] [expr {$y + 0.4}]
}
foreach name {xfine xd2s} {
    lassign [dict get $top::instances $name] cell x y
    lassign [dict get $::pins($cell) vss] px py
    top::via12 vss [expr {$x + $px}] [expr {$y + 0.4}]
    lassign [dict get $::pins($cell) vdd] px py
    set yvdd [expr {$y + [lindex $::size($cell) 1] - 0.4}]
    top::via12 vdd [expr {$x + $px}] $yvdd
    set yline [expr {$mux3y + $muxheight - 0.4}]
    if {$yline - $yvdd > 1.0} {
        top::path vdd [list [expr {$x + $px}] $yvdd [expr {$x + $px}] $yline] {none none}
        top::via3 vdd [expr {$x + $px}] $yvdd
    } else {
        top::rect metal3 [expr {$x + $px - 0.2}] [expr {min($yvdd - 0.2, $yline)}] \
            [expr {$x + $px + 0.2}] [expr {max($yvdd + 0.2, $yline)}] vdd
    }
}
top::portlabel vss 3.0 [expr {$height / 2}] metal4
top::portlabel vdd 8.0 [expr {$height / 2}] metal4

puts "dline_d2s: [format %.1f $width] x [format %.1f $height] um"
load dline_d2s
writeall force
gds write [file join $output dline_d2s.raw.gds]
quit -noprompt
