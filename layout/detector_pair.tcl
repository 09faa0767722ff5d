source [file join [file dirname [info script]] draw.tcl]

# Via2 on a source or drain pad, with a metal3 stub from y1 to y2
proc tap {x y1 y2} {
    rect via2 [expr {$x - 0.1}] -0.35 [expr {$x + 0.1}] 0.35
    rect metal3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

set pmos_finger {w 1 l 20 guard 1}

load detector_pair
box values 0 0 0 0

# MIRROR AND BYPASS ON THE AXIS
place xmirror_in sg13_lv_pmos 0 0 [concat $pmos_finger nf 1]
place xbypass cap_cmim 0 -16.8 {w 26 l 26}

# drain up to the gate line, source up to the vdd rail
tap -10.19 -0.4 1.75
rise -10.19 1.5 3
tap 10.19 -0.4 2.8

# gate line to both sources, and ibias_det up to the bypass top plate
rect metal2 -0.5 0.6 0.5 1.65
rise 0 1.5 6
rect metal6 -0.82 -4.6 0.82 2.32

# nwell of the whole PMOS row, and the vdd rail above it
rect nwell -135.61 -1.55 135.61 1.55
rect metal3 -135.3 2.2 135.3 2.8
foreach x {-5 5} {
    rect metal1 [expr {$x - 0.15}] 1.1 [expr {$x + 0.15}] 2.3
    stack $x 2.5 1 3
    rect metal1 [expr {$x - 0.15}] -1.7 [expr {$x + 0.15}] -1.05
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
    global pmos_finger

    # PMOS source, six fingers
    set xs [expr {$s * 73.5}]
    place xsource_$side sg13_lv_pmos $xs 0 [concat $pmos_finger nf 6] $flip
    rect metal2 0 1.35 [expr {$s * 124.95}] 1.65
    foreach dx {-50.95 -30.57 -10.19 10.19 30.57 50.95} {
        set x [expr {$xs + $s * $dx}]
        rect metal2 [expr {$x - 0.5}] 0.6 [expr {$x + 0.5}] 1.65
    }
    foreach dx {-61.14 -20.38 20.38 61.14} {
        tap [expr {$xs + $s * $dx}] -0.4 2.8
    }
    rect metal1 [expr {$xs - 0.15}] 1.1 [expr {$xs + 0.15}] 2.3
    stack $xs 2.5 1 3

    # sense bus under the source
    rect metal3 [expr {$xs - $s * 40.86}] -2.75 [expr {$xs + $s * 40.86}] -2.45
    foreach dx {-40.76 0 40.76} {
        tap [expr {$xs + $s * $dx}] -2.75 0.4
    }

    # coupling capacitor, top plate on sense
    set xc [expr {$xs - $s * 40.76}]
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
    set xr [expr {$xd + $s * 25.14}]
    place xfilter_res_$side rppd $xr -4.3 {w 0.5 l 45 bar 0} 90
    rect metal2 [expr {$xr - $s * 22.89}] -4.3 [expr {$xr - $s * 22.59}] -2.75
    rise [expr {$xr - $s * 22.74}] -2.6 3

    # filter capacitor, top plate on the output
    set xf [expr {$xr + $s * 30.96}]
    place xfilter_cap_$side cap_cmim $xf -7.4 {w 6 l 6}
    rect metal2 [expr {$xr + $s * 22.56}] -4.45 [expr {$xr + $s * 25.61}] -4.15
    rise [expr {$xr + $s * 25.36}] -4.3 6
    rect metal6 [expr {$xr + $s * 24.54}] -5.5 [expr {$xf - $s * 1.1}] -3.48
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
