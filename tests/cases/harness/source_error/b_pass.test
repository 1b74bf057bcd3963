test harness-x-2 {a passing test in the next file} {expr 1} 1
