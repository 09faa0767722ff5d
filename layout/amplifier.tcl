source [file join [file dirname [info script]] draw.tcl]

load amplifier
box values 0 0 0 0

# RAILS
# vss on metal3 over a substrate tap strip
rect psd -52.0 0.3 52.0 0.7
rect psc -51.9 0.42 51.9 0.58
rect metal1 -52.0 0.3 52.0 0.7
rect metal3 -52.5 0.0 52.5 1.0
foreach x {-50 -30 -10 10 30 50} {
    stack $x 0.5 1 3
}

# NMOS MIRRORS
# Lower devices in one row on the tap strip, upper devices above them. The
# gate line of a side runs at y 4.4 and the copy's split node at y 5.3.
proc nmos_side {s} {
    set long {w 0.5 l 16 nf 1}
    set long_pair {w 0.5 l 16 nf 2 botc 0}
    set wide {w 4 l 4 nf 1}
    set wide_pair {w 4 l 4 nf 2}
    set name [expr {$s > 0 ? "plus" : "minus"}]

    place xload_${name}_lower sg13_lv_nmos [expr {$s * 9.5}] 3.0 $long
    place xcopy_${name}_lower sg13_lv_nmos [expr {$s * 35.23}] 3.095 $long_pair
    place xload_${name}_upper sg13_lv_nmos [expr {$s * 3.5}] 8.5 $wide
    place xcopy_${name}_upper sg13_lv_nmos [expr {$s * 39.61}] 8.5 $wide_pair

    # Source and drain pads of a 0.5 um device are below the minimum metal2
    # area. The load's pads widen away from its gate strips, and the copy has
    # no lower gate strips, so its pads lengthen downward.
    rect metal2 [expr {$s * 0.9}] 2.78 [expr {$s * 1.41}] 3.22
    rect metal2 [expr {$s * 17.59}] 2.78 [expr {$s * 18.1}] 3.22
    foreach x {18.85 35.23 51.61} {
        rect metal2 [expr {$s * ($x - 0.1)}] 2.3 [expr {$s * ($x + 0.1)}] 3.22
    }

    # sources down to the rail
    foreach x {17.69 18.85 51.61} {
        cut2 [expr {$s * $x}] 3.0
        vwire metal3 [expr {$s * $x}] 0.5 3.0 0.2
    }

    # split of the load, straight up into the upper source
    cut2 [expr {$s * 1.31}] 3.0
    cut2 [expr {$s * 1.31}] 6.78
    vwire metal3 [expr {$s * 1.31}] 3.0 6.78 0.2

    # split of the copy, lower drain into both upper sources
    cut2 [expr {$s * 35.23}] 3.0
    cut2 [expr {$s * 35.23}] 6.78
    vwire metal3 [expr {$s * 35.23}] 3.0 6.78 0.2
    stack [expr {$s * 35.23}] 5.3 3 4
    cut2 [expr {$s * 43.99}] 6.78
    vwire metal3 [expr {$s * 43.99}] 5.3 6.78 0.2
    stack [expr {$s * 43.99}] 5.3 3 4
    hwire metal4 [expr {$s * 35.23}] [expr {$s * 43.99}] 5.3 0.4

    # gate line, with the upper load's drain as the diode
    foreach x {9.5 27.0 47.0} {
        cut2 [expr {$s * $x}] 3.47
        vwire metal3 [expr {$s * $x}] 3.47 4.4 0.2
        stack [expr {$s * $x}] 4.4 3 4
    }
    foreach x {3.5 37.4 41.8} {
        cut2 [expr {$s * $x}] 6.28
        vwire metal3 [expr {$s * $x}] 4.4 6.28 0.2
        stack [expr {$s * $x}] 4.4 3 4
    }
    cut2 [expr {$s * 5.69}] 6.78
    vwire metal3 [expr {$s * 5.69}] 4.4 6.78 0.2
    stack [expr {$s * 5.69}] 4.4 3 4
    hwire metal4 [expr {$s * 3.5}] [expr {$s * 47.0}] 4.4 0.4

    # copy drain up to the PMOS mirror
    cut2 [expr {$s * 39.61}] 10.2
    vwire metal3 [expr {$s * 39.61}] 10.2 11.8 0.2
    stack [expr {$s * 39.61}] 11.8 3 4
    hwire metal4 [expr {$s * 6.09}] [expr {$s * 39.61}] 11.8 0.4
}
nmos_side -1
nmos_side 1

# PMOS MIRROR AND BIAS
rect nwell -23.0 12.0 23.0 21.9
rect nsd -22.0 21.2 22.0 21.6
rect nsc -21.9 21.32 21.9 21.48
rect metal1 -22.0 21.2 22.0 21.6
stack -21.5 21.4 1 4
vwire metal4 -21.5 17.0 21.4 0.4
hwire metal4 -22.0 14.6 17.0 0.4

place xsource_diode sg13_lv_pmos -3.4 14.5 {w 1.5 l 5 nf 1}
place xsource_out sg13_lv_pmos 3.4 14.5 {w 1.5 l 5 nf 1}
foreach s {-1 1} {
    cut2 [expr {$s * 0.71}] 14.9
    vwire metal3 [expr {$s * 0.71}] 14.9 17.0 0.2
    stack [expr {$s * 0.71}] 17.0 3 4
    cut2 [expr {$s * 6.09}] 14.1
    vwire metal3 [expr {$s * 6.09}] 11.8 14.1 0.2
    stack [expr {$s * 6.09}] 11.8 3 4
    cut2 [expr {$s * 3.4}] 13.53
}
hwire metal3 -6.09 3.4 13.53 0.3
hwire metal3 -0.71 0.71 17.0 0.5

# tail of twelve fingers beside its diode, gates joined on metal3
place xtail sg13_lv_pmos 0 19.5 {w 1 l 2 nf 12}
place xdiode sg13_lv_pmos -17.5 19.5 {w 1 l 2 nf 1}
for {set k 0} {$k <= 12} {incr k} {
    set x [expr {-14.28 + 2.38 * $k}]
    cut2 $x 19.35
    if {$k % 2 == 0} {
        vwire metal3 $x 17.0 19.35 0.2
        stack $x 17.0 3 4
    } else {
        vwire metal3 $x 17.9 19.35 0.2
        stack $x 17.9 3 4
    }
}
for {set k 0} {$k < 12} {incr k} {
    cut2 [expr {-13.09 + 2.38 * $k}] 20.22
}
cut2 -17.5 20.22
hwire metal3 -17.5 13.09 20.22 0.3
cut2 -18.69 19.35
vwire metal3 -18.69 17.0 19.35 0.2
stack -18.69 17.0 3 4
cut2 -16.31 19.5
vwire metal3 -16.31 19.5 20.22 0.2
hwire metal4 -11.9 13.0 17.9 0.4
stack 13.0 17.9 4 5

# RESET SWITCHES AND INVERTER
# The generator's gate contact on a minimum device sits too close to the source
# and drain pads, so these devices are drawn without one. Each gets its poly
# lengthened to a contact of our own on side $direction, and its source and
# drain pads are lengthened the other way to reach the minimum metal area.
proc small_device {name device x y w columns direction} {
    place $name $device $x $y [list w $w l 0.13 nf 1 topc 0 botc 0]
    set d $direction
    rect poly [expr {$x - 0.065}] [expr {$y + $d * 0.2}] [expr {$x + 0.065}] [expr {$y + $d * 0.55}]
    rect poly [expr {$x - 0.15}] [expr {$y + $d * 0.5}] [expr {$x + 0.15}] [expr {$y + $d * 0.8}]
    rect metal1 [expr {$x - 0.18}] [expr {$y + $d * 0.47}] [expr {$x + 0.18}] [expr {$y + $d * 0.83}]
    rect pc [expr {$x - 0.08}] [expr {$y + $d * 0.57}] [expr {$x + 0.08}] [expr {$y + $d * 0.73}]
    rect metal2 [expr {$x - 0.2}] [expr {$y + $d * 0.45}] [expr {$x + 0.2}] [expr {$y + $d * 0.85}]
    square via1 $x [expr {$y + $d * 0.65}] 0.2
    cut2 $x [expr {$y + $d * 0.65}]
    foreach column $columns {
        set c [expr {$x + $column}]
        rect metal1 [expr {$c - 0.15}] $y [expr {$c + 0.15}] [expr {$y - $d * 0.55}]
        rect metal2 [expr {$c - 0.1}] $y [expr {$c + 0.1}] [expr {$y - $d * 0.65}]
        cut2 $c [expr {$y - $d * 0.45}]
    }
}

foreach s {-1 1} {
    set name [expr {$s > 0 ? "plus" : "minus"}]
    set x [expr {$s * 16.5}]
    small_device xswitch_$name sg13_lv_pmos $x 14.5 0.15 {-0.285 0.285} 1
    set inner [expr {$x - $s * 0.285}]
    set outer [expr {$x + $s * 0.285}]
    hwire metal3 $inner [expr {$s * 15.0}] 14.05 0.29
    hwire metal3 $outer [expr {$s * 18.0}] 14.05 0.29
    stack [expr {$s * 15.0}] 14.05 3 5
    stack [expr {$s * 18.0}] 14.05 3 5
    vwire metal3 $x 15.15 16.2 0.2
    stack $x 16.2 3 4
}

small_device xinverter_p sg13_lv_pmos -21.0 14.5 0.3 {-0.255 0.255} -1
small_device xinverter_n sg13_lv_nmos -21.0 8.5 0.15 {-0.285 0.285} 1
hwire metal3 -21.8 -21.255 14.95 0.29
vwire metal3 -21.8 14.95 17.0 0.2
stack -21.8 17.0 3 4
hwire metal3 -20.745 -20.2 14.95 0.29
hwire metal3 -21.8 -21.285 8.05 0.29
vwire metal3 -21.8 0.5 8.05 0.2
hwire metal3 -20.715 -20.2 8.05 0.29
vwire metal3 -20.2 8.05 16.2 0.2
stack -20.2 16.2 3 4
hwire metal4 -20.2 16.5 16.2 0.4
vwire metal3 -21.0 9.15 13.85 0.2

# INPUT PAIR
# The schematic's two units a side as a cross-coupled quad, A (minus) and B
# (plus) in AB over BA, with a tied dummy at each end of a row. Sources sit on the left column and drains on the right. Buses run in the
# channel between the rows: the upper row drops to them on metal3 and the
# lower row rises on metal5, so the two never cross.
set channel {inn 31.7 inp 30.85 tail 30.0 drain_minus 29.15 drain_plus 28.3}
set rows {
    34.02 {dummy A B dummy}
    25.98 {dummy B A dummy}
}
set unit {w 2.5 l 1 nf 1}

rect nwell -6.3 24.3 6.3 35.7
foreach s {-1 1} {
    rect nsd [expr {$s * 5.55}] 24.8 [expr {$s * 5.85}] 35.2
    rect nsc [expr {$s * 5.62}] 24.9 [expr {$s * 5.78}] 35.1
    rect metal1 [expr {$s * 5.55}] 24.8 [expr {$s * 5.85}] 35.2
}

set index 0
foreach {y kinds} $rows {
    set upper [expr {$y > 30}]
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {($i - 1.5) * 2.6}]
        set kind [lindex $kinds $i]
        place xpair_$index sg13_lv_pmos $x $y $unit
        incr index

        if {$kind eq "dummy"} {
            foreach d {-1 1} {
                rect metal1 [expr {$x - 0.84}] [expr {$y + $d * 1.575}] [expr {$x + 0.84}] [expr {$y + $d * 1.365}]
                rect metal1 [expr {$x - 0.84}] [expr {$y + $d * 1.575}] [expr {$x - 0.54}] [expr {$y + $d * 1.1}]
                rect metal1 [expr {$x + 0.54}] [expr {$y + $d * 1.575}] [expr {$x + 0.84}] [expr {$y + $d * 1.1}]
            }
            set edge [expr {$x < 0 ? -5.85 : 5.85}]
            rect metal1 $edge [expr {$y - 0.3}] [expr {$x + ($x < 0 ? -0.54 : 0.54)}] [expr {$y + 0.3}]
            set exits [list [expr {$x - 0.69}] tail]
        } else {
            set gate [expr {$kind eq "A" ? "inn" : "inp"}]
            set drain [expr {$kind eq "A" ? "drain_minus" : "drain_plus"}]
            set exits [list [expr {$x - 0.69}] tail $x $gate [expr {$x + 0.69}] $drain]
        }

        foreach {column net} $exits {
            set bus [dict get $channel $net]
            set gate_exit [expr {$column == $x}]
            if {$upper} {
                set from [expr {$gate_exit ? $y - 1.47 : $y - 1.02}]
                cut2 $column $from
                vwire metal3 $column $from $bus 0.2
                stack $column $bus 3 4
            } else {
                set from [expr {$gate_exit ? $y + 1.47 : $y + 0.62}]
                stack $column $from 2 5
                vwire metal5 $column $from $bus 0.3
                stack $column $bus 4 5
            }
        }
    }
}

# buses, each out of the channel toward where it goes
hwire metal4 -12.5 1.3 31.7 0.4
hwire metal4 -1.3 12.5 30.85 0.4
hwire metal4 -4.59 13.0 30.0 0.4
hwire metal4 -11.0 1.99 29.15 0.4
hwire metal4 -0.61 11.0 28.3 0.4
vwire metal4 -12.5 31.7 33.0 0.4
vwire metal4 12.5 30.85 33.0 0.4

# drains down to the NMOS gate lines, tail down to the PMOS tail
foreach {x y} {-11.0 29.15 11.0 28.3} {
    stack $x $y 4 5
    vwire metal5 $x 4.4 $y 0.3
    stack $x 4.4 4 5
}
stack 13.0 30.0 4 5
vwire metal5 13.0 17.9 30.0 0.3

# PSEUDO-RESISTORS
# Four strips a side in one well, their shared gate rows overlapping exactly.
# The chain folds from the inner column of the top strip to the inner column
# of the bottom strip, and the well tap joins the bottom gate row on metal1.
proc pseudo_side {s} {
    set name [expr {$s > 0 ? "plus" : "minus"}]
    set xc [expr {$s * 22.35}]
    set inner [expr {$xc - $s * 8.69}]
    set outer [expr {$xc + $s * 8.69}]
    set bottom 26.5
    for {set k 0} {$k < 4} {incr k} {
        place xpseudo_${name}_[expr {4 - $k}] sg13_lv_pmos $xc [expr {$bottom + 1.44 * $k}] {w 1 l 17 nf 1}
    }
    rect nwell [expr {$xc - 9.15}] [expr {$bottom - 1.8}] [expr {$xc + 9.15}] [expr {$bottom + 5.13}]
    rect nsd [expr {$xc - 8.0}] [expr {$bottom - 1.55}] [expr {$xc + 8.0}] [expr {$bottom - 1.15}]
    rect nsc [expr {$xc - 7.9}] [expr {$bottom - 1.43}] [expr {$xc + 7.9}] [expr {$bottom - 1.27}]
    rect metal1 [expr {$xc - 8.0}] [expr {$bottom - 1.55}] [expr {$xc + 8.0}] [expr {$bottom - 0.7}]

    foreach k {0 1 2 3} {
        cut2 $inner [expr {$bottom + 1.44 * $k}]
        cut2 $outer [expr {$bottom + 1.44 * $k}]
    }
    vwire metal3 $outer $bottom [expr {$bottom + 1.44}] 0.2
    vwire metal3 $inner [expr {$bottom + 1.44}] [expr {$bottom + 2.88}] 0.2
    vwire metal3 $outer [expr {$bottom + 2.88}] [expr {$bottom + 4.32}] 0.2

    # bottom strip's inner end onto its gate row
    set row [expr {$bottom - 0.72}]
    cut2 [expr {$inner + $s * 0.9}] $row
    vwire metal3 $inner $row $bottom 0.2
    hwire metal3 $inner [expr {$inner + $s * 0.9}] $row 0.29

    # top strip's inner end up to the input line
    vwire metal3 $inner [expr {$bottom + 4.32}] 33.0 0.2
    stack $inner 33.0 3 4

    # feedback node: to C2 at x 9.6 and down to the switch at x 18
    set tap [expr {$s * 20.0}]
    stack $tap $row 2 4
    hwire metal4 $tap [expr {$s * 9.6}] $row 0.4
    foreach x {9.6 18.0} {
        stack [expr {$s * $x}] $row 4 5
    }
    vwire metal5 [expr {$s * 9.6}] $row 37.5 0.3
    vwire metal5 [expr {$s * 18.0}] 14.05 $row 0.3

    # input line to the switch
    stack [expr {$s * 15.0}] 33.0 4 5
    vwire metal5 [expr {$s * 15.0}] 14.05 33.0 0.3
}
pseudo_side -1
pseudo_side 1

# C2 WITH DUMMIES
# D C2- C2+ D in a row. Each dummy shares its neighbour's bottom plate and ties
# its top plate to it through TopVia1 beyond the MIM.
set c2 {w 5.12 l 5.12}
place xc2_minus cap_cmim -3.5 40.0 $c2
place xc2_plus cap_cmim 3.5 40.0 $c2
place xc2_dummy_minus cap_cmim -10.5 40.0 $c2
place xc2_dummy_plus cap_cmim 10.5 40.0 $c2
foreach s {-1 1} {
    rect metal5 [expr {$s * 6.6}] 36.84 [expr {$s * 7.4}] 43.16
    rect metal5 [expr {$s * 13.0}] 39.0 [expr {$s * 15.8}] 41.0
    rect metal6 [expr {$s * 12.0}] 39.18 [expr {$s * 15.5}] 40.82
    square via5 [expr {$s * 14.8}] 40.0 0.62

    # top plate out below the array, down to the input line
    set x [expr {$s * 3.5}]
    rect metal5 [expr {$x - 0.8}] 34.9 [expr {$x + 0.8}] 36.5
    square via5 $x 36.0 0.62
    rect metal6 [expr {$x - 0.82}] 35.2 [expr {$x + 0.82}] 38.0
    stack $x 35.3 4 5
    vwire metal4 $x 33.0 35.3 0.4
    hwire metal4 $x [expr {$s * 47.0}] 33.0 0.4
}

# C1 ARRAY
# Units of 20 um in ABBA over BAAB. Top plates join on TopMetal2 straps and
# bottom plates on metal4 straps, one pair of straps a row, and the rows meet
# at x -47 (minus) and x 47 (plus).
set c1 {w 20 l 20}
set columns {-34.5 -11.5 11.5 34.5}
set c1_rows {80.6 {A B B A} 57.6 {B A A B}}
set count(A) 0
set count(B) 0
foreach {y kinds} $c1_rows {
    foreach x $columns kind $kinds {
        set name [expr {$kind eq "A" ? "minus" : "plus"}]
        incr count($kind)
        place xc1_${name}_$count($kind) cap_cmim $x $y $c1
    }
}

foreach {y kinds} $c1_rows {
    set upper [expr {$y > 70}]
    foreach kind {A B} {
        set strap [expr {$y + (($kind eq "A") == $upper ? 4.0 : -4.0)}]
        set xs {}
        foreach x $columns k $kinds {
            if {$k eq $kind} {
                lappend xs $x
                square via6 $x $strap 1.9
                foreach dx {-2.0 0 2.0} {
                    square via4 [expr {$x + $dx}] $strap 0.3
                }
            }
        }
        set end [expr {$kind eq "A" ? -47.0 : 47.0}]
        lappend xs $end
        set left [expr {min([tcl::mathfunc::min {*}$xs], [lindex $xs 0] - 2.5)}]
        set right [expr {max([tcl::mathfunc::max {*}$xs], [lindex $xs end-1] + 2.5)}]
        hwire metal7 $left $right $strap 2.4
        hwire metal4 $left $right $strap 1.0
    }
}
vwire metal7 -47.0 53.6 84.6 2.4
vwire metal7 47.0 61.6 76.6 2.4
vwire metal4 -47.0 33.0 84.6 1.0
vwire metal4 47.0 33.0 76.6 1.0

# PORTS
pin det metal7 -47.0 70.0
pin rep metal7 47.0 70.0
pin out metal4 20.0 11.8
pin fb metal4 -12.0 25.78
pin vref metal4 12.0 25.78
pin rst metal3 -21.0 11.5
pin ibias metal3 -5.0 20.22
pin vdd metal4 -8.0 17.0
pin vss metal3 0 0.5

select top cell
gds write amplifier
quit -noprompt
