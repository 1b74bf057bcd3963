test harness-x-1 {a passing test} {expr 1} 1
test harness-x-2 {a failing test} {expr 1} 2
