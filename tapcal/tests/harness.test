# Test runner, run in a child tclsh on the case folders under harness

# A runner that ignored -testdir would run this file again in every child, so a
# child that gets here stops instead of starting runners of its own.
proc harness_child {args} {
    if {[info exists ::env(TAPCAL_HARNESS_CHILD)]} {
        error "the runner ran the whole suite instead of the case folder"
    }
    lassign [child_run env TAPCAL_HARNESS_CHILD=1 [info nameofexecutable] [file join [tapcal::root] tapcal tests all.tcl] \
        {*}$args] status output
    return [list $status [split $output \n]]
}

proc harness_run {folder args} {
    harness_child -testdir [file join $::cases harness $folder] {*}$args
}

# exit code, the first line that matches, the closing line
proc harness_outcome {folder pattern args} {
    lassign [harness_run $folder {*}$args] status lines
    list $status [lsearch -inline -glob $lines $pattern] [lindex $lines end]
}

test harness-pass-1 {every test passes and no miss is listed} {
    lassign [harness_run pass] status lines
    list $status [lindex $lines end]
} {0 {2 passed, 0 failed}}

test harness-fail-1 {an unlisted failing test fails the run} {
    harness_outcome fail {==== *FAILED}
} {1 {==== harness-x-2 a failing test FAILED} {1 passed, 1 failed}}

test harness-miss-1 {a listed miss that fails is printed and counted in neither number} {
    harness_outcome listed_fail {listed miss:*}
} {0 {listed miss: harness-x-2 (expects 2 from a test that gives 1)} {1 passed, 0 failed}}

test harness-miss-2 {a listed miss that passes fails the run} {
    harness_outcome listed_pass {harness-x-1 *}
} {1 {harness-x-1 passes, so take it off the list of misses} {0 passed, 1 failed}}

test harness-miss-3 {a listed name that is no test fails the run} {
    harness_outcome listed_unknown {*harness-x-9*}
} {1 {the listed miss harness-x-9 is not a test} {1 passed, 1 failed}}

test harness-miss-4 {a missing misses.txt fails on one line ahead of the closing line} {
    harness_run misses_missing
} {1 {{tests/cases/harness/misses_missing/misses.txt: no such file} {0 passed, 1 failed}}}

test harness-miss-5 {a listed name without a reason fails on one line} {
    harness_run misses_garbled
} {1 {{tests/cases/harness/misses_garbled/misses.txt:2: a listed miss needs a test name and a reason} {0 passed, 1 failed}}}

test harness-skip-1 {a test whose constraint never holds fails the run} {
    harness_outcome skipped {skipped test:*}
} {1 {skipped test: harness-x-2} {1 passed, 1 failed}}

test harness-skip-2 {a test left out by -skip fails the run} {
    harness_outcome pass {skipped test:*} -skip harness-x-2
} {1 {skipped test: harness-x-2} {1 passed, 1 failed}}

test harness-skip-3 {a test left out by -match fails the run} {
    harness_outcome pass {skipped test:*} -match harness-x-2
} {1 {skipped test: harness-x-1} {1 passed, 1 failed}}

test harness-duplicate-1 {a name used twice fails the run when the first use fails} {
    harness_outcome duplicate_fail_first {duplicate test name:*}
} {1 {duplicate test name: harness-x-1 (2 times)} {0 passed, 1 failed}}

test harness-duplicate-2 {a name used twice fails the run when the second use fails} {
    harness_outcome duplicate_pass_first {duplicate test name:*}
} {1 {duplicate test name: harness-x-1 (2 times)} {0 passed, 1 failed}}

test harness-source-1 {an error outside any test fails its file, and the next file still runs} {
    harness_outcome source_error {*a_broken.test*}
} {1 {tests/cases/harness/source_error/a_broken.test:3: invalid command name "no_such_command"} {2 passed, 1 failed}}

test harness-source-2 {a test file that calls exit fails, and the next file still runs} {
    harness_outcome exit_call {*a_exit.test*}
} {1 {tests/cases/harness/exit_call/a_exit.test:3: exit called from a test file} {1 passed, 2 failed}}

test harness-unseen-1 {a failure that only tcltest counted fails the run} {
    harness_outcome unseen_failed {*did not record*}
} {1 {failed tests that the runner did not record: 1} {1 passed, 1 failed}}

test harness-unseen-2 {a skip that only tcltest counted fails the run} {
    harness_outcome unseen_skipped {*did not record*}
} {1 {skipped tests that the runner did not record: 1} {1 passed, 1 failed}}

test harness-folder-1 {a folder that does not exist fails on one line} {
    harness_run nonexistent
} {1 {{invalid -testdir value "tests/cases/harness/nonexistent": "tests/cases/harness/nonexistent" does not exist} {0 passed, 1 failed}}}

test harness-folder-2 {a folder with no test files fails on one line} {
    harness_run no_tests
} {1 {{tests/cases/harness/no_tests: no test files} {0 passed, 1 failed}}}

test harness-file-1 {-file runs one file of the folder, and a listed miss of the other file is not looked for} {
    harness_run two_files -file a_pass.test
} "0 {{all.tcl:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0} {1 passed, 0 failed}}"

test harness-file-2 {-file runs the other file, with its listed miss and its failing test} {
    harness_outcome two_files {listed miss:*} -file b_fail.test
} {1 {listed miss: harness-x-3 (expects 3 from a test that gives 1)} {0 passed, 1 failed}}

test harness-file-3 {a pattern that matches no test file fails on one line} {
    harness_run two_files -file nokit.test
} {1 {{-file nokit.test: no test file of tests/cases/harness/two_files matches} {0 passed, 1 failed}}}

test harness-file-4 {one pattern of a list that matches nothing fails the run} {
    harness_run two_files -file {a_pass.test nokit.test}
} {1 {{-file nokit.test: no test file of tests/cases/harness/two_files matches} {0 passed, 1 failed}}}

test harness-file-5 {-file matches in the -testdir folder, not in the folder of the runner} {
    harness_run two_files -file harness.test
} {1 {{-file harness.test: no test file of tests/cases/harness/two_files matches} {0 passed, 1 failed}}}

test harness-file-6 {-file ahead of -testdir picks the same file} {
    harness_child -file a_pass.test -testdir [file join $cases harness two_files]
} "0 {{all.tcl:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0} {1 passed, 0 failed}}"

test harness-file-7 {a list of patterns that covers the folder runs both files} {
    harness_outcome two_files {listed miss:*} -file {a_pass.test b_*}
} {1 {listed miss: harness-x-3 (expects 3 from a test that gives 1)} {1 passed, 1 failed}}

test harness-file-8 {a listed name that is no test still fails when -file picks every file} {
    harness_outcome listed_unknown {*harness-x-9*} -file pass.test
} {1 {the listed miss harness-x-9 is not a test} {1 passed, 1 failed}}

test harness-file-9 {a file that is not a test file is never picked} {
    harness_run two_files -file misses.txt
} {1 {{-file misses.txt: no test file of tests/cases/harness/two_files matches} {0 passed, 1 failed}}}
