package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require ludel
set ludel::root $root

# LISTED MISSES
# A failing case named in a miss: row of signoff/pending is reported but does
# not fail the run.
set misses {}
set channel [open [file join $root signoff pending] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^miss:(\S+)} $line -> name] && $name ne "*"} {
        lappend misses $name
    }
}
close $channel

# RESULT OF EACH CASE
set failed_names {}
rename ::test {}
proc ::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_names $name
    }
}

configure -verbose e -tmpdir [file join $root build test tmp]
file delete -force [file join $root build test tmp]
file mkdir [file join $root build test tmp]

set files [lsort [glob -directory [file join $root tests] *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $root tests $name}]
}
foreach file $files {
    puts "== [file tail $file]"
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set listed [lmap name $failed_names {expr {$name in $misses ? $name : [continue]}}]
set unlisted [expr {$failed - [llength $listed]}]
if {[llength $listed] > 0} {
    puts "listed misses that failed: $listed"
}
if {$unlisted > 0} {
    puts "failed: [lmap name $failed_names {expr {$name in $misses ? [continue] : $name}}]"
}
puts "$passed passed, $unlisted failed"
exit [expr {$unlisted > 0}]
