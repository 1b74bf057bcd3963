test harness-x-1 {a failing test} {expr 1} 2
test harness-x-1 {a passing test of the same name} {expr 1} 1
