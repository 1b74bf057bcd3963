test harness-x-1 {a passing test} {expr 1} 1
test harness-x-2 {another passing test} {expr 2} 2
