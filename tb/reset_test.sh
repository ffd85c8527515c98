#!/usr/bin/env bash
# ============================================================================
# reset_test.sh : Icarus reset test of the logic over fixed seeds
# ============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/reset_test}
mkdir -p "$work"

# compile
iverilog -g2012 -o "$work/reset_test.vvp" -s reset_test \
  "$root/rtl/apaeyetrack_pkg.sv" $(ls "$root"/rtl/*.sv | grep -v _pkg.sv) \
  "$root/tb/reset_test.sv" >"$work/compile.log" 2>&1 || { grep -v 'sorry: constant selects' "$work/compile.log"; exit 1; }

# one run per seed, each with its own divider phases
total=0
undone=0
for seed in 1 2 3 4; do
  vvp -n "$work/reset_test.vvp" +seed=$seed >"$work/seed$seed.log" 2>&1 || { cat "$work/seed$seed.log"; exit 1; }
  grep -E '^seed ' "$work/seed$seed.log"
  count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/seed$seed.log")
  [ -n "$count" ] || { echo "reset_test: seed $seed printed no count"; exit 1; }
  total=$((total + count))
  done_word=$(sed -n 's/^train_done_word = \(-\{0,1\}[0-9][0-9]*\)$/\1/p' "$work/seed$seed.log")
  [ -n "$done_word" ] || { echo "reset_test: seed $seed printed no training end"; exit 1; }
  [ "$done_word" -ge 0 ] || undone=$((undone + 1))
done
echo "unknown_outputs = $total"
echo "untrained_seeds = $undone"
[ "$total" -eq 0 ] && [ "$undone" -eq 0 ]
