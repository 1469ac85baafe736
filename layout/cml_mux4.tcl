# CML 4:1 multiplexer of the strobe delay line

if {[info procs cml::mos] eq ""} {
    source [file join [file dirname [info script]] cml_buf.tcl]
}

# Rows from the bottom: tail source, the four selects and the null select, then the
# sixteen input devices in four slices (A C D B, mirrored). Sources and selects reach
# their Metal2 straps through Metal1 verticals, so no two nets cross on one layer.
proc draw_cml_mux4 {} {
    load cml_mux4 -silent
    set width 30.0
    set height 16.8
    set pitch 1.72
    set slice [expr {4 * $pitch}]
    set first 2.1
    set xres1 0.6
    set xres2 [expr {$width - 0.6}]
    cml::rails $width $height

    set a {}
    for {set k 0} {$k < 4} {incr k} {
        lappend a [expr {$first + $k * $slice}]
    }
    set c0 [expr {[lindex $a 0] + $pitch}]
    set c1 [expr {[lindex $a 1] + $pitch}]

    # tail source under slice 0
    set tail [cml::mos sg13_lv_nmos m0 [expr {$c0 - 1.03}] 1.2 3 0.5 2 top]
    lassign [dict get $tail strips] s0 d0 s1
    foreach x [list $s0 $s1] {
        cml::rect metal1 [expr {$x - 0.13}] 0.4 [expr {$x + 0.13}] 1.6
    }
    cml::gatebar $tail [expr {$c0 - 0.74}] [expr {$c0 + 2.8}]
    cml::pad [expr {$c0 + 2.6}] 4.6
    cml::cut $d0 4.1
    cml::rect metal2 [expr {$d0 - 0.15}] 3.9 [expr {$d0 + 0.15}] 6.6

    # selects and the null select, gates at the bottom
    set row2 {}
    for {set k 0} {$k < 4} {incr k} {
        set x [lindex $a $k]
        set device [cml::mos sg13_lv_nmos m[expr {9 + $k}] [expr {$x - 0.66}] 5.2 2 0.13 2 bottom]
        cml::gatebar $device [expr {$x - 1.2}] [expr {$x + 0.55}]
        cml::pad [expr {$x - 1.2}] 5.35
        lappend row2 $device 8.6
    }
    # null select, gate down to the vss rail
    set null [cml::mos sg13_lv_nmos m21 [expr {$c1 - 0.66}] 5.2 2 0.13 2 bottom]
    cml::gatebar $null [expr {$c1 - 0.55}] [expr {$c1 + 1.4}]
    cml::rect metal1 [expr {$c1 + 1.0}] 0.4 [expr {$c1 + 1.4}] 5.43
    lappend row2 $null 8.0
    cml::rect metal2 [expr {[lindex $a 0] - 0.66}] 6.3 [expr {[lindex $a 3] + 0.66}] 6.6
    foreach {device strap} $row2 {
        lassign [dict get $device strips] s0 d0 s1
        cml::cut $s0 6.45
        cml::cut $s1 6.45
        cml::rect metal1 [expr {$d0 - 0.13}] 7.3 [expr {$d0 + 0.13}] [expr {$strap + 0.15}]
        cml::cut $d0 $strap
    }

    # Source straps: nsrc at 8.0 across all slices, src0 to src3 at 8.6 under their own
    cml::rect metal2 [expr {$c0 - 0.66}] 7.85 [expr {[lindex $a 3] + 2 * $pitch + 0.66}] 8.15

    # input slices: A (outn) C (outp) on inKp, D (outn) B (outp) on inKn
    set index 0
    for {set k 0} {$k < 4} {incr k} {
        set x [lindex $a $k]
        cml::rect metal2 [expr {$x - 0.66}] 8.45 [expr {$x + 3 * $pitch + 0.66}] 8.75
        set devices {}
        foreach {j name source drain} [list \
            0 m[expr {2 * $k + 1}] 8.6 10.4 \
            1 m[expr {13 + 2 * $k}] 8.0 9.45 \
            2 m[expr {14 + 2 * $k}] 8.0 10.4 \
            3 m[expr {2 * $k + 2}] 8.6 9.45] {
            set cx [expr {$x + $j * $pitch}]
            set device [cml::mos sg13_lv_nmos $name [expr {$cx - 0.66}] 9.0 1.5 0.13 2 top]
            lassign [dict get $device strips] s0 d0 s1
            foreach s [list $s0 $s1] {
                cml::rect metal1 [expr {$s - 0.13}] [expr {$source - 0.15}] [expr {$s + 0.13}] 9.4
                cml::cut $s $source
            }
            cml::cut $d0 $drain
            if {$drain > 10} {
                cml::rect metal2 [expr {$d0 - 0.15}] 10.25 [expr {$d0 + 0.15}] 11.75
            }
            lappend devices $device
        }
        cml::gatebar [lindex $devices 0] [expr {$x - 0.55}] [expr {$x + $pitch + 0.55}]
        cml::gatebar [lindex $devices 2] [expr {$x + 2 * $pitch - 0.55}] [expr {$x + 3 * $pitch + 0.55}]
        foreach offset [list 0.86 [expr {2 * $pitch + 0.86}]] {
            set px [expr {$x + $offset}]
            cml::rect metal1 [expr {$px - 0.2}] 10.82 [expr {$px + 0.2}] 12.6
            cml::pad $px 12.6
        }
    }

    # Output straps, the same length each: outp over the input devices, outn above
    # their gates. Two straps side by side over the devices coupled 11 fF.
    set dlast [expr {[lindex $a 3] + 2 * $pitch}]
    cml::rect metal2 [expr {$c0 - 0.15}] 9.3 [expr {$xres2 + 0.15}] 9.6
    cml::rect metal2 [expr {$xres1 - 0.15}] 11.45 [expr {$dlast + 0.15}] 11.75

    # loads, 2.68 kohm, bottom contacts midway between the two straps
    foreach {name x strap} [list r1 $xres1 11.6 r2 $xres2 9.45] {
        lassign [cml::res $name [expr {$x - 0.25}] 10.375 0.5 5.15] rx bottom top
        cml::rect metal2 [expr {$rx - 0.2}] [expr {min($strap, $bottom) - 0.15}] \
            [expr {$rx + 0.2}] [expr {max($strap, $bottom) + 0.25}]
        cml::rect metal1 [expr {$rx - 0.23}] $top [expr {$rx + 0.23}] [expr {$height - 0.4}]
        cml::rect metal2 [expr {$rx - 0.2}] [expr {$top - 0.2}] [expr {$rx + 0.2}] [expr {$top + 0.2}]
    }

    # The outputs are taken off the straps 5 um apart, clear of every input and
    # select column.
    set centre [expr {$width / 2}]
    set pinlist [list \
        outp 20.6 9.45 metal2 \
        outn 15.6 11.6 metal2 \
        ibias [expr {$c0 + 2.6}] 4.6 metal2 \
        vdd $centre [expr {$height - 0.4}] metal1 \
        vss $centre 0.4 metal1]
    for {set k 0} {$k < 4} {incr k} {
        set x [lindex $a $k]
        lappend pinlist in${k}p [expr {$x + 0.86}] 12.6 metal2
        lappend pinlist in${k}n [expr {$x + 2 * $pitch + 0.86}] 12.6 metal2
        lappend pinlist sel$k [expr {$x - 1.2}] 5.35 metal2
    }
    cml::pins cml_mux4 $pinlist
    set ::size(cml_mux4) [list $width $height]
}
