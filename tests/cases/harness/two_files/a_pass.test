test harness-x-1 {a passing test} {expr 1} 1
