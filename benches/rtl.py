#!/usr/bin/env python3
"""Bench `rtl` (no corners: the logic is digital and runs once).

    python3 benches/rtl.py [WORK]      WORK defaults to $SIGNOFF_DIR, else build/rtl
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
RTL = ROOT / "rtl" / "files.f"


def say(msg):
    print(f"# {msg}", flush=True)


def reset_test(work):
    vvp = work / "reset_tb.vvp"
    from model.runner import sources_of
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "pll_ctrl_reset_tb",
                            str(ROOT / "tb" / "pll_ctrl_reset_tb.sv"), *map(str, sources_of([RTL]))],
                           capture_output=True, text=True)
    if build.returncode != 0 or not vvp.exists():
        raise RuntimeError(f"reset test does not build: {build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    (work / "reset_tb.log").write_text(run.stdout + run.stderr)
    checks = re.findall(r"^CHECK (\S+) (pass|fail)$", run.stdout, re.M)
    m = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or m is None or len(checks) < 9:
        raise RuntimeError(f"reset test did not finish: see {work / 'reset_tb.log'}")
    for name, res in checks:
        say(f"reset test {name}: {res}")
    return int(m.group(1)), sum(1 for _, r in checks if r == "fail")


def cases(work, data=None, only=None):
    """The cases around a model table: the committed typical one, or `data` (another corner's)."""
    from model.runner import cocotb_run
    results = work / "cases.json"
    env = {"WINKLOCK_RTL_RESULTS": str(results)}
    if data:
        env["WINKLOCK_RTL_DATA"] = str(data)
    only = only or os.environ.get("WINKLOCK_RTL_ONLY")          # a subset, while designing
    if only:
        env["WINKLOCK_RTL_ONLY"] = only
    if os.environ.get("WINKLOCK_RTL_TRACE"):
        env["WINKLOCK_RTL_TRACE"] = os.environ["WINKLOCK_RTL_TRACE"]
    return cocotb_run([ROOT / "tb" / "pll_ctrl_harness.sv", RTL], "pll_ctrl_harness", "pll_ctrl_cases",
                      work, env, results)


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl"))
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    try:
        unknown, reset_fails = reset_test(work)
        res = cases(work)
    except Exception as exc:                           # every failure is a failed bench
        say(f"FAILED: {exc}")
        sys.exit(1)
    for name, r in res.items():
        say(f"case {name}: {'pass' if r['ok'] else 'MISS'}: {r['words']}")
    misses = [n for n, r in res.items() if not r["ok"]]
    if misses:
        say("missed cases: " + ", ".join(misses))
    no_band = [r for n, r in res.items() if n.startswith("no_band")]
    flagged = int(len(no_band) == 2 and all(r["fail_flag"] for r in no_band))
    say(f"{len(res)} cases with the model's typical fit (tests/cases/model_typ.json); "
        f"wall time {time.time() - t0:.0f} s")
    print(f"failures = {len(misses) + reset_fails}")
    print(f"no_band_flagged = {flagged}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
