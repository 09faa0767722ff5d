set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools measure.tcl]

proc fail {message} {
    puts stderr "fault-model: $message"
    exit 1
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh fault_model.tcl PATCH CONFIG FOLDER"
    exit 2
}
lassign $argv patch config folder
set patch [file normalize $patch]
set folder [file normalize $folder]
if {![file readable $patch]} {
    fail "no patch $patch"
}

# COPY
# The project's files as they stand in the work tree, and the built layouts,
# which the copy's build would otherwise remake.
cd $root
set copy [file join $folder copy]
file delete -force $folder
file mkdir $copy
set files [split [string trim [exec git ls-files --cached --others --exclude-standard]] \n]
foreach path $files {
    if {![file exists $path]} {
        continue
    }
    file mkdir [file join $copy [file dirname $path]]
    file copy $path [file join $copy $path]
}
file mkdir [file join $copy build]
file copy [file join $root build layout] [file join $copy build layout]
if {[file exists [file join $root .. shared]]} {
    file link -symbolic [file join $folder shared] [file normalize [file join $root .. shared]]
}
if {[catch {exec patch -p1 -d $copy -i $patch} message]} {
    fail "the patch does not apply: $message"
}

# RUNS
# The clean project and the patched copy side by side, one core each
set runs {}
foreach {name where} [list before $root after $copy] {
    set log [file join $folder $name.log]
    set out [file join $folder $name]
    set pid [exec sh -c "cd '$where' && signoff sim $config model --corner tt --samples 0 --out '$out' > '$log' 2>&1; echo \$? > '$out.status'" &]
    lappend runs $name $pid
}
foreach {name pid} $runs {
    while {![file exists [file join $folder $name.status]]} {
        after 5000
    }
}

# FIGURES
set table {}
foreach name {before after} {
    set path [file join $folder $name spec model tt command.log]
    if {![file readable $path]} {
        fail "the $name run left no [file tail $path], see [file join $folder $name.log]"
    }
    set figures [measure::printed [measure::read_file $path]]
    if {![dict exists $figures sensitivity_dbm]} {
        fail "the $name run printed no sensitivity_dbm, see $path"
    }
    dict set table $name $figures
}

puts [format "%-28s %14s %14s" figure before after]
foreach key [dict keys [dict get $table before]] {
    set after [expr {[dict exists $table after $key] ? [dict get $table after $key] : "-"}]
    puts [format "%-28s %14s %14s" $key [dict get $table before $key] $after]
}
