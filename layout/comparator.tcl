source [file join [file dirname [info script]] draw.tcl]

# Source and drain column down or up to a metal3 track
proc drop {x from track} {
    vwire metal2 $x $from $track 0.2
    cut2 $x $track
}

# Gate strip lengthened on metal2 and taken up on metal3 to a metal4 bus
proc riser {x bottom y bus} {
    rect metal2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] [expr {$y + 0.15}]
    cut2 $x $y
    vwire metal3 $x $y $bus 0.2
    rect via3 [expr {$x - 0.1}] [expr {$bus - 0.145}] [expr {$x + 0.1}] [expr {$bus + 0.145}]
}

proc track {x1 x2 y} {
    hwire metal3 $x1 $x2 $y 0.3
}

proc trunk {x y1 y2} {
    vwire metal5 $x $y1 $y2 0.3
}

# Substrate or well tap strip with its metal1
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    set horizontal [expr {abs($x2 - $x1) > abs($y2 - $y1)}]
    if {$horizontal} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.1}] [expr {$x + 0.08}] [expr {$y2 - 0.1}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}

# ROUTING
# Columns leave a row on metal2 for metal3 tracks in the channel below it, and
# gates leave on metal3 for metal4 buses in the channel above it. Nets cross the
# rows on metal5 trunks, one column each.
array set at {
    tail -10.19 trim0 -8.36 trim1 -7.48 in -6.6 ref -5.72 trim2 -4.84 second -3.96
    trim2_inverted -1.32 data -0.44 trim1_inverted 1.32 trim0_inverted 2.2 rst 3.08
    drain_in 6.6 drain_ref 7.48 ibias 8.36
}

set nmos_pair {w 0.5 l 0.5 nf 2 botc 0}
set nmos_one {w 0.5 l 0.5 nf 1 botc 0}
set nmos_load {w 0.5 l 20 nf 1 botc 0}
set pmos_mirror {w 1 l 20 nf 1 botc 0}

load comparator
box values 0 0 0 0

# LOGIC NMOS
# Each gate sits under its own trunk, so it rises straight to metal5.
tie psd psc -10.6 0.3 10.6 0.7
track -10.6 10.6 0.5
stack -9.8 0.5 1 3
stack 10.19 0.5 1 3

set y 4.9
place xinvert01_n sg13_lv_nmos -7.92 $y $nmos_pair
place xoutput_n sg13_lv_nmos -4.4 $y $nmos_pair
place xhold_n sg13_lv_nmos 3.08 $y $nmos_one
place xsecond_n sg13_lv_nmos 7.0 $y {w 0.5 l 3 nf 1 botc 0}
foreach net {trim0 trim1 trim2 second rst drain_ref} {
    rise $at($net) [expr {$y + 0.65}] 5
}
set bottom [expr {$y - 0.315}]
foreach {x track} {
    -7.92 0.5 -4.4 0.5 3.52 0.5 8.69 0.5
    -8.8 1.2 -7.04 1.9 -5.28 2.6 -3.52 3.3 2.64 3.3 5.31 4.0
} {
    drop $x $bottom $track
}
foreach {net x1 x2 level} {
    trim0_inverted -8.8 2.2 1.2
    trim1_inverted -7.04 1.32 1.9
    trim2_inverted -5.28 -1.32 2.6
    data -3.52 2.64 3.3
    second -3.96 5.31 4.0
} {
    track $x1 $x2 $level
    stack $at($net) $level 3 5
}

# MIRROR LOAD
# The two loads are stacked in the same orientation, drains on the left.
place xload_ref sg13_lv_nmos 0 7.1 $nmos_load
place xload_in sg13_lv_nmos 0 9.3 $nmos_load
drop -10.19 6.785 6.3
track -10.19 $at(drain_ref) 6.3
stack $at(drain_ref) 6.3 3 5
drop -10.19 8.985 8.5
track -10.19 $at(drain_in) 8.5
stack $at(drain_in) 8.5 3 5
rise $at(drain_in) 7.75 5
rise $at(drain_in) 9.95 5

# vss on metal3 up the right edge, through both load sources to a second tap
# strip. The source pads are lengthened downward to the minimum metal2 area.
drop 10.19 6.45 7.005
drop 10.19 8.65 9.205
vwire metal3 10.19 0.5 10.7 0.2
tie psd psc -10.6 10.5 10.6 10.9
stack 10.19 10.7 1 3

# SWITCHES
# Upside down, so that their columns face the slice row across one channel. The
# columns sit half a pitch off the slice columns, and each gate under its trunk.
set y 11.8
place xswitch_a sg13_lv_nmos -7.92 $y $nmos_pair v
place xswitch_b sg13_lv_nmos -4.4 $y $nmos_pair v
place xswitch_d sg13_lv_nmos -0.88 $y $nmos_pair v
place xswitch_c sg13_lv_nmos 1.76 $y $nmos_pair v
foreach net {trim0 trim1 trim2 second trim2_inverted data trim1_inverted trim0_inverted} {
    rise $at($net) [expr {$y - 0.65}] 5
}
set top [expr {$y + 0.315}]
foreach {x track} {
    -8.8 14.2 -7.92 12.8 -7.04 14.2 -5.28 14.2 -4.4 12.8 -3.52 14.9
    -1.76 14.2 -0.88 13.5 0.0 15.6 0.88 14.2 1.76 13.5 2.64 14.2
} {
    drop $x $top $track
}

# TRIM AND HYSTERESIS SLICES
# One row of fourteen fingers, each slice's in side left of the axis and its
# ref side mirrored to the right, then the hysteresis slice in its own device.
set y 17.3
place xslices sg13_lv_pmos -3.08 $y {w 1 l 0.5 nf 14 botc 0}
place xhysteresis sg13_lv_pmos 7.48 $y {w 0.75 l 0.5 nf 4 botc 0}
set slice_tracks {14.2 16.3 14.2 16.3 14.2 16.3 14.2 16.3 14.2 16.3 14.2 16.3 14.2 16.3 14.2}
for {set k 0} {$k <= 14} {incr k} {
    drop [expr {-9.24 + 0.88 * $k}] [expr {$y - 0.565}] [lindex $slice_tracks $k]
}
foreach {k track} {17 16.3 18 14.9 19 16.3 20 15.6 21 16.3} {
    drop [expr {-9.24 + 0.88 * $k}] [expr {$y - 0.44}] $track
}
foreach {x1 x2 level} {
    -7.92 6.6 12.8
    -0.88 7.48 13.5
    -9.24 -8.8 14.2
    -7.48 -7.04 14.2
    -5.72 -3.96 14.2
    -2.2 -0.44 14.2
    0.88 1.32 14.2
    2.64 3.08 14.2
    -3.52 6.6 14.9
    0.0 8.36 15.6
    -10.19 9.24 16.3
} {
    track $x1 $x2 $level
}
stack $at(drain_in) 12.8 3 5
stack $at(drain_ref) 13.5 3 5
stack $at(tail) 16.3 3 5

for {set k 0} {$k < 14} {incr k} {
    set bus [expr {$k < 7 ? 18.9 : 19.7}]
    riser [expr {-8.8 + 0.88 * $k}] [expr {$y + 0.48}] [expr {$y + 0.85}] $bus
}
foreach {k bus} {17 18.9 18 18.9 19 19.7 20 19.7} {
    riser [expr {6.16 + 0.88 * ($k - 17)}] [expr {$y + 0.355}] [expr {$y + 0.85}] $bus
}
hwire metal4 -8.8 7.04 18.9 0.4
hwire metal4 $at(ref) 8.8 19.7 0.4

# INPUT PAIR
# Two rows of 1 um fingers in pairs that share a drain. The in (A) and ref (B)
# pairs alternate in the same symmetric order in both rows, and the lower row
# starts with the odd in finger.
set pattern {A B A A B A B A A B A}
set gates(A) in
set gates(B) ref

proc pair_row {name y first} {
    global pattern gates at
    if {$first} {
        set columns {A S}
        set fingers {A}
    } else {
        set columns {S}
        set fingers {}
    }
    foreach unit $pattern {
        lappend columns $unit S
        lappend fingers $unit $unit
    }
    set count [llength $fingers]
    place $name sg13_lv_pmos 0 $y [list w 1 l 0.5 nf $count botc 0]

    # columns down to the tail and drain tracks of the channel below
    set tracks(S) [expr {$y - 2.45}]
    set tracks(A) [expr {$y - 1.75}]
    set tracks(B) [expr {$y - 1.05}]
    set ends(S) [list $at(tail)]
    set ends(A) [list $at(drain_in)]
    set ends(B) [list $at(drain_ref)]
    set j 0
    foreach column $columns {
        set x [expr {($j - $count / 2.0) * 0.88}]
        drop $x [expr {$y - 0.565}] $tracks($column)
        lappend ends($column) $x
        incr j
    }
    foreach column {S A B} net {tail drain_in drain_ref} {
        track [tcl::mathfunc::min {*}$ends($column)] [tcl::mathfunc::max {*}$ends($column)] $tracks($column)
        stack $at($net) $tracks($column) 3 5
    }

    # gates up to the in and ref buses of the channel above
    set buses(A) [expr {$y + 1.6}]
    set buses(B) [expr {$y + 2.4}]
    set i 0
    foreach finger $fingers {
        set x [expr {($i + 0.5 - $count / 2.0) * 0.88}]
        riser $x [expr {$y + 0.48}] [expr {$y + 0.85}] $buses($finger)
        incr i
    }
    set edge [expr {($count / 2.0 - 0.5) * 0.88}]
    hwire metal4 [expr {-$edge}] $edge $buses(A) 0.4
    hwire metal4 [expr {min($at(ref), -$edge)}] $edge $buses(B) 0.4
    foreach finger {A B} {
        stack $at($gates($finger)) $buses($finger) 4 5
    }
}
pair_row xpair_lower 22.95 1
pair_row xpair_upper 28.6 0
stack $at(in) 18.9 4 5
stack $at(ref) 19.7 4 5

# well of the pair and slices on tail, tapped at both ends
rect nwell -12.0 16.2 12.0 29.5
track -11.4 11.4 20.5
foreach x {-11.4 11.4} {
    tie nsd nsc [expr {$x - 0.2}] 17.0 [expr {$x + 0.2}] 29.0
    stack $x 20.5 1 3
}

# PMOS MIRROR
# Drains on the left and sources on the right, with the tails in adjacent rows
set rows {second_p 32.7 tail_a 34.9 tail_b 37.1 tail_c 39.3 diode 41.5}
foreach {name y} $rows {
    place xm_$name sg13_lv_pmos 0 $y $pmos_mirror
    rise $at(ibias) [expr {$y + 0.9}] 5
    cut2 10.19 [expr {$y - 0.095}]
}
drop -10.19 32.135 31.7
track -10.19 $at(second) 31.7
stack $at(second) 31.7 3 5
foreach y {34.805 37.005 39.205} {
    cut2 -10.19 $y
}
vwire metal3 -10.19 34.805 39.205 0.2
stack $at(tail) 34.805 3 5
cut2 -10.19 41.405
track -10.19 $at(ibias) 41.405
vwire metal3 $at(ibias) 41.405 42.4 0.2

# INVERTERS AND OUTPUT PMOS
set y 46.35
place xinvert01_p sg13_lv_pmos -7.92 $y {w 0.5 l 0.5 nf 2 botc 0}
place xinvert2_p sg13_lv_pmos -4.84 $y {w 0.5 l 0.5 nf 1 botc 0}
place xoutput_p sg13_lv_pmos 3.52 $y {w 1 l 0.5 nf 2 botc 0}
foreach net {trim0 trim1 trim2} {
    rise $at($net) [expr {$y + 0.65}] 5
}
rise $at(rst) [expr {$y + 0.9}] 5
foreach {x track} {-8.8 43.9 -7.92 43.2 -7.04 44.6 -5.28 45.3 -4.4 43.2} {
    drop $x [expr {$y - 0.315}] $track
}
foreach {x track} {2.64 43.2 4.4 45.3} {
    drop $x [expr {$y - 0.565}] $track
}
foreach {net x1 x2 level} {
    trim0_inverted -8.8 2.2 43.9
    trim1_inverted -7.04 1.32 44.6
    trim2_inverted -5.28 -1.32 45.3
    data -0.44 4.4 45.3
} {
    track $x1 $x2 $level
    stack $at($net) $level 3 5
}
track -7.92 10.19 43.2

# The output device's second gate sits where rst has its trunk, so it jogs
# across on metal4 above the row.
riser 3.96 [expr {$y + 0.48}] [expr {$y + 0.85}] 48.3
hwire metal4 $at(second) 3.96 48.3 0.4
stack $at(second) 48.3 4 5

# vdd up the right edge to the well tap
rect nwell -11.0 30.2 11.0 50.0
tie nsd nsc -10.6 49.1 10.6 49.5
vwire metal3 10.19 32.605 49.3 0.2
stack 10.19 49.3 1 3

# TRUNKS
foreach {net y1 y2} {
    trim0 5.55 47.0
    trim1 5.55 47.0
    trim2 5.55 47.0
    second 4.0 48.3
    trim2_inverted 2.6 45.3
    data 3.3 45.3
    trim1_inverted 1.9 44.6
    trim0_inverted 1.2 43.9
    rst 5.55 47.25
    drain_in 7.75 32.3
    drain_ref 5.55 27.55
    ibias 33.6 42.4
    tail 16.3 34.805
    in 18.9 30.2
    ref 19.7 31.0
} {
    trunk $at($net) $y1 $y2
}

# STRONG-INPUT DETECTOR AND LIFT
# A region to the right of the block. The long copies stand upright in a bank in
# the vdd well, the detector pair has its own well on strong_tail, and its NMOS
# devices share the bottom substrate tie. held and strong_tail cross the region
# on metal5 trunks along its left edge, and in and ref arrive on the pair's buses.
array set at {held 12.8 strong_tail 13.7 strong_diode 18.3 strong 26.3}

# Drain or source pad of a small NMOS, widened to the minimum metal2 area
proc pad_cut {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.55}] [expr {$x + 0.1}] [expr {$y + 0.22}]
    cut2 $x $y
}

# substrate tie and vss track carried under the region
tie psd psc 10.6 0.3 29.4 0.7
track 10.6 29.4 0.5
stack 29.0 0.5 1 3

# DETECTOR NMOS
# The detector's diode and its mirror, then the catch, in one row above the tie.
set y 3.6
place xstrong_diode sg13_lv_nmos 17.2 $y {w 0.5 l 4 nf 1 botc 0}
place xstrong_mirror sg13_lv_nmos 22.8 $y {w 1.5 l 4 nf 1 botc 0}
place xcatch sg13_lv_nmos 27.6 $y {w 0.5 l 2 nf 1 botc 0}
foreach {x from} {15.01 3.285 20.61 2.785 26.41 3.285} {
    drop $x $from 0.5
}
# strong_diode: the diode's drain and both gates
pad_cut 19.39 3.5
cut2 17.2 3.975
cut2 22.8 4.475
vwire metal3 19.39 3.5 4.9 0.2
vwire metal3 17.2 3.975 4.9 0.2
vwire metal3 22.8 4.475 4.9 0.2
track 17.2 22.8 4.9
stack $at(strong_diode) 4.9 3 5
# strong: the mirror's drain and the catch's gate
cut2 24.99 3.5
cut2 27.6 3.975
vwire metal3 24.99 3.5 5.6 0.2
vwire metal3 27.6 3.975 5.6 0.2
track 24.99 27.6 5.6
stack $at(strong) 5.6 3 5
# held: the catch's drain, over to its trunk
pad_cut 28.79 3.5
vwire metal3 28.79 3.5 6.3 0.2
track $at(held) 28.79 6.3
stack $at(held) 6.3 3 5

# DETECTOR PAIR
# Four 1 um fingers on in and one 0.5 um finger on ref, in their own well. Sources
# and drains drop to tracks below, and gates rise to the in and ref buses.
set y 16.6
place xstrong_in sg13_lv_pmos 18.0 $y {w 1 l 1 nf 4 botc 0}
place xstrong_ref sg13_lv_pmos 23.0 $y {w 0.5 l 1 nf 1 botc 0}
foreach x {15.24 18.0 20.76} {
    drop $x 16.035 14.0
}
drop 22.31 16.285 14.0
foreach x {16.62 19.38} {
    drop $x 16.035 14.7
}
drop 23.69 16.285 15.4
track $at(strong_tail) 22.31 14.0
track 16.62 19.38 14.7
track 23.69 $at(strong) 15.4
stack $at(strong_tail) 14.0 3 5
stack $at(strong_diode) 14.7 3 5
stack $at(strong) 15.4 3 5
foreach x {15.93 17.31 18.69 20.07} {
    riser $x 17.08 17.7 18.9
}
riser 23.0 16.83 17.7 19.7
hwire metal4 7.04 20.07 18.9 0.4
hwire metal4 8.8 23.0 19.7 0.4

# well on strong_tail, tapped on its left
rect nwell 14.0 15.2 24.6 17.8
tie nsd nsc 14.3 15.9 14.7 17.3
vwire metal1 14.5 14.0 15.9 0.4
stack 14.5 14.0 1 3

# BANK
# The long copies stand upright side by side: the four tail copies of the detector,
# the two release copies and the two lift copies. Series neighbours join their
# pads on metal3 at the bank's ends, and the gates take ibias on a bus across it.
set y 41.8
set bank {
    15.2 0.3 vdd na
    16.8 0.3 nb na
    18.4 0.3 nb nc
    20.0 0.3 strong_tail nc
    21.6 0.3 vdd nr
    23.2 0.3 held nr
    25.2 1 inject_source drain_in
    27.4 1 inject_source drain_in
}
set k 0
foreach {x w top bottom} $bank {
    incr k
    place xbank_$k sg13_lv_pmos $x $y [list w $w l 20 nf 1 botc 0] 90
    set pad [expr {$x - 0.095}]
    set pads(top,$top) [concat [lindex [array get pads top,$top] 1] $pad]
    set pads(bottom,$bottom) [concat [lindex [array get pads bottom,$bottom] 1] $pad]
    drop $pad [expr {$y - 10.29}] 31.0
    # the narrow copies' pads carry too little metal1 alone
    if {$w < 0.5} {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 10.5}] [expr {$x + 0.01}] [expr {$y - 10.04}]
        rect metal1 [expr {$x - 0.2}] [expr {$y + 10.04}] [expr {$x + 0.01}] [expr {$y + 10.5}]
    }
    set level [dict get {vdd 53.3 nb 52.6 strong_tail 54.0 held 54.7 inject_source 52.6} $top]
    drop $pad [expr {$y + 10.29}] $level
    set gate [expr {$x + ($w < 0.5 ? 0.275 : 0.625)}]
    cut2 $gate 41.3
}
foreach net {na nc nr drain_in} {
    track {*}[lrange $pads(bottom,$net) 0 1] 31.0
}
foreach net {nb inject_source} {
    track {*}[lrange $pads(top,$net) 0 1] 52.6
}

# ibias across the gates and over to its trunk
track 14.6 28.1 41.3
stack 14.6 41.3 3 4
hwire metal4 $at(ibias) 14.6 41.3 0.4
stack $at(ibias) 41.3 4 5

# drain_in back to its trunk above the pair
vwire metal3 26.3 31.0 32.3 0.2
stack 26.3 32.3 3 4
hwire metal4 $at(drain_in) 26.3 32.3 0.4
stack $at(drain_in) 32.3 4 5

# SWITCH AND HELD CAPACITOR
# Upside down above the bank's tracks, gates down to held, vdd up to a top track.
# The switch's inject_source pad sits over the bank's, so their drops join; the
# switch is 20 nm right of that line to keep its gate pad clear of the drop.
set y 56.6
place xinject_switch sg13_lv_pmos 25.815 $y {w 1 l 1 nf 1 botc 0} v
place xheld_capacitor sg13_lv_pmos 17.5 57.1 {w 2 l 2 nf 1 botc 0} v
drop 25.105 56.225 52.6
drop 25.815 55.83 54.7
drop 26.505 57.165 59.0
drop 17.5 55.83 54.7
drop 16.31 58.165 59.0
drop 18.69 58.165 59.0

# TRACKS ABOVE THE BANK
vwire metal3 10.19 49.3 53.3 0.2
track 10.19 28.7 53.3
track $at(strong_tail) 20.0 54.0
track $at(held) 25.815 54.7
track 16.31 28.7 59.0
stack $at(strong_tail) 54.0 3 5
stack $at(held) 54.7 3 5

# vdd well of the bank, tapped down its right side
rect nwell 11.0 30.2 29.4 59.8
tie nsd nsc 28.5 31.0 28.9 59.2
stack 28.7 53.3 1 3
stack 28.7 59.0 1 3

# TRUNKS OF THE REGION
foreach {net y1 y2} {
    held 6.3 54.7
    strong_tail 14.0 54.0
    strong_diode 4.9 14.7
    strong 5.6 15.4
} {
    trunk $at($net) $y1 $y2
}

# PORTS
foreach net {in ref rst trim0 trim1 trim2 data} {
    pin $net metal5 $at($net) 25.0
}
pin ibias metal5 $at(ibias) 36.0
pin vdd metal3 10.19 45.0
pin vss metal3 -5.0 0.5

select top cell
gds write comparator
quit -noprompt
