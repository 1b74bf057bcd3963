test harness-x-1 {a failing test ahead of the exit} {expr 1} 2

exit 0
