# Runs every test file and ends on the totals

package require tcltest

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tapcal

# Each test's result is kept by name, so that listed misses can be told apart
set test_outcomes {}
rename ::tcltest::test ::tcltest::plain_test
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::plain_test $name {*}$args]
    dict set ::test_outcomes $name [expr {$::tcltest::numTests(Failed) > $before ? "failed" : "passed"}]
}
namespace import tcltest::*
configure -testdir $here -singleproc 1 {*}$argv
set cases [file join [tapcal::root] tests cases]

# known misses: a test name and its reason on each line
set misses {}
foreach line [split [tapcal::read_file [file join $here misses.txt]] \n] {
    if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
        continue
    }
    dict set misses [lindex $line 0] [string trim [string range [string trim $line] [string length [lindex $line 0]] end]]
}

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}
cleanupTests

set passed 0
set failed 0
dict for {name result} $test_outcomes {
    if {[dict exists $misses $name]} {
        if {$result eq "failed"} {
            puts "listed miss: $name ([dict get $misses $name])"
            continue
        }
        puts "$name passes, so take it off the list of misses"
        incr failed
    } elseif {$result eq "failed"} {
        incr failed
    } else {
        incr passed
    }
}
foreach name [dict keys $misses] {
    if {![dict exists $test_outcomes $name]} {
        puts "the listed miss $name is not a test"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
