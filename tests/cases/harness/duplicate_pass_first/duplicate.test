test harness-x-1 {a passing test} {expr 1} 1
test harness-x-1 {a failing test of the same name} {expr 1} 2
