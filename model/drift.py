"""Drift case: lock at one end of the temperature range, ramp to the other end and back, with the
real logic under cocotb (tb/pll_ctrl_cases.py's drift cases) and its in-lock hop.

f at fixed codes is the fit's table times a ratio r(T), straight between the model's own decks:
osc_drift.sp at -40 C, the corner's temperature and 125 C (r = 1 at the corner's temperature),
each at band 8, fine 512, ptrim 3, vp = vref, and applied to every code and band alike. The tank's
temperature varactor on vtc acts in those decks; the in-lock hop is the backstop where the drift
left at fixed codes passes the fine range's margin.
"""
import json

import numpy as np
from pathlib import Path

from .case_table import case_table
from .runner import cocotb_run

ROOT = Path(__file__).resolve().parents[1]
FREF = 244.0625e6       # mid reference range: the range's ends are the oscillator's rows
RATE_C_PER_US = 5.0     # thousands of times a die's fastest swing: the harder case


def ratios(blocks, f_t, temp_c):
    """(temps, ratios) in rising temperature, or None when a temperature holds no oscillation;
    f_t holds {temp: {fine: Hz}} at band 8, the corner's own temperature among them, and fine 512
    sets the ratio."""
    if any(v is None or v.get(512) is None for v in f_t.values()):
        return None
    f_own = f_t[float(temp_c)][512]
    temps = sorted(map(float, f_t))
    return temps, [f_t[t][512] / f_own for t in temps]


def fixed_steps(blocks, f_t, temp_c):
    """The drift at fixed codes in band steps, peak to peak over -40 C, the corner's temperature
    and 125 C (f_t: {temp: {fine: Hz}} at band 8 from osc_drift.sp), at each fine code: (temps,
    {fine: (steps, [f at each temp], band step)}), the band step f(9) - f(8) of this corner's table
    at that fine code; None where a temperature holds no oscillation."""
    temps = sorted(map(float, f_t))
    out = {}
    for k in sorted(next(iter(f_t.values()))):
        fs = [f_t[t][k] for t in temps]
        if any(v is None for v in fs):
            return None
        step = float(blocks.f_vref(9, k) - blocks.f_vref(8, k))
        out[k] = (float(np.ptp(np.array(fs) - np.mean(fs))) / step, fs, step)
    return temps, out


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
    res = cocotb_run([ROOT / "tb" / "pll_ctrl_harness.sv", ROOT / "rtl" / "files.f"],
                     "pll_ctrl_harness", "pll_ctrl_cases", work, env, results)
    if set(res) != set(want):
        raise RuntimeError(f"drift: cases {sorted(set(want) - set(res))} gave no result")
    return data["drift"], res
