#!/usr/bin/env bash
# Icarus check of timer_ctrl, usage: rtl/check.sh [output folder, build/rtl by default]

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
out=${1:-$root/build/rtl}
mkdir -p "$out" || exit 1
out=$(cd "$out" && pwd) || exit 1
cd "$root" || exit 1

iverilog -g2012 -Wall -o "$out/timer_ctrl_tb.vvp" rtl/timer_ctrl_tb.v rtl/timer_ctrl.v || exit 1

vvp -n "$out/timer_ctrl_tb.vvp" | tee "$out/timer_ctrl_tb.log"
status=$?

# The testbench ends with its count line, so anything else last means it stopped early.
last=$(tail -n 1 "$out/timer_ctrl_tb.log")
if [[ ! $last =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
    echo "timer_ctrl_tb: no closing count line" >&2
    exit 1
fi
if (( status != 0 || BASH_REMATCH[2] != 0 || BASH_REMATCH[1] == 0 )); then
    exit 1
fi
