namespace eval model {
    namespace export build command run
    variable source_folder [file dirname [file dirname [file normalize [info script]]]]
    variable figures {frames bits bit_errors rising_edges listen_s amplitude_v amplitude_mean_v result}
    variable option_names {power_dbm frames seed noise}
}

proc model::fail {message} {
    return -code error -errorcode {MODEL} "model: $message"
}

proc model::sources {} {
    variable source_folder
    set files [lsort [glob -nocomplain -directory $source_folder *.sv]]
    if {![llength $files]} {
        fail "no SystemVerilog files in $source_folder"
    }
    return $files
}

proc model::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        fail "$name is not installed or not on PATH"
    }
    return [lindex $path 0]
}

# Runs one build step with its output in log; a failure names the log.
proc model::step {log arguments} {
    set channel [open $log w]
    set status [catch {exec {*}$arguments >@ $channel 2>@ $channel} message]
    close $channel
    if {$status} {
        fail "[file tail [lindex $arguments 0]] failed, see $log"
    }
}

# BUILD

# Builds the testbench from model/*.sv into folder and returns the command
# that runs it.
proc model::build {simulator folder} {
    if {$simulator ni {verilator icarus}} {
        fail "no simulator named '$simulator', only verilator or icarus"
    }
    set folder [file normalize $folder]
    switch -- $simulator {
        verilator {
            set verilator [tool verilator]
            file mkdir $folder
            set log [file join $folder verilator.log]
            step $log [list $verilator --binary --timing -O2 -j 2 --top-module denvo_tb \
                -Mdir $folder -o Vdenvo_tb {*}[sources]]
        }
        icarus {
            set iverilog [tool iverilog]
            tool vvp
            file mkdir $folder
            set log [file join $folder icarus.log]
            set image [file join $folder denvo_tb.vvp]
            file delete $image
            step $log [list $iverilog -g2012 -s denvo_tb -o $image {*}[sources]]
        }
    }
    return [command $simulator $folder]
}

# The command that runs a testbench built in folder.
proc model::command {simulator folder} {
    set folder [file normalize $folder]
    switch -- $simulator {
        verilator {
            set binary [file join $folder Vdenvo_tb]
            if {![file executable $binary]} {
                fail "no Verilator testbench $binary"
            }
            return [list $binary +verilator+quiet]
        }
        icarus {
            set image [file join $folder denvo_tb.vvp]
            if {![file readable $image]} {
                fail "no Icarus testbench $image"
            }
            return [list [tool vvp] -n $image]
        }
        default {
            fail "no simulator named '$simulator', only verilator or icarus"
        }
    }
}

# RUN

# Runs the testbench once with the plusargs in options and returns its figures.
proc model::run {command parameters options} {
    variable figures
    variable option_names
    set arguments [list +params=$parameters]
    dict for {name value} $options {
        if {$name ni $option_names} {
            fail "no option '$name', only [join $option_names {, }]"
        }
        lappend arguments +$name=$value
    }

    set status [catch {exec {*}$command {*}$arguments 2>@1} output]
    set lines [split $output \n]
    foreach line $lines {
        if {[string match "error:*" $line]} {
            fail "the testbench stopped: [string range $line 7 end]"
        }
    }
    if {$status} {
        fail "the testbench failed: [string trim $output]"
    }

    set result [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $figures} {
            dict set result $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            fail "the testbench printed no $name"
        }
        set value [dict get $result $name]
        if {$name ne "result" && ![string is double -strict $value]} {
            fail "the testbench printed $name = $value, which is not a number"
        }
    }
    if {[dict get $result result] ni {PASS FAIL}} {
        fail "the testbench printed result = [dict get $result result]"
    }
    return $result
}

# COMMAND LINE

proc model::main {arguments} {
    set usage "usage: tclsh model.tcl build FOLDER\n       tclsh model.tcl run SIMULATOR FOLDER PARAMETERS ?NAME VALUE ...?"
    set action [lindex $arguments 0]
    if {$action eq "build" && [llength $arguments] == 2} {
        set folder [lindex $arguments 1]
        foreach simulator {verilator icarus} {
            puts "$simulator: [build $simulator [file join $folder $simulator]]"
        }
    } elseif {$action eq "run" && [llength $arguments] >= 4 && [llength $arguments] % 2 == 0} {
        lassign $arguments -> simulator folder parameters
        set command [command $simulator [file join $folder $simulator]]
        dict for {name value} [run $command $parameters [lrange $arguments 4 end]] {
            puts "$name = $value"
        }
    } else {
        puts stderr $usage
        exit 2
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
