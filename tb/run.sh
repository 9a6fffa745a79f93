#!/bin/sh
# Runs the logic's Icarus tests (reset test, directed tests), the lint and the synthesis check, and prints
# "N passed, N failed". Exit status 1 when any check failed. Usage: sh tb/run.sh [work folder]
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/tb}
mkdir -p "$work"
pass=0; fail=0
rtl_files() {   # rtl_files ROOT: the logic's sources, rtl/files.f's order
  sed -e '\|^//|d' -e '/^ *$/d' -e "s|^|$1/|" "$1/rtl/files.f"
}

count() {   # count CHECK lines of a log
  p=$(grep -c '^CHECK .* pass$' "$1"); f=$(grep -c '^CHECK .* fail$' "$1")
  pass=$((pass + p)); fail=$((fail + f))
  grep -E '^(CHECK .* fail|INFO)' "$1"
}

for tb in pll_ctrl_reset_tb pll_ctrl_directed_tb pll_ctrl_start_tb; do
  # Icarus's "sorry: constant selects in always_*" notes only say that an always_comb block is
  # sensitive to a whole vector; they change no result, so they are filtered.
  if iverilog -g2012 -Wall -o "$work/$tb.vvp" -s "$tb" "$root/tb/$tb.sv" $(rtl_files "$root") \
       2>&1 | grep -v 'sorry: constant selects in always_' | tee "$work/$tb.build.log" | grep .; then :; fi
  if [ -f "$work/$tb.vvp" ] && vvp -n "$work/$tb.vvp" > "$work/$tb.log" 2>&1; then
    count "$work/$tb.log"
  else
    echo "CHECK $tb run fail"; fail=$((fail + 1))
  fi
  rm -f "$work/$tb.vvp"
done

# Lint: a net read but never driven (Icarus reads x, and the reset test cannot see an internal
# one), a second driver, a latch or a width slip fails; the other -Wall warnings are logged.
lint() {   # lint ROOT LOG
  verilator --lint-only -Wall -Wno-fatal -Werror-UNDRIVEN -Werror-MULTIDRIVEN -Werror-LATCH \
    -Werror-WIDTH -Werror-IMPLICIT -Werror-PINMISSING -Werror-CASEINCOMPLETE \
    --top-module pll_ctrl $(rtl_files "$1") > "$2" 2>&1
}
if lint "$root" "$work/lint.log"; then
  echo "CHECK verilator_lint pass" >> "$work/lint.log"; pass=$((pass + 1))
else
  grep '^%Error' "$work/lint.log"
  echo "CHECK verilator_lint fail"; fail=$((fail + 1))
fi
# The lint must see a planted undriven net: tests/faults/undriven_run_long.patch on a copy.
rm -rf "$work/planted"; mkdir -p "$work/planted/rtl"
cp $(rtl_files "$root") "$root/rtl/files.f" "$work/planted/rtl/"
if patch -s -p1 -d "$work/planted" < "$root/tests/faults/undriven_run_long.patch" > "$work/planted.log" 2>&1 \
   && ! lint "$work/planted" "$work/lint_planted.log" \
   && grep -q '^%Error-UNDRIVEN.*run_long' "$work/lint_planted.log"; then
  echo "CHECK lint_fails_on_planted_undriven pass" >> "$work/planted.log"; pass=$((pass + 1))
else
  echo "CHECK lint_fails_on_planted_undriven fail"; fail=$((fail + 1))
fi

# Synthesis: no latch, no warning (Yosys with its built-in slang front end).
yosys -p "read_slang $(rtl_files "$root" | tr '\n' ' '); synth -top pll_ctrl" > "$work/yosys.log" 2>&1
if [ $? -eq 0 ] && ! grep -q -E '\$(_DLATCH|dlatch)' "$work/yosys.log" \
     && ! grep -i 'warning:' "$work/yosys.log" | grep -v 'ABC: Warning: The network is combinational' | grep -q .; then
  echo "CHECK yosys_synth_no_latch_no_warning pass" >> "$work/yosys.log"; pass=$((pass + 1))
else
  echo "CHECK yosys_synth_no_latch_no_warning fail"; fail=$((fail + 1))
fi

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
