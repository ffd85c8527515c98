#!/usr/bin/env bash
# ============================================================================
# cpu.sh : runs a bench command and prints its CPU seconds
# ============================================================================
# The figure counts the command and every process it waited for, user and
# system time, so it follows the bench's own cost and not the machine's load.

"$@"
status=$?

# times must run in this shell, not a pipeline, to see the children
record=$(mktemp)
times >"$record"
children=$(tail -n 1 "$record")
rm -f "$record"
awk -v line="$children" 'BEGIN {
  split(line, field, " ")
  total = 0
  for (i = 1; i <= 2; i++) {
    split(field[i], part, "m")
    sub("s", "", part[2])
    total += part[1] * 60 + part[2]
  }
  printf "cpu_s = %.1f\n", total
}'
exit $status
