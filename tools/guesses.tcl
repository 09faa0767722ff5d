# Writes the operating-point guesses that the benches include, from the leaves'
# operating points at the three corners (bench/operating_point.sp). Each node's
# guess is a parabola in vdd through its three corners' values.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval guesses {}

# Node voltages of one `print all` listing; device internals and currents are left out.
proc guesses::read_points {path} {
    if {![file readable $path]} {
        measure::fail "no operating point $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set points [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            measure::fail "$path: '$line' is no node = value line"
        }
        # Device internals (block.device.node), currents and nets that the
        # extraction named by position have no stable name to guess on.
        if {[string first # $name] >= 0 || [regexp {\..*\.} $name] || [regexp {(^|\.)net_} $name]} {
            continue
        }
        if {![string is double -strict $value]} {
            measure::fail "$path: $name = '$value' is not a number"
        }
        dict set points $name $value
    }
    if {![dict size $points]} {
        measure::fail "$path holds no node voltages"
    }
    return $points
}

# Coefficients of the parabola in (vdd - 1.2) through the three corners' values,
# so that each corner starts from its own operating point.
proc guesses::fit {supplies values} {
    lassign [lmap v $supplies {expr {$v - 1.2}}] x0 x1 x2
    lassign $values y0 y1 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        measure::fail "two corners share a supply, so no parabola through them"
    }
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set c2 [expr {($d12 - $d01) / ($x2 - $x0)}]
    set c1 [expr {$d01 - $c2 * ($x0 + $x1)}]
    set c0 [expr {$y0 - $c1 * $x0 - $c2 * $x0 * $x0}]
    return [list $c0 $c1 $c2]
}

proc guesses::term {node coefficients} {
    lassign $coefficients c0 c1 c2
    if {abs($c1) < 1e-3 && abs($c2) < 1e-3} {
        return [format "v(%s)=%.4f" $node $c0]
    }
    return [format "v(%s)={%.4f%+.4f*(vdd-1.2)%+.4f*(vdd-1.2)*(vdd-1.2)}" $node $c0 $c1 $c2]
}

# Leaf-bench node names as they stand in denvo_rx; nodes that only the benches
# have map to nothing.
proc guesses::receiver_name {node} {
    switch -glob -- $node {
        det_amplifier { return xdut.det }
        data { return data }
        det_detector - fb - rf - rf_board - vdd - trim* - *_bias { return "" }
        default { return xdut.$node }
    }
}

proc guesses::write {path lines} {
    set channel [open $path w]
    puts $channel "* Written by tools/guesses.tcl (make guesses) from bench/operating_point.sp at tt, slow_cold and fast_hot."
    puts $channel ".nodeset [lindex $lines 0]"
    foreach line [lrange $lines 1 end] {
        puts $channel "+ $line"
    }
    close $channel
}

proc guesses::main {folder leaves receiver} {
    set supplies {}
    set corners {}
    foreach corner {tt slow_cold fast_hot} {
        measure::check_log [file join $folder $corner]
        set params [measure::read_params [file join $folder $corner run.sp]]
        lappend supplies [measure::param $params vdd]
        lappend corners [read_points [file join $folder $corner operating_point.txt]]
    }

    set leaf_lines {}
    set receiver_lines {}
    foreach node [lsort [dict keys [lindex $corners 0]]] {
        if {$node in {vdd rf rf_board trim0 trim1 trim2}} {
            continue
        }

        # The trim search runs all eight codes with these guesses, and a guess
        # for a node that follows a trim bit holds Newton at the wrong code.
        if {[regexp {trim\d_inverted$|slice\d_(in|ref)$} $node]} {
            continue
        }
        set values {}
        foreach points $corners {
            if {![dict exists $points $node]} {
                measure::fail "node $node is missing at a corner"
            }
            lappend values [dict get $points $node]
        }
        set coefficients [fit $supplies $values]
        lappend leaf_lines [term $node $coefficients]
        set name [receiver_name $node]
        if {$name ne ""} {
            lappend receiver_lines [term $name $coefficients]
        }
    }
    write $leaves $leaf_lines
    write $receiver $receiver_lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh guesses.tcl RUN_FOLDER LEAVES_INCLUDE RECEIVER_INCLUDE"
        exit 2
    }
    if {[catch {guesses::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
