#!/usr/bin/env python3
"""The logic's reset ptrim table from trim bench run folders: per band, the code whose bandwidth
over every run lies most nearly centred in the specification's 3-6 MHz (the greatest least ratio
to either limit), peaking within 1.5 dB. Each band is judged where the trim rows judge it: at
every reference of the range that it reaches inside its fine range at that code; a band that
reaches none in any run, at its own fine mid. bw_min with the integral path off, bw_max and
peaking with it at model.linear.SIGMA_FLOOR.

    python3 benches/ptrim_table.py RUN_DIR...   RUN_DIR: build/.../spec/trim/<point>, each with
                                                trim_blocks.pkl; exit 1 when rtl/pll_ctrl.sv's
                                                PTRIM_RESET differs from the table derived
"""
import pickle
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import linear  # noqa: E402
from benches.winklock import FREFS  # noqa: E402

BW_LO, BW_HI, PEAK = 3e6, 6e6, 1.5      # specification, "Loop bandwidth and peaking"


def spans(fits, band, ptrim):
    """(least bw, greatest bw, greatest peaking) of a band at one ptrim over the fits."""
    pts = [(b, fref, k) for b in fits for fref, bb, k in linear.locking_points(
        b, FREFS, [ptrim] * 16) if bb == band]
    if not pts:
        pts = [(b, b.f_vref(band, 512) / b.n_div, 512) for b in fits]
    rows = [linear.bw_bounds(b, band, ptrim, fref, fine=k) for b, fref, k in pts]
    return min(r[0] for r in rows), max(r[1] for r in rows), max(r[2] for r in rows)


def main(runs):
    if not runs:
        sys.exit(__doc__)
    fits = []
    for r in runs:
        with open(Path(r) / "trim_blocks.pkl", "rb") as fh:
            fits.append(pickle.load(fh))
    table = []
    for band in range(16):
        cands = []
        for p in range(8):
            lo, hi, pk = spans(fits, band, p)
            cands.append((min(lo / BW_LO, BW_HI / hi) if pk <= PEAK else 0.0, p, lo, hi, pk))
        m, p, lo, hi, pk = max(cands)
        table.append(p)
        print(f"ptrim_table: band {band:2d}: ptrim {p}, {lo / 1e6:.2f}-{hi / 1e6:.2f} MHz, "
              f"peaking {pk:.2f} dB, least ratio to a limit {m:.3f}")
    word = sum(p << (3 * b) for b, p in enumerate(table))
    rtl = linear.logic_table()
    print(f"ptrim_table: over {len(fits)} runs: {table}, PTRIM_RESET = 48'h{word:012X}; "
          f"rtl/pll_ctrl.sv {rtl}" + ("" if rtl == table else "  <- differs"))
    return 0 if rtl == table else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
