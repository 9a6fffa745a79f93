"""Drift case: lock at one end of the temperature range, ramp to the other end and back, with the
real logic under cocotb (tb/pll_ctrl_cases.py's drift cases) and its in-lock hop.

f at fixed codes is the fit's table times a ratio r(T), straight between the model's own decks:
osc_drift.sp at -40 C and 125 C and the corner's own table (r = 1 at the corner's temperature),
each at band 8, fine 512, ptrim 3, vp = vref, and applied to every code and band alike. The tank
has no temperature tracking yet, so the hop alone carries the case.
"""
import json
from pathlib import Path

from .case_table import case_table
from .runner import cocotb_run

ROOT = Path(__file__).resolve().parents[1]
FREF = 244.0625e6       # mid reference range: the range's ends are the oscillator's rows
RATE_C_PER_US = 5.0     # thousands of times a die's fastest swing: the harder case


def ratios(blocks, f_t, temp_c):
    """(temps, ratios) in rising temperature, or None when an end holds no oscillation."""
    if any(v is None for v in f_t.values()):
        return None
    f_fit = float(blocks.f(8, 512, blocks.vref, 3))
    pts = {float(t): v / f_fit for t, v in f_t.items()}
    pts.setdefault(float(temp_c), 1.0)
    temps = sorted(pts)
    return temps, [pts[t] for t in temps]


def names(temps):
    return [f"drift_from_{t:+.0f}C" for t in (temps[0], temps[-1])]


def run(blocks, t_start, temp_c, f_t, work):
    """Both cases around this corner's fit: (drift entry of the table, {case: result}), or None
    when an end of the range holds no oscillation."""
    pts = ratios(blocks, f_t, temp_c)
    if pts is None:
        return None
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    data = case_table(blocks, t_start, temp_c, "model/drift.py, this run's fit")
    data["drift"] = dict(temps=pts[0], ratios=pts[1], rate_c_per_us=RATE_C_PER_US, fref=FREF)
    (work / "table.json").write_text(json.dumps(data))
    results = work / "cases.json"
    want = names(pts[0])
    env = {"WINKLOCK_RTL_RESULTS": str(results), "WINKLOCK_RTL_DATA": str(work / "table.json"),
           "WINKLOCK_RTL_ONLY": ",".join(want)}
    res = cocotb_run([ROOT / "tb" / "pll_ctrl_harness.sv", ROOT / "rtl" / "pll_ctrl.sv"],
                     "pll_ctrl_harness", "pll_ctrl_cases", work, env, results)
    if set(res) != set(want):
        raise RuntimeError(f"drift: cases {sorted(set(want) - set(res))} gave no result")
    return data["drift"], res
