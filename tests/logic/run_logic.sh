#!/usr/bin/env bash
# ============================================================================
# run_logic.sh   Directed sequencer test in Icarus
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

mkdir -p build/logic
iverilog -g2012 -Wall -I tests/logic -o build/logic/tb_pufrise_seq.vvp \
  rtl/pufrise_seq.sv tests/logic/analog_standin.sv tests/logic/tb_pufrise_seq.sv
vvp -n build/logic/tb_pufrise_seq.vvp
