# Runs every test file of a folder and ends on the totals

package require tcltest

namespace eval suite {
    variable here [file dirname [file normalize [info script]]]
    variable calls {}
    variable problems {}
}
lappend auto_path [file join [file dirname $suite::here] lib]
package require tapcal
source [file join $suite::here helpers.tcl]
fconfigure stdout -buffering line

# The closing line is the last thing printed, however the run ends
proc suite::finish {passed failed} {
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

proc suite::stop {message} {
    puts [string map [list [tapcal::root]/ {}] [join [split $message \n] { }]]
    finish 0 1
}

# Each test's outcome is kept by name, so that listed misses can be told apart
rename ::tcltest::test ::tcltest::plain_test
proc ::tcltest::test {name args} {
    variable numTests
    set before [array get numTests]
    uplevel 1 [list ::tcltest::plain_test $name {*}$args]

    # A test nested in another moves no counter, so it counts as failed
    set outcome failed
    foreach {counter result} {Failed failed Skipped skipped Passed passed} {
        if {$numTests($counter) > [dict get $before $counter]} {
            set outcome $result
            break
        }
    }
    lappend ::suite::calls [list $name $outcome]
}

# Known misses, a test name and its reason on each line
proc suite::read_misses {file} {
    set misses {}
    set number 0
    foreach line [split [tapcal::read_file $file] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            tapcal::fail "[tapcal::relative $file]:$number: a listed miss needs a test name and a reason"
        }
        dict set misses $name $reason
    }
    return $misses
}

# An error outside any test is a failure of its file, and the next file still runs
proc suite::source_file {file} {
    variable problems
    if {![catch {uplevel #0 [list source $file]} message options]} {
        return
    }
    set place [tapcal::relative $file]
    foreach {- name line} [regexp -all -inline {\(file "([^"]*)" line ([0-9]+)\)} [dict get $options -errorinfo]] {
        if {$name eq $file} {
            set place [tapcal::relative $file]:$line
        }
    }
    lappend problems "$place: [join [split $message \n] { }]"
}

# Test files picked by -file, a list of glob patterns like tcltest's own. Only the *.test
# files of the folder count, so a pattern such as all.tcl never sources a runner.
proc suite::select {folder_files} {
    if {[catch {llength [tcltest::matchFiles]} count]} {
        tapcal::fail "-file '[tcltest::matchFiles]' is not a list of patterns"
    }
    if {$count == 0} {
        tapcal::fail "-file is given no pattern"
    }
    set files {}
    foreach pattern [tcltest::matchFiles] {
        set matched {}
        foreach file [glob -nocomplain -directory [tcltest::testsDirectory] -- $pattern] {
            if {$file in $folder_files} {
                lappend matched $file
            }
        }
        if {![llength $matched]} {
            tapcal::fail "-file $pattern: no test file of [tapcal::relative [tcltest::testsDirectory]] matches"
        }
        lappend files {*}$matched
    }
    return [lsort -unique $files]
}

proc suite::tally {misses counted whole} {
    variable calls
    variable problems
    set passed 0
    set failed 0

    set outcomes {}
    foreach call $calls {
        dict lappend outcomes {*}$call
    }
    dict for {name results} $outcomes {
        if {[llength $results] > 1} {
            puts "duplicate test name: $name ([llength $results] times)"
            incr failed
        } elseif {$results eq "skipped"} {
            puts "skipped test: $name"
            incr failed
        } elseif {[dict exists $misses $name]} {
            if {$results eq "failed"} {
                puts "listed miss: $name ([dict get $misses $name])"
                continue
            }
            puts "$name passes, so take it off the list of misses"
            incr failed
        } elseif {$results eq "failed"} {
            incr failed
        } else {
            incr passed
        }
    }

    # A listed miss of a file left out by -file looks just like a name that is no test,
    # so the names are only checked when every file of the folder ran.
    if {$whole} {
        foreach name [dict keys $misses] {
            if {![dict exists $outcomes $name]} {
                puts "the listed miss $name is not a test"
                incr failed
            }
        }
    }

    # A test run around the wrapper still shows in tcltest's own counters
    foreach {counter result} {Failed failed Skipped skipped} {
        set unseen [expr {[dict get $counted $counter] - [llength [lsearch -all -exact -index 1 $calls $result]]}]
        if {$unseen > 0} {
            puts "$result tests that the runner did not record: $unseen"
            incr failed $unseen
        }
    }

    foreach problem $problems {
        puts $problem
        incr failed
    }
    return [list $passed $failed]
}

# Folder, misses and test files
namespace import tcltest::*
if {[catch {configure -testdir $suite::here -singleproc 1 {*}$argv} message]} {
    suite::stop $message
}
set cases [file join [tapcal::root] tests cases]
if {[catch {suite::read_misses [file join [testsDirectory] misses.txt]} suite::misses]} {
    suite::stop $suite::misses
}
set suite::folder_files [lsort [glob -nocomplain -directory [testsDirectory] *.test]]
if {$suite::folder_files eq ""} {
    suite::stop "[tapcal::relative [testsDirectory]]: no test files"
}
if {[catch {suite::select $suite::folder_files} suite::files]} {
    suite::stop $suite::files
}

# A test file must not end the run, so exit fails while the files are sourced
rename ::exit ::suite::exit
proc ::exit {args} {
    tapcal::fail "exit called from a test file"
}
foreach file $suite::files {
    suite::source_file $file
}
rename ::exit {}
rename ::suite::exit ::exit

# cleanupTests clears tcltest's counters, so they are taken first
set suite::counted [array get ::tcltest::numTests]
cleanupTests
suite::finish {*}[suite::tally $suite::misses $suite::counted [expr {$suite::files eq $suite::folder_files}]]
