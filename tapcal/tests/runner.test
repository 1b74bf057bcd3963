# ngspice runner: values, errors and run folders

test runner-values-1 {values of a good log, in the order printed} {
    set text [tapcal::read_file [file join $cases ngspice_good.out]]
    set values [tapcal::ngspice::values $text good.log {current_0 vsg_src_0 t10}]
    list [dict get $values current_0] [dict get $values vsg_src_0] [dict get $values t10]
} {7.97225e-7 {1.25834 1.3} 4.662885e-7}

test runner-values-2 {a garbled value fails} -body {
    set text [tapcal::read_file [file join $cases ngspice_garbled.out]]
    tapcal::ngspice::values $text garbled.log {current_0 vsg_src_0}
} -returnCodes error -result {garbled.log: current_0 = '7.97225E-0.7' is not a number}

test runner-values-3 {a value that was never printed fails} -body {
    set text [tapcal::read_file [file join $cases ngspice_good.out]]
    tapcal::ngspice::values $text good.log {current_0 gm_casc_0}
} -returnCodes error -result {good.log: no value of gm_casc_0}

test runner-errors-1 {an ngspice error line fails the run} -body {
    tapcal::ngspice::errors [tapcal::read_file [file join $cases ngspice_error.out]] error.log
} -returnCodes error -match glob -result {error.log: Error: measure*}

test runner-errors-2 {a good log passes} {
    tapcal::ngspice::errors [tapcal::read_file [file join $cases ngspice_good.out]] good.log
} {}

test runner-run-1 {a real run in its own folder} {
    set text [tapcal::ngspice::run test_tiny [tapcal::read_file [file join $cases tiny.sp]]]
    list [dict get [tapcal::ngspice::values $text tiny {half}] half] \
        [file isfile [tapcal::path build runs test_tiny .spiceinit]]
} {0.9 1}

test runner-run-2 {a deck with an unknown model fails and names its log} -body {
    tapcal::ngspice::run test_error [tapcal::read_file [file join $cases tiny_error.sp]]
} -returnCodes error -result {ngspice failed in build/runs/test_error (exit: child process exited abnormally); see build/runs/test_error/run.log}

test runner-run-3 {a missing ngspice fails before anything runs} -body {
    set saved $env(PATH)
    set env(PATH) /nonexistent
    try {
        tapcal::ngspice::run test_nopath [tapcal::read_file [file join $cases tiny.sp]]
    } finally {
        set env(PATH) $saved
    }
} -returnCodes error -result {the tool ngspice is not on PATH}

test runner-run-4 {parallel runs each keep their own values} {
    set jobs {}
    foreach index {1 2 3} {
        lappend jobs test_parallel_$index [string map [list 1.8 $index] [tapcal::read_file [file join $cases tiny.sp]]]
    }
    set results [tapcal::ngspice::batch $jobs 2]
    lmap {name text} $results {dict get [tapcal::ngspice::values $text $name half] half}
} {0.5 1.0 1.5}

test runner-values-4 {an empty log fails} -body {
    tapcal::ngspice::values "" empty.log {current_0}
} -returnCodes error -result {empty.log: no value of current_0}

# A deck from tests/cases run by the stand-in ngspice
proc fake_run {name deck} {
    global env cases
    set saved $env(PATH)
    set env(PATH) [file join $cases fake_ngspice]:$saved
    try {
        return [tapcal::ngspice::batch [list $name [tapcal::read_file [file join $cases $deck]]] 1]
    } finally {
        set env(PATH) $saved
    }
}

test runner-fake-1 {a clean log with exit code 0 passes and its values are read} {
    set results [fake_run test_fake_clean ngspice_fake_clean.sp]
    dict get [tapcal::ngspice::values [dict get $results test_fake_clean] clean x] x
} {1.0 0.0025}

test runner-fake-2 {a nonzero exit code fails even with a clean log} -body {
    fake_run test_fake_exit ngspice_fake_exit.sp
} -returnCodes error -match glob -result {ngspice failed in build/runs/test_fake_exit (*); see build/runs/test_fake_exit/run.log}

test runner-fake-3 {an error line fails a run that exits 0} -body {
    fake_run test_fake_error ngspice_fake_error.sp
} -returnCodes error -result {build/runs/test_fake_error/run.log: Error: unknown subckt: xbad}

test runner-fake-4 {a failed measurement fails a run that exits 0} -body {
    fake_run test_fake_failed ngspice_fake_failed.sp
} -returnCodes error -result {build/runs/test_fake_failed/run.log: meas tran t90 when v(vout)=0.81 failed!}

test runner-fake-5 {a missing model fails a run that exits 0} -body {
    fake_run test_fake_model ngspice_fake_model.sp
} -returnCodes error -result {build/runs/test_fake_model/run.log: warning, can't find model 'nokit_fet' from line}

test runner-fake-6 {an interrupted simulation fails a run that exits 0} -body {
    fake_run test_fake_interrupted ngspice_fake_interrupted.sp
} -returnCodes error -result {build/runs/test_fake_interrupted/run.log: Simulation interrupted due to error!}

test runner-fake-7 {an empty log with exit code 0 has no values} -body {
    set results [fake_run test_fake_empty ngspice_fake_empty.sp]
    tapcal::ngspice::values [dict get $results test_fake_empty] empty x
} -returnCodes error -result {empty: no value of x}
