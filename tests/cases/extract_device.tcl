# One fingered transistor from the kit's generator, wired and tied, flattened into $cell.gds.
# The caller sets type, width (of one finger), length, fingers and cell.

drc off
snap internal
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tag {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Extent of one layer in the edit cell, in um
proc extent {layer} {
    select clear
    box values -50um -50um 50um 50um
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4 || [lindex $found 0] >= [lindex $found 2]} {
        error "no $layer in the drawn device"
    }
    return $found
}

# device
load scratch -silent
set params [dict merge [sg13g2::${type}_defaults] [list w $width l $length nf $fingers \
    viasrc 0 viadrn 0 viagate 0 topc 1 botc 0]]
box position 0 0
magic::gencell sg13g2::$type m0 {*}$params
select clear
flatten $cell
load $cell
box values -50um -50um 50um 50um
erase labels
set n [expr {$type eq "sg13_lv_pmos" ? "p" : "n"}]
lassign [extent ${n}dc] cx1 cy1 cx2 cy2
lassign [extent pc] gx1 gy1 gx2 gy2
lassign [extent ${n}diff] dx1 dy1 dx2 dy2
set pitch [expr {($cx2 - $cx1 - 0.16) / $fingers}]
if {abs($pitch - $length - 0.38) > 0.006} {
    error "contact columns at a pitch of $pitch um"
}

# gates
rect metal1 $gx1 $gy1 $gx2 $gy2
tag g metal1 [expr {($gx1 + $gx2) / 2}] [expr {($gy1 + $gy2) / 2}]

# Sources on the even contact columns and drains on the odd ones, each on a Metal2 bar. A via1
# of exactly 0.19 um connected nothing once Magic read the GDS back, so they are 0.2 um.
set low [expr {$cy1 + 0.15}]
set high [expr {$cy2 - 0.15}]
if {$high - $low < 0.5} {
    error "fingers of $width um leave no room for two Metal2 bars"
}
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {$cx1 + 0.08 + $k * $pitch}]
    set y [expr {$k % 2 ? $high : $low}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
foreach {name y} [list s $low d $high] {
    rect metal2 [expr {$cx1 - 0.05}] [expr {$y - 0.15}] [expr {$cx2 + 0.05}] [expr {$y + 0.15}]
    tag $name metal2 [expr {$cx1 + 0.08}] $y
}

# body tie below the device, inside the well for a PMOS
set tie1 [expr {$dy1 - 2.0}]
set tie2 [expr {$dy1 - 1.6}]
if {$n eq "p"} {
    lassign [extent nwell] wx1 wy1 wx2 wy2
    rect nwell [expr {$dx1 - 0.35}] [expr {$tie1 - 0.35}] [expr {$dx2 + 0.35}] [expr {$wy1 + 0.1}]
    rect nsd $dx1 $tie1 $dx2 $tie2
    rect nsc [expr {$dx1 + 0.2}] [expr {$tie1 + 0.12}] [expr {$dx2 - 0.2}] [expr {$tie2 - 0.12}]
} else {
    rect psd $dx1 $tie1 $dx2 $tie2
    rect psc [expr {$dx1 + 0.2}] [expr {$tie1 + 0.12}] [expr {$dx2 - 0.2}] [expr {$tie2 - 0.12}]
}
rect metal1 $dx1 $tie1 $dx2 $tie2
tag b metal1 [expr {$dx1 + 0.3}] [expr {($tie1 + $tie2) / 2}]

save $cell
gds write $cell.gds
puts "DRAWN $cell"
quit -noprompt
