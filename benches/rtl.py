#!/usr/bin/env python3
"""Bench `rtl`: the logic's self-checking bench and its reset test (no corners: digital, run once).

    python3 benches/rtl.py [WORK]      WORK defaults to $SIGNOFF_DIR, else build/rtl

1. The Icarus reset test of the whole top (tb/pll_ctrl_reset_tb.sv): unknown_outputs is the number
   of output ports seen X or Z after reset is asserted.
2. The cases of tb/pll_ctrl_cases.py under cocotb (Icarus): the logic's loops closed around the loop
   model with the typical fit of tests/cases/model_typ.json. A case that misses stays listed.

Prints failures (missed cases plus failed reset-test checks), no_band_flagged (1 when both no-band
cases raised `fail`) and unknown_outputs. Exits non-zero when a simulation does not run or its
results cannot be read.
"""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pll_ctrl.sv"


def say(msg):
    print(f"# {msg}", flush=True)


def reset_test(work):
    vvp = work / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "pll_ctrl_reset_tb",
                            str(ROOT / "tb" / "pll_ctrl_reset_tb.sv"), str(RTL)],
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


def cases(work):
    from cocotb_tools.runner import get_runner
    results = work / "cases.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "tb" / "pll_ctrl_harness.sv", RTL], hdl_toplevel="pll_ctrl_harness",
                 build_dir=work / "cases_build", always=True, log_file=work / "cases_build.log")
    for p in (str(ROOT), str(ROOT / "tb")):            # the runner hands sys.path to the simulator
        if p not in sys.path:
            sys.path.insert(0, p)
    env = {"WINKLOCK_RTL_RESULTS": str(results)}
    for k in ("WINKLOCK_RTL_ONLY", "WINKLOCK_RTL_TRACE"):     # a subset or a trace, while designing
        if os.environ.get(k):
            env[k] = os.environ[k]
    runner.test(test_module="pll_ctrl_cases", hdl_toplevel="pll_ctrl_harness",
                build_dir=work / "cases_build", test_dir=work, extra_env=env,
                results_xml=str(work / "cases_results.xml"), log_file=work / "cases_run.log")
    if not results.exists():
        raise RuntimeError(f"the cases wrote no results: see {work / 'cases_run.log'}")
    return json.loads(results.read_text())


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
