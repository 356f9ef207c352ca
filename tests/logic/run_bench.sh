#!/usr/bin/env bash
# ============================================================================
# run_bench.sh   Sequencer bench around the real-number model in Icarus
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

fail() {
  echo "logic bench error: $*" >&2
  exit 1
}

for file in rtl/pufrise_seq.sv model/pufrise_analog.sv tests/logic/tb_logic.sv tests/logic/host_tasks.svh tests/cases/logic_offsets.txt; do
  test -s "$file" || fail "missing $file"
done

# compile and run
mkdir -p build/logic
iverilog -g2012 -Wall -I tests/logic -o build/logic/tb_logic.vvp \
  rtl/pufrise_seq.sv model/pufrise_analog.sv tests/logic/tb_logic.sv || fail "compile failed"
status=0
timeout 600 vvp -n build/logic/tb_logic.vvp > build/logic/tb_logic.log 2>&1 || status=$?
grep -E '^(FAIL|short|cycles|wake_)' build/logic/tb_logic.log || true
test "$status" -eq 0 || fail "vvp stopped with status $status, see build/logic/tb_logic.log"
grep -q 'finish called' build/logic/tb_logic.log || fail "the bench did not reach its end"

# figures, each exactly once
for name in failures checks; do
  value=$(sed -nE "s/^$name = ([0-9]+)$/\1/p" build/logic/tb_logic.log)
  [[ $value =~ ^[0-9]+$ ]] || fail "no single $name figure"
  printf -v "$name" '%s' "$value"
done
# A bench that ran to its end exits 0, so that its failures are a figure.
echo "failures = $failures"
echo "checks = $checks"
