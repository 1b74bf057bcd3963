# Runs every test file and ends on the totals

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tapcal

configure -testdir $here -singleproc 1 {*}$argv
set cases [file join [tapcal::root] tests cases]

# tcltest's own summary goes by file, so the counts are taken from its hooks
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
