test harness-x-2 {a failing test} {expr 1} 2
test harness-x-3 {a listed miss} {expr 1} 3
