test harness-x-1 {a passing test} {expr 1} 1
test harness-x-2 {a test whose constraint never holds} never {expr 1} 1
