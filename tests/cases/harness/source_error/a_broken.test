test harness-x-1 {a passing test ahead of the error} {expr 1} 1

no_such_command
