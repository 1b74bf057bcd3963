# Planted faults in a copy of the library, each of which its own tests must catch

# patch under tests/faults, test file, pattern of the tests that run, and the tests that the
# patch must fail
set faults_planted {
    {noise_weighting.patch noise.test noise-endpoint-* {
        noise-endpoint-1 noise-endpoint-2 noise-endpoint-3 noise-endpoint-5 noise-endpoint-7
        noise-endpoint-8 noise-endpoint-10 noise-endpoint-12 noise-endpoint-18
    }}
}

# Loads the package, sources the given library files over it and runs the matching tests of one
# file. The last line is printed only when the whole script ran.
set faults_child {
    lassign $argv root file match
    set overrides [lrange $argv 3 end]
    set argv {}
    package require tcltest
    namespace import tcltest::*
    lappend auto_path [file join $root tapcal lib]
    package require tapcal
    foreach override $overrides {
        source $override
    }
    tcltest::configure -verbose {pass skip} -match $match
    set cases [file join $root tests cases]
    source [file join $root tapcal tests helpers.tcl]
    source [file join $root tapcal tests $file]
    tcltest::cleanupTests
    puts "faults child: done"
}

# Library files that a patch edits, from its +++ lines
proc faults_targets {patch} {
    set targets {}
    foreach {- target} [regexp -all -inline -line {^\+\+\+ b/(\S+)} [tapcal::read_file $patch]] {
        if {![string match tapcal/lib/*.tcl $target]} {
            error "[tapcal::relative $patch]: $target is not a file of the library"
        }
        lappend targets $target
    }
    if {![llength $targets]} {
        error "[tapcal::relative $patch]: no +++ b/ line"
    }
    return $targets
}

# A fresh copy of the targets under FOLDER, patched if a patch is given
proc faults_copy {folder targets {patch {}}} {
    file delete -force $folder
    foreach target $targets {
        file mkdir [file dirname [file join $folder $target]]
        file copy [tapcal::path $target] [file join $folder $target]
    }
    if {$patch eq ""} {
        return
    }
    tapcal::require_tool patch
    lassign [child_run patch -d $folder -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -i $patch] code output
    if {$code} {
        error "[tapcal::relative $patch] does not apply: $output"
    }
    foreach target $targets {
        if {[tapcal::read_file [file join $folder $target]] eq [tapcal::read_file [tapcal::path $target]]} {
            error "[tapcal::relative $patch] leaves $target as it was"
        }
    }
}

# Names of the failed tests of one child run. Anything short of a complete run, with every
# matching test of the file passed or failed once and tcltest's totals in agreement, is an error.
proc faults_run {folder targets file match} {
    global faults_child
    set script [tapcal::path build tests faults child.tcl]
    tapcal::write_file $script $faults_child
    set overrides [lmap target $targets {file join $folder $target}]
    lassign [child_run [info nameofexecutable] $script [tapcal::root] $file $match {*}$overrides] code output
    set where "child run in [tapcal::relative $folder]"
    if {$code} {
        error "$where exited with code $code: $output"
    }
    set lines [split [string trimright $output] \n]
    if {[lindex $lines end] ne "faults child: done"} {
        error "$where stopped early: $output"
    }

    # matching tests of the file
    set expected {}
    foreach {- name} [regexp -all -inline -line {^test\s+(\S+)} [tapcal::read_file [tapcal::path tapcal tests $file]]] {
        if {[string match $match $name]} {
            lappend expected $name
        }
    }
    if {![llength $expected]} {
        error "no test of $file matches $match"
    }

    # outcome of each test, and the totals
    set outcomes {}
    set totals {}
    foreach line $lines {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            dict lappend outcomes $name passed
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict lappend outcomes $name failed
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED:} $line -> name]} {
            dict lappend outcomes $name skipped
        } elseif {[regexp {\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> total passed skipped failed]} {
            lappend totals [list $total $passed $skipped $failed]
        }
    }
    if {[lsort [dict keys $outcomes]] ne [lsort $expected]} {
        error "$where ran [lsort [dict keys $outcomes]], and $file has [lsort $expected] matching $match"
    }
    set failures {}
    dict for {name results} $outcomes {
        if {$results ni {passed failed}} {
            error "$where: $name has the outcomes '$results'"
        }
        if {$results eq "failed"} {
            lappend failures $name
        }
    }
    if {[llength $totals] != 1} {
        error "$where printed [llength $totals] total lines"
    }
    lassign [lindex $totals 0] total passed skipped failed
    if {$passed + [llength $failures] != [llength $expected] || $failed != [llength $failures]
            || $total != $passed + $skipped + $failed} {
        error "$where: totals '[lindex $totals 0]' do not agree with the outcomes of [llength $expected] tests"
    }
    return [lsort -dictionary $failures]
}

# A name on the list that the child never ran would pass unnoticed, so each must be a
# matching test of the file
proc faults_check_list {file match catching} {
    if {![llength $catching]} {
        error "no test of $file is named to catch the patch"
    }
    set tests {}
    foreach {- name} [regexp -all -inline -line {^test\s+(\S+)} [tapcal::read_file [tapcal::path tapcal tests $file]]] {
        lappend tests $name
    }
    foreach name $catching {
        if {![string match $match $name] || $name ni $tests} {
            error "$name is not a test of $file matching $match"
        }
    }
}

# The control run uses an unpatched copy, sourced the same way. The result names the tests
# that fail without the patch and the listed tests that pass with it.
foreach fault $faults_planted {
    lassign $fault patch file match catching
    set name [string map {_ -} [file rootname $patch]]
    test faults-$name "$patch fails each listed test of $file, and an unpatched copy passes every $match" -body {
        faults_check_list $file $match $catching
        set diff [tapcal::path tests faults $patch]
        set targets [faults_targets $diff]
        set folder [tapcal::path build tests faults [file rootname $patch]]
        faults_copy $folder/control $targets
        faults_copy $folder/patched $targets $diff
        set control [faults_run $folder/control $targets $file $match]
        set patched [faults_run $folder/patched $targets $file $match]
        list $control [lmap listed $catching {expr {$listed in $patched ? [continue] : $listed}}]
    } -result {{} {}}
}
