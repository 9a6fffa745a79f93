#!/bin/sh
# Builds what ngspice's d_cosim loads for pll_ctrl: an Icarus .vvp of the wrapper and rtl/files.f.
# Decks name it as "$ROOT/build/logic/pll_ctrl_cosim.vvp" (simulation="ivlng"); presets are
# plusargs in the model's sim_args (see pll_ctrl_cosim.v). Usage: sh benches/logic/build.sh [out]
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/logic}
mkdir -p "$out"
# Icarus's "sorry: constant selects in always_*" notes say only that an always_comb block is
# sensitive to a whole vector; they change no result, so they are filtered.
iverilog -g2012 -Wall -o "$out/pll_ctrl_cosim.vvp" -s pll_ctrl_cosim \
  "$root/benches/logic/pll_ctrl_cosim.v" $(sed -e '\|^//|d' -e "s|^|$root/|" "$root/rtl/files.f") 2>&1 \
  | { grep -v 'sorry: constant selects in always_' || true; }
test -s "$out/pll_ctrl_cosim.vvp"
echo "built $out/pll_ctrl_cosim.vvp"
