"""wink-lock loop model: blocks fitted at a corner (fit, blocks), the linearised loop (linear), the
jitter estimate (noise), the per-reference-cycle loop around the real logic (loop, logic_tb, wake)
and the plots for doc/ (plots). The bench script is benches/winklock.py."""
