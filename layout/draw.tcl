# SHAPES
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Centre-line wires, extended by half their width at both ends
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# VIAS
# Via2 sized for a 0.2 um source or drain column and for a 0.29 um gate strip
proc cut2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Vias from metal level $from up to level $to at one point. Via2 is a cut2, so
# a stack that starts on metal2 leaves the metal2 under it to the caller.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        if {$level == 2} {
            cut2 $x $y
        } elseif {$level == 5} {
            square metal5 $x $y 0.82
            square via5 $x $y 0.62
            square metal6 $x $y 1.64
            continue
        } elseif {$level == 6} {
            square metal6 $x $y 2.4
            square via6 $x $y 1.9
            square metal7 $x $y 2.4
            continue
        } else {
            square metal$level $x $y 0.5
            square via$level $x $y 0.3
        }
        square metal$upper $x $y 0.5
    }
}

# The same from a metal2 landing of its own
proc rise {x y to} {
    square metal2 $x $y 0.5
    stack $x $y 2 $to
}

# DEVICES AND PORTS
# The generators refuse a second cell with the same parameters, so a repeated
# device is placed again from the cell that the first call made.
proc place {name device x y parameters {orient 0}} {
    global made
    if {![info exists made($device,$parameters)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device $name {*}$parameters
        set made($device,$parameters) [instance list celldef $name]
        select cell $name
        delete
    }
    getcell $made($device,$parameters) $orient child 0 0 parent $x $y
    identify $name
    select clear
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}
