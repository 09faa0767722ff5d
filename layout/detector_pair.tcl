source [file join [file dirname [info script]] draw.tcl]

# Via2 on a source or drain pad, with a metal3 stub from y1 to y2
proc tap {x y1 y2} {
    rect via2 [expr {$x - 0.1}] -0.145 [expr {$x + 0.1}] 0.145
    rect metal3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Metal2 on a 0.5 um column stays under the minimum area of M2.d, so each one
# is widened across its middle, clear of the gate pads above and below
proc widen {x} {
    rect metal2 [expr {$x - 0.4}] -0.11 [expr {$x + 0.4}] 0.11
}

# The generator puts a PMOS's source and drain columns one pitch apart
set pmos_finger {w 0.5 l 10 guard 1}
set pitch 10.38
set filter_length 70

load detector_pair
box values 0 0 0 0

# MIRROR AND BYPASS ON THE AXIS
place xmirror_in sg13_lv_pmos 0 0 [concat $pmos_finger nf 1]
place xbypass cap_cmim 0 -16.8 {w 26 l 26}

# drain up to the gate line, source up to the vdd rail
tap [expr {-$pitch / 2}] -0.4 1.75
rise [expr {-$pitch / 2}] 1.5 3
tap [expr {$pitch / 2}] -0.4 2.8
widen [expr {-$pitch / 2}]
widen [expr {$pitch / 2}]

# gate line to both sources, and ibias_det up to the bypass top plate
rect metal2 -0.5 0.4 0.5 1.65
rise 0 1.5 6
rect metal6 -0.82 -4.6 0.82 2.32

# nwell of the whole PMOS row, and the vdd rail above it
rect nwell -135.61 -1.55 135.61 1.55
rect metal3 -135.3 2.2 135.3 2.8
foreach x {-5 5} {
    rect metal1 [expr {$x - 0.15}] 0.8 [expr {$x + 0.15}] 2.3
    stack $x 2.5 1 3
    rect metal1 [expr {$x - 0.15}] -1.7 [expr {$x + 0.15}] -0.8
    stack $x -1.9 1 5
    rect metal5 [expr {$x - 0.4}] -3.3 [expr {$x + 0.4}] -1.5
}

# vss rail along the bottom
rect metal1 -135.3 -32.0 135.3 -31.0

# DETECTORS
# Every x below is for the signal side and is mirrored for the replica. The
# source's end columns are wired as sources, so sense has the three inner drain
# columns that the schematic's ad and as assume.
proc detector {side output} {
    set s [expr {$side eq "signal" ? 1 : -1}]
    set flip [expr {$s > 0 ? "0" : "h"}]
    global pmos_finger pitch

    # PMOS source, six fingers
    set xs [expr {$s * 53.5}]
    place xsource_$side sg13_lv_pmos $xs 0 [concat $pmos_finger nf 6] $flip
    rect metal2 0 1.35 [expr {$xs + $s * (2.5 * $pitch + 0.5)}] 1.65
    foreach k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
        set x [expr {$xs + $s * $k * $pitch}]
        rect metal2 [expr {$x - 0.5}] 0.4 [expr {$x + 0.5}] 1.65
    }
    foreach k {-3 -1 1 3} {
        tap [expr {$xs + $s * $k * $pitch}] -0.4 2.8
    }
    foreach k {-3 -2 -1 0 1 2 3} {
        widen [expr {$xs + $s * $k * $pitch}]
    }
    rect metal1 [expr {$xs - 0.15}] 0.8 [expr {$xs + 0.15}] 2.3
    stack $xs 2.5 1 3

    # sense bus under the source
    # Its fringe to the substrate is most of the sense node's wiring, which
    # divides the carrier against the coupling MIM, so the fingers are short.
    set span [expr {2 * $pitch}]
    rect metal3 [expr {$xs - $s * ($span + 0.1)}] -2.75 [expr {$xs + $s * ($span + 0.1)}] -2.45
    foreach k {-2 0 2} {
        tap [expr {$xs + $s * $k * $pitch}] -2.75 0.2
    }

    # coupling capacitor, top plate on sense
    set xc [expr {$xs - $s * $span}]
    place xcouple_$side cap_cmim $xc -10.4 {w 12 l 12}
    stack $xc -2.6 3 6
    rect metal6 [expr {$xc - 0.82}] -5.2 [expr {$xc + 0.82}] -1.78

    # bottom plate, rf on the signal side and vss on the replica
    rect metal5 [expr {$xc - 0.8}] -32.0 [expr {$xc + 0.8}] -16.9
    if {$s > 0} {
        pin rf metal5 $xc -31.5
    } else {
        stack $xc -31.5 1 5
    }

    # diode, both gate contacts and the drain joined on metal2, source tied to its ring
    set xd [expr {$xc + $s * 8.8}]
    place xdiode_$side sg13_lv_nmos $xd -6.1 {w 4 l 0.3 nf 1 guard 1} $flip
    rect metal2 [expr {$xd - $s * 0.44}] -4.3 [expr {$xd - $s * 0.24}] -2.75
    rect metal2 [expr {$xd - $s * 0.44}] -4.025 [expr {$xd + $s * 0.1}] -3.735
    rect metal2 [expr {$xd - $s * 0.44}] -8.465 [expr {$xd - $s * 0.24}] -7.9
    rect metal2 [expr {$xd - $s * 0.44}] -8.465 [expr {$xd + $s * 0.1}] -8.175
    rise [expr {$xd - $s * 0.34}] -2.6 3
    rect metal1 [expr {$xd + $s * 0.21}] -7.6 [expr {$xd + $s * 0.93}] -4.6
    rect metal1 [expr {$xd + $s * 0.77}] -4.75 [expr {$xd + $s * 1.73}] -3.85
    rect metal1 [expr {$xd - 0.5}] -31.5 [expr {$xd + 0.5}] -8.65

    # filter resistor, sense end toward the axis
    set reach [expr {$::filter_length / 2.0}]
    set xr [expr {$xd + $s * (2.64 + $reach)}]
    place xfilter_res_$side rppd $xr -4.3 [list w 0.5 l $::filter_length bar 0] 90
    rect metal2 [expr {$xr - $s * ($reach + 0.39)}] -4.3 [expr {$xr - $s * ($reach + 0.09)}] -2.75
    rise [expr {$xr - $s * ($reach + 0.24)}] -2.6 3

    # filter capacitor, top plate on the output
    set xf [expr {$xr + $s * ($reach + 8.46)}]
    place xfilter_cap_$side cap_cmim $xf -7.4 {w 6 l 6}
    rect metal2 [expr {$xr + $s * ($reach + 0.06)}] -4.45 [expr {$xr + $s * ($reach + 3.11)}] -4.15
    rise [expr {$xr + $s * ($reach + 2.86)}] -4.3 6
    rect metal6 [expr {$xr + $s * ($reach + 2.04)}] -5.5 [expr {$xf - $s * 1.1}] -3.48
    rect metal6 [expr {$xf - 0.82}] -32.0 [expr {$xf + 0.82}] -9.0
    rect metal5 [expr {$xf + $s * 1.8}] -32.0 [expr {$xf + $s * 3.4}] -10.9
    stack [expr {$xf + $s * 2.6}] -31.5 1 5
    pin $output metal6 $xf -31.2
}

detector signal det
detector replica rep

# PORTS
pin vdd metal3 -120 2.5
pin vss metal1 -120 -31.5
pin ibias_det metal2 0 1.5

select top cell
gds write detector_pair
quit -noprompt
