test harness-x-1 {a passing test} {expr 1} 1

# tcltest's own command, which the runner does not see
::tcltest::plain_test harness-x-2 {a test whose constraint never holds} never {expr 1} 1
