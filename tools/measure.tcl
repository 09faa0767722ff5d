namespace eval measure {
    namespace export *
}

# READING FILES

proc measure::fail {message} {
    return -code error -errorcode {MEASURE} "measure: $message"
}

proc measure::read_file {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Puts text between a file's begin and end marker lines, in place of what was there
proc measure::write_between {path begin end text} {
    set document [read_file $path]
    set first [string first $begin $document]
    set last [string first $end $document]
    if {$first < 0 || $last < $first} {
        fail "$path has no markers '$begin' and '$end'"
    }
    set document "[string range $document 0 [expr {$first + [string length $begin] - 1}]]\n$text[string range $document $last end]"
    set channel [open $path w]
    puts -nonewline $channel $document
    close $channel
}

# The figures that a bench or a model run printed as "name = number" lines
proc measure::printed {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# A parameter file of the model: "name value" a line, with # comments
proc measure::read_parameters {path} {
    set parameters [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            fail "$path line $number: '$line' is not a name and a number"
        }
        dict set parameters $name $value
    }
    return $parameters
}

# COMMAND BENCHES

proc measure::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
    return $::env($name)
}

# A bench deck's netlist and control block, for a command bench that writes its
# own deck around the corner's header and cells. That deck runs in the run
# folder, so relative includes are taken from the bench's own folder.
proc measure::split_deck {path} {
    set source [read_file $path]
    if {![regexp {(?s)^[^\n]*\n(.*?)\n\.control\n(.*?)\n\.endc} $source -> netlist control]} {
        fail "[file tail $path] has no .control block"
    }
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name] && [file pathtype $name] ne "absolute"} {
            set line ".include [file join $folder $name]"
        }
        lappend lines $line
    }
    return [list [join $lines \n] $control]
}

# Reads a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set.
# A complex vector appears as two columns of one name, real part first, and is
# returned as name.re and name.im.
proc measure::read_table {path} {
    if {![file readable $path]} {
        fail "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        fail "$path holds fewer than two rows of data"
    }

    set names {}
    set header [lindex $lines 0]
    foreach word $header {
        if {[string is double -strict $word]} {
            fail "$path has no header line of vector names"
        }
    }
    set count [llength $header]
    set seen {}
    for {set i 0} {$i < $count} {incr i} {
        set word [lindex $header $i]
        if {[dict exists $seen $word]} {
            set first [dict get $seen $word]
            lset names $first "$word.re"
            lappend names "$word.im"
        } else {
            dict set seen $word $i
            lappend names $word
        }
    }

    set columns [lrepeat $count {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $count} {
            fail "$path line $number has [llength $line] fields, not $count"
        }
        set i 0
        foreach word $line {
            if {![string is double -strict $word]} {
                fail "$path line $number: '$word' is not a number"
            }
            lset columns $i end+1 $word
            incr i
        }
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    set scale [lindex $table 1]
    foreach a [lrange $scale 0 end-1] b [lrange $scale 1 end] {
        if {$b < $a} {
            fail "$path: the scale [lindex $names 0] runs backwards at $b"
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        fail "no vector $name among [dict keys $table]"
    }
    return [dict get $table $name]
}

# A number with an optional SPICE scale suffix and unit letters, e.g. 8u, 20ns, 2.45G.
proc measure::spice_number {text} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*$} $text -> value suffix]} {
        fail "'$text' is not a number"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale $suffix]}]
    }
    return [expr {double($value)}]
}

# The .param values of a deck. The last definition wins, as in ngspice; a value
# that is an expression is kept as text and refused only if it is asked for.
proc measure::read_params {path} {
    set text [read_file $path]
    set params [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            continue
        }
        foreach {all name value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\{[^\}]*\}|'[^']*'|\S+)} $rest] {
            dict set params [string tolower $name] $value
        }
    }
    return $params
}

proc measure::param {params name} {
    if {![dict exists $params $name]} {
        fail "the deck sets no .param $name"
    }
    return [spice_number [dict get $params $name]]
}

# The pattern as bit1, bit2, ... up to the first that is missing.
proc measure::pattern {params} {
    set bits {}
    for {set k 1} {[dict exists $params bit$k]} {incr k} {
        set bit [param $params bit$k]
        if {$bit != 0 && $bit != 1} {
            fail "bit$k is $bit, not 0 or 1"
        }
        lappend bits [expr {int($bit)}]
    }
    if {![llength $bits]} {
        fail "the deck sets no pattern (.param bit1=...)"
    }
    return $bits
}

# WAVEFORMS

# Times where v crosses level, by linear interpolation; direction is rise, fall or either.
proc measure::crossings {times values level {direction either}} {
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 >= $level && $v1 < $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            if {$v1 == $v0} {
                lappend found $t1
            } else {
                lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "time $time lies outside the record, [lindex $times 0] to [lindex $times end]"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 $times v1 $values {
        if {$t1 >= $time} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
}

# Time average of a piecewise-linear waveform over [from, to].
proc measure::mean_between {times values from to} {
    if {$to <= $from} {
        fail "empty window $from to $to"
    }
    set start [value_at $times $values $from]
    set stop [value_at $times $values $to]
    set area 0.0
    set t0 $from
    set v0 $start
    foreach t1 $times v1 $values {
        if {$t1 <= $from} {
            continue
        }
        if {$t1 >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    set area [expr {$area + 0.5 * ($v0 + $stop) * ($to - $t0)}]
    return [expr {$area / ($to - $from)}]
}

proc measure::max_between {times values from to} {
    set top [value_at $times $values $from]
    foreach t $times v $values {
        if {$t > $from && $t < $to && $v > $top} {
            set top $v
        }
    }
    return [expr {max($top, [value_at $times $values $to])}]
}

# BITS

# Reads data as a UART does: from the first rising edge after the frame starts,
# each bit is sampled half a bit later and then once a bit. Data must stay low in
# the idle bit before the pattern and in the one after it. A frame with no rising
# edge at all has lost every bit. Returns the error count and the bits read.
proc measure::read_bits {times data threshold frame_start bit_time bits} {
    set count [llength $bits]
    set record_end [lindex $times end]
    if {$record_end < $frame_start + ($count + 2) * $bit_time} {
        fail "the record ends at $record_end, before the frame's last idle bit"
    }

    set errors 0
    set idle_end [expr {$frame_start + $bit_time}]
    if {[max_between $times $data $frame_start $idle_end] >= $threshold} {
        incr errors
    }

    set edges [lmap edge [crossings $times $data $threshold rise] {
        if {$edge <= $frame_start} continue
        set edge
    }]
    if {![llength $edges]} {
        return [dict create errors [expr {$errors + $count}] bits {}]
    }
    set start [lindex $edges 0]

    set read_bits {}
    set k 0
    foreach bit $bits {
        set sample [expr {$start + ($k + 0.5) * $bit_time}]
        if {$sample > $record_end} {
            fail "bit [expr {$k + 1}] would be sampled at $sample, after the record"
        }
        set read [expr {[value_at $times $data $sample] >= $threshold}]
        lappend read_bits $read
        if {$read != $bit} {
            incr errors
        }
        incr k
    }

    set after [expr {$start + $count * $bit_time}]
    set until [expr {min($after + $bit_time, $record_end)}]
    if {$until > $after && [max_between $times $data $after $until] >= $threshold} {
        incr errors
    }
    return [dict create errors $errors bits $read_bits]
}

# For each falling edge of data after the reader's start, the time to the next
# sample after it, and the least of these. The sample grid runs on past the
# pattern, so a fall after the last pattern sample meets the closing idle bit's.
proc measure::fall_margin {times data threshold frame_start bit_time} {
    set rises [lmap edge [crossings $times $data $threshold rise] {
        if {$edge <= $frame_start} continue
        set edge
    }]
    if {![llength $rises]} {
        fail "data never rose after the frame started, so it has no fall to measure"
    }
    set start [lindex $rises 0]
    if {[lindex $data end] >= $threshold} {
        fail [format "data rose at %.3f us and never fell again before the record ends at %.3f us, so its fall margin can't be measured" \
            [expr {1e6 * [lindex $rises end]}] [expr {1e6 * [lindex $times end]}]]
    }

    set least ""
    foreach edge [crossings $times $data $threshold fall] {
        if {$edge <= $start} {
            continue
        }
        set sample [expr {$start + (floor(($edge - $start) / $bit_time - 0.5) + 1.5) * $bit_time}]
        set margin [expr {$sample - $edge}]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

# Mean of out over the middle half of the first 1 bit, less its mean over the idle bit.
proc measure::swing {times out frame_start bit_time bits} {
    set first [lsearch $bits 1]
    if {$first < 0} {
        fail "the pattern has no 1 bit to measure a swing on"
    }
    set begin [expr {$frame_start + ($first + 1) * $bit_time}]
    set high [mean_between $times $out [expr {$begin + 0.25 * $bit_time}] [expr {$begin + 0.75 * $bit_time}]]
    set rest [mean_between $times $out $frame_start [expr {$frame_start + $bit_time}]]
    return [expr {$high - $rest}]
}

# Means of out over the opening idle bit and over the second half of the closing
# one, where out has come back from the last 1 bit. Their difference is how far
# the frame has walked out's rest level.
proc measure::rest_levels {times out frame_start bit_time bits} {
    set closing [expr {$frame_start + ([llength $bits] + 1) * $bit_time}]
    set before [mean_between $times $out $frame_start [expr {$frame_start + $bit_time}]]
    set after [mean_between $times $out [expr {$closing + 0.5 * $bit_time}] [expr {$closing + $bit_time}]]
    return [list $before $after]
}

# SUPPLY POWER

# Supply power from the mean supply current that the deck's meas took over the
# simulator's own points, as i(vsupply) reads it, negative while the part draws.
proc measure::supply_power {path vdd} {
    set current [string trim [read_file $path]]
    if {![string is double -strict $current]} {
        fail "$path holds '$current', not a current"
    }
    if {$current >= 0} {
        fail "$path gives $current A, so the part drew no current and the measure of it failed"
    }
    return [expr {-$vdd * $current}]
}

# OPERATING POINT

# A deck that starts from an operating point is void when ngspice fell back to a
# transient operating point, since that can leave rst high and vref low.
proc measure::check_log {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        fail "no simulator log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*Transient op started.*$} $text]} {
        fail "$path: Newton found no operating point and ngspice fell back to a transient one"
    }
}

# BAND

# Peak gain and the -3 dB edges on either side of it, interpolated in log frequency.
proc measure::band {frequencies gains} {
    set peak -1.0
    set index 0
    set i 0
    foreach g $gains {
        if {$g <= 0} {
            fail "gain $g at [lindex $frequencies $i] Hz is not a magnitude"
        }
        if {$g > $peak} {
            set peak $g
            set index $i
        }
        incr i
    }
    set edge [expr {$peak / sqrt(2.0)}]

    set low ""
    for {set i $index} {$i > 0} {incr i -1} {
        set g1 [lindex $gains [expr {$i - 1}]]
        if {$g1 < $edge} {
            set low [log_interpolate [lindex $frequencies [expr {$i - 1}]] $g1 \
                [lindex $frequencies $i] [lindex $gains $i] $edge]
            break
        }
    }
    set high ""
    for {set i $index} {$i < [llength $gains] - 1} {incr i} {
        set g1 [lindex $gains [expr {$i + 1}]]
        if {$g1 < $edge} {
            set high [log_interpolate [lindex $frequencies $i] [lindex $gains $i] \
                [lindex $frequencies [expr {$i + 1}]] $g1 $edge]
            break
        }
    }
    if {$low eq ""} {
        fail "the gain never falls 3 dB below its peak at the low end, [lindex $frequencies 0] Hz"
    }
    if {$high eq ""} {
        fail "the gain never falls 3 dB below its peak at the high end, [lindex $frequencies end] Hz"
    }
    return [dict create gain_db [expr {20.0 * log10($peak)}] f_low $low f_high $high]
}

proc measure::log_interpolate {f0 g0 f1 g1 level} {
    set x0 [expr {log($f0)}]
    set x1 [expr {log($f1)}]
    set y0 [expr {20.0 * log10($g0)}]
    set y1 [expr {20.0 * log10($g1)}]
    set y [expr {20.0 * log10($level)}]
    return [expr {exp($x0 + ($y - $y0) * ($x1 - $x0) / ($y1 - $y0))}]
}

# LOOP

# Return ratio T from the two runs of Tian's probe. The probe's voltage source
# runs from the OTA output (out) to the feedback side (fb), V(fb) = V(out) + v,
# and its current source injects into out. out_voltage is V(out) with only the
# voltage injected; probe_current is the current from out to fb with only the
# current injected. Middlebrook's double injection then gives T.
proc measure::return_ratio {out_voltage_re out_voltage_im probe_current_re probe_current_im} {
    set v [list $out_voltage_re $out_voltage_im]
    set i [list $probe_current_re $probe_current_im]
    set one {1.0 0.0}
    set tv [complex_neg [complex_div $v [complex_add $v $one]]]
    set ti [complex_div [complex_sub $one $i] $i]
    set numerator [complex_sub [complex_mul $tv $ti] $one]
    set denominator [complex_add [complex_add $tv $ti] {2.0 0.0}]
    return [complex_div $numerator $denominator]
}

proc measure::complex_add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc measure::complex_sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc measure::complex_neg {a} {
    lassign $a ar ai
    return [list [expr {-$ar}] [expr {-$ai}]]
}

proc measure::complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        fail "division by zero in the loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Unity-gain frequency and phase margin of a return ratio given at rising
# frequencies. The crossing taken is the last one where |T| falls through 1;
# phase is unwrapped from the lowest frequency.
proc measure::phase_margin {frequencies real imaginary} {
    set pi [expr {acos(-1.0)}]
    set magnitudes {}
    set phases {}
    set previous ""
    foreach re $real im $imaginary {
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend phases $phase
        set previous $phase
    }

    set crossing ""
    for {set i 0} {$i < [llength $magnitudes] - 1} {incr i} {
        set m0 [lindex $magnitudes $i]
        set m1 [lindex $magnitudes [expr {$i + 1}]]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set crossing $i
        }
    }
    if {$crossing eq ""} {
        fail "the loop gain never falls through 1"
    }
    set f0 [lindex $frequencies $crossing]
    set f1 [lindex $frequencies [expr {$crossing + 1}]]
    set m0 [lindex $magnitudes $crossing]
    set m1 [lindex $magnitudes [expr {$crossing + 1}]]
    set unity [log_interpolate $f0 $m0 $f1 $m1 1.0]
    set share [expr {log($unity / $f0) / log($f1 / $f0)}]
    set p0 [lindex $phases $crossing]
    set p1 [lindex $phases [expr {$crossing + 1}]]
    set phase [expr {$p0 + $share * ($p1 - $p0)}]
    set low [lindex $phases 0]
    # Referred to the phase at the lowest frequency modulo 360, so that a loop
    # that starts at 0 or at -360 reads the same.
    set start [expr {360.0 * round($low / 360.0)}]
    return [dict create unity $unity margin [expr {180.0 + ($phase - $start)}]]
}

# START-UP AND SETTLING

# Time from vdd's first rise through 95 % of its final value until every signal
# is within the fraction of its final value for good. Final values are the
# means over the last tail seconds of the record.
proc measure::startup_time {times supply signals tolerance tail} {
    set end [lindex $times end]
    set final_supply [mean_between $times $supply [expr {$end - $tail}] $end]
    set ramp [crossings $times $supply [expr {0.95 * $final_supply}] rise]
    if {![llength $ramp]} {
        fail "vdd never reaches 95 % of its final $final_supply V"
    }
    set ready [lindex $ramp 0]

    set settled $ready
    foreach values $signals {
        set final [mean_between $times $values [expr {$end - $tail}] $end]
        if {$final == 0} {
            fail "a signal settles at zero, so it has no 10 % band"
        }
        set band [expr {$tolerance * abs($final)}]
        set last ""
        set i 0
        foreach v $values {
            if {abs($v - $final) > $band} {
                set last $i
            }
            incr i
        }
        if {$last eq ""} {
            continue
        }
        if {$last == [llength $times] - 1 || [lindex $times $last] >= $end - $tail} {
            fail "a signal is still outside its band in the last $tail s"
        }

        # Entry into the band, between the last sample outside and the next
        set t0 [lindex $times $last]
        set t1 [lindex $times [expr {$last + 1}]]
        set e0 [expr {abs([lindex $values $last] - $final)}]
        set e1 [expr {abs([lindex $values [expr {$last + 1}]] - $final)}]
        set entry [expr {$e0 == $e1 ? $t1 : $t0 + ($e0 - $band) * ($t1 - $t0) / ($e0 - $e1)}]
        if {$entry > $settled} {
            set settled $entry
        }
    }
    return [expr {$settled - $ready}]
}

proc measure::worst {values} {
    set top [lindex $values 0]
    foreach value $values {
        if {$value > $top} {
            set top $value
        }
    }
    return $top
}

# THRESHOLD

# The level of (in - ref) at which data first rises, less its mean at rest.
proc measure::trip_level {times difference data threshold rest_end} {
    set rest [mean_between $times $difference [lindex $times 0] $rest_end]
    set rises [lmap edge [crossings $times $data $threshold rise] {
        if {$edge <= $rest_end} continue
        set edge
    }]
    if {![llength $rises]} {
        fail "data never rises after the rest window"
    }
    return [expr {[value_at $times $difference [lindex $rises 0]] - $rest}]
}

# Index of the trip nearest the nominal; the first of equals wins.
proc measure::nearest {trips nominal} {
    if {![llength $trips]} {
        fail "no trips to choose from"
    }
    set best 0
    set i 0
    foreach trip $trips {
        if {abs($trip - $nominal) < abs([lindex $trips $best] - $nominal)} {
            set best $i
        }
        incr i
    }
    return $best
}

# COMMAND LINE

# Figures for one bench from the files its deck wrote in folder.
proc measure::bench {name folder} {
    check_log $folder
    set params [read_params [file join $folder run.sp]]
    set vdd [param $params vdd]
    switch -- $name {
        rx {
            set table [read_table [file join $folder rx.dat]]
            set times [column $table time]
            set bits [pattern $params]
            set frame_start [param $params frame_start]
            set bit_time [param $params bit_time]
            set reading [read_bits $times [column $table data] [expr {$vdd / 2.0}] \
                $frame_start $bit_time $bits]
            # A fall margin that can't be measured fails its own row, and the
            # frame's other figures still print.
            try {
                set margin [expr {1e6 * [fall_margin $times [column $table data] \
                    [expr {$vdd / 2.0}] $frame_start $bit_time]}]
            } trap MEASURE {message} {
                set margin [list failed $message]
            }
            set out [lmap o [column $table out] r [column $table vref] {expr {$o - $r}}]
            set swing [swing $times $out $frame_start $bit_time $bits]
            lassign [rest_levels $times $out $frame_start $bit_time $bits] before after
            set frame_end [expr {$frame_start + ([llength $bits] + 2) * $bit_time}]
            # The mean of the 100 ns samples, kept beside power_uw for the older records
            set sampled [mean_between $times [column $table power] $frame_start $frame_end]
            set power [supply_power [file join $folder supply_current.txt] $vdd]

            set figures [list bit_errors [dict get $reading errors] swing_mv [expr {1e3 * $swing}] \
                power_uw [expr {1e6 * $power}] power_sampled_uw [expr {1e6 * $sampled}] \
                rest_before_mv [expr {1e3 * $before}] rest_after_mv [expr {1e3 * $after}] \
                rest_shift_mv [expr {1e3 * ($after - $before)}] fall_margin_us $margin]
            # The bits as read, a digit each, where a start edge was found
            if {[llength [dict get $reading bits]]} {
                lappend figures bits_read [join [dict get $reading bits] ""]
            }
            return $figures
        }
        band {
            set table [read_table [file join $folder band.dat]]
            set result [band [column $table frequency] [column $table gain]]
            return [list gain_db [dict get $result gain_db] f_low_hz [dict get $result f_low] \
                f_high_khz [expr {1e-3 * [dict get $result f_high]}]]
        }
        loop {
            set voltage [read_table [file join $folder loop_voltage.dat]]
            set current [read_table [file join $folder loop_current.dat]]
            set frequencies [column $voltage frequency]
            if {$frequencies ne [column $current frequency]} {
                fail "the two runs of the loop probe have different frequencies"
            }
            set real {}
            set imaginary {}
            foreach vr [column $voltage out.re] vi [column $voltage out.im] \
                    ir [column $current probe.re] ii [column $current probe.im] {
                lassign [return_ratio $vr $vi $ir $ii] re im
                lappend real $re
                lappend imaginary $im
            }
            set result [phase_margin $frequencies $real $imaginary]
            return [list phase_margin_deg [dict get $result margin] \
                unity_gain_khz [expr {1e-3 * [dict get $result unity]}]]
        }
        startup {
            set figures {}
            set times_us {}
            foreach ramp {fast slow} {
                set table [read_table [file join $folder startup_$ramp.dat]]
                set signals [lmap vector {i_det i_amp i_cmp vref} {column $table $vector}]
                set seconds [startup_time [column $table time] [column $table vdd] $signals \
                    0.1 [param $params settle_window]]
                lappend times_us [expr {1e6 * $seconds}]
                lappend figures startup_${ramp}_us [expr {1e6 * $seconds}]
            }
            return [list startup_us [worst $times_us] {*}$figures]
        }
        threshold {
            set table [read_table [file join $folder threshold.dat]]
            set times [column $table time]
            set difference [lmap o [column $table out] r [column $table vref] {expr {$o - $r}}]
            set trip [trip_level $times $difference [column $table data] [expr {$vdd / 2.0}] \
                [param $params ramp_start]]
            set nominal [param $params nominal_trip]
            return [list trip_mv [expr {1e3 * $trip}] error_mv [expr {1e3 * ($trip - $nominal)}]]
        }
        powerup {
            set figures {}
            set ones {}
            set settles {}
            foreach ramp {fast slow} {
                set table [read_table [file join $folder powerup_$ramp.dat]]
                set times [column $table time]
                set data [column $table data]
                set final [lindex [column $table vdd] end]
                set count [llength [crossings $times $data [expr {$final / 2.0}] rise]]
                set releases [crossings $times [column $table rst] [expr {$final / 2.0}] fall]
                if {![llength $releases]} {
                    fail "rst never falls on the $ramp ramp"
                }
                set from [expr {[lindex $releases end] + [param $params settle_after]}]
                set end [lindex $times end]
                if {$from >= $end} {
                    fail "the $ramp record ends before [param $params settle_after] s after rst falls"
                }
                set error [lmap o [column $table out] r [column $table vref] {expr {abs($o - $r)}}]
                set settle [max_between $times $error $from $end]
                lappend ones $count
                lappend settles [expr {1e3 * $settle}]
                lappend figures false_ones_$ramp $count settle_${ramp}_mv [expr {1e3 * $settle}]
            }
            return [list false_ones [worst $ones] settle_mv [worst $settles] {*}$figures]
        }
        operating_point {
            return {}
        }
        default {
            fail "no bench named $name"
        }
    }
}

proc measure::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh measure.tcl BENCH FOLDER"
        exit 2
    }
    lassign $arguments name folder
    if {[catch {bench $name $folder} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {key value} $figures {
        if {$key eq "bits_read"} {
            puts "$key = $value"
        } elseif {[lindex $value 0] eq "failed"} {
            # signoff reads "name = failed" as a measure that found nothing
            puts [lindex $value 1]
            puts "$key = failed"
        } else {
            puts [format "%s = %.6g" $key $value]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main $argv
}
