# Runs every *.test file here in its own tclsh. A failing test named in
# tests/misses is reported as a known miss and does not fail the run.

set here [file dirname [file normalize [info script]]]

set misses {}
set listing [file join $here misses]
if {[file exists $listing]} {
    set channel [open $listing r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set known {}
set unexpected {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file] printed no totals, so it counts as failed"
        incr failed
        lappend unexpected [file tail $file]
        continue
    }
    incr passed $pass
    set names [lsort -unique [lmap {line name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        set name
    }]]
    foreach name $names {
        if {$name in $misses} {
            lappend known $name
        } else {
            incr failed
            lappend unexpected $name
        }
    }
    if {$fail > 0 && [llength $known] + [llength $unexpected] == 0} {
        incr failed $fail
        lappend unexpected [file tail $file]
    }
}

foreach name $known {
    puts "known miss: $name"
}
foreach name $unexpected {
    puts "FAILED: $name"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
