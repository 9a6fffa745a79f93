#!/usr/bin/env python3
"""Bench pfd of wink-lock: rows static_phase and ref_spur (a command bench; see signoff/bench_pfd.toml)."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(os.environ.get("SIGNOFF_DIR", "."))
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
SAMPLE = os.environ.get("SIGNOFF_SEED", "")     # a mismatch sample's seed; empty in a nominal run

FREF = 250e6
T = 1 / FREF
T0 = 2.5e-9                        # first reference edge (source start), after the divider's reset
# the clock source's first edge, from the paths' delays at 27 C (edge bench: fdiv 34 ps later than ref
# at slow, 22 ps earlier at fast, when placed as at typ); later edges are placed from the measured skew
GUESS = {"ss": -0.119e-9, "ff": -0.063e-9}.get(os.environ.get("SIGNOFF_PROCESS", "tt"), -0.085e-9)
TCK0 = T0 + 25e-12 + GUESS - 15e-12 - T / 2
WIDTH, WIDTH_SAMPLE = 0.6e-12, 1.2e-12   # the flip's bracket: a nominal run's, a mismatch sample's
N_SAR = 8                          # at most this many edges to find it
READ = 2.5e-9                      # decisions read this long after their reference edge
N_HOLD = 3                         # nominal: edges held at the flip; vp read over the last 2 cycles
SPUR_CYCLES = 2
# decisions this close across the flip (0 above a 1) are within the run's timing noise: the flip is
# taken midway
OVERLAP = 0.5e-12
# trtol 2: at the default the kit flops' reset is timed tens of ps off and the pump's charge 10 % low
OPTIONS, MAXSTEP = "trtol=2", "50p"
# a sample's flip: at the default it read 0.7-1.2 ps off runs at 10 ps steps and trtol 1 (typ,
# samples 1 and 14); at trtol 3 within its bracket
OPTIONS_SAMPLE, MAXSTEP_SAMPLE = "trtol=3", "100p"
MIN_SWING_V = 0.3                  # Kvp deck: below this differential swing the oscillator is not running

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|failed!|Unable to open|interrupted due to error", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
# What a Kvp deck prints when the oscillator does not run: no zero crossing of vd for the period
# measures, and the frequencies computed from them cannot be evaluated.
NO_CROSSING = re.compile(r"^\s*(meas tran \w+ when vd=0 .* failed!|Error: measure\s+\w+\s+when\(WHEN\) : out "
                         r"of interval|Error: argument out of range for divide|in term: .*|Error: Can't "
                         r"evaluate .*|Error: RHS .* invalid)\s*$", re.M)


def fail(message):
    print(f"pfd bench: {message}", file=sys.stderr)
    sys.exit(1)


def ngspice(name, deck, fields=None, crossings_may_fail=False):
    """Run a deck of the project under this corner's header and cells, its @FIELD@s filled; return
    its name = value lines. crossings_may_fail: a `meas ... when vd=0` that finds no crossing is no
    error (the Kvp deck: an oscillator that does not run has none; its swing figures then tell)."""
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    for key, value in (fields or {}).items():
        body = body.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z0-9_]+@", body):
        fail(f"{deck}: a field is left unfilled: {re.search(r'@[A-Z0-9_]+@', body)[0]}")
    path = RUN / f"{name}.sp"
    path.write_text(f"* {name}\n.include {HEADER}\n.include {NETLIST}\n{body}")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=RUN, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (RUN / f"{name}.log").write_text(log)
    judged = log
    if crossings_may_fail:
        swings = [float(v) for v in re.findall(r"(?m)^swing_(?:lo|hi)\s*=\s*(\S+)", log)]
        if len(swings) == 2 and max(swings) < MIN_SWING_V:   # not oscillating: no crossings
            judged = NO_CROSSING.sub("", log)
    if done.returncode or ERROR.search(judged):
        fail(f"ngspice failed in {name}: {ERROR.search(judged)[0] if ERROR.search(judged) else done.returncode}; see {name}.log")
    if (RUN / "pfd.dat").exists():
        (RUN / "pfd.dat").rename(RUN / f"{name}.dat")
    return {m[1].lower(): float(m[2]) for m in VALUE.finditer(log) if re.fullmatch(r"[-+.\deE]+", m[2])}


def osc_prop():
    """pfd_vp.inc: the osc cell's devices on vp and vref, cut from this run's netlist: every device
    on vp or vref, and every device on a node inside the cell that those reach (the ptrim segments'
    nodes and their kit inverters), up to the cell's other pins."""
    text = re.sub(r"\n\+", " ", Path(NETLIST).read_text())
    cell = re.search(r"(?ims)^\.subckt\s+osc\s+([^\n]*)\n(.*?)^\.ends", text)
    if not cell:
        fail(f"no osc cell in {NETLIST}")
    pins = [p.lower() for p in cell[1].split() if "=" not in p]
    devices = []
    for line in cell[2].split("\n"):
        words = line.split()
        if not words or words[0][0].lower() not in "xcrm":
            continue
        if words[0][0].lower() in "cr":
            nodes = words[1:3]
        else:
            head = [w for w in words[1:] if "=" not in w]
            nodes = head[:-1]
        devices.append((line.strip(), {n.lower() for n in nodes}))
    reached, chosen = {"vp", "vref"}, []
    for _ in range(len(devices)):           # a fixed point within as many passes as devices
        grown = [d for d in devices if d[1] & reached and d not in chosen]
        if not grown:
            break
        chosen += grown
        for _, nodes in grown:
            reached |= {n for n in nodes if n not in pins and n != "0"}
    outside = set().union(*(n for _, n in chosen)) & set(pins) - {"tp", "tn", "vp", "vref", "ptrim0", "ptrim1",
                                                                  "ptrim2", "vdd", "vss"}
    if outside or len(chosen) < 20:
        fail(f"osc's vp section: {len(chosen)} devices, pins {sorted(outside)} outside the varactor's")
    (RUN / "pfd_vp.inc").write_text("* osc_prop: the osc cell's devices on vp and vref, cut from this run's netlist by "
                                    "benches/pfd_bench.py\n.subckt osc_prop tp tn vp vref ptrim0 ptrim1 ptrim2 vdd vss\n"
                                    + "\n".join(line for line, _ in chosen) + "\n.ends osc_prop\n")
    return len(chosen)


def crossings(t, v, level):
    """Times at which v rises through level, interpolated."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def waves(name, names):
    data = np.loadtxt(RUN / f"{name}.dat", skiprows=1)
    return dict(zip(["t"] + names, data.T))


def decisions(w, tr):
    """The bbpd's decision for each reference edge from the output that takes it to the logic (0:
    bb0, for an edge on which clk_dig rises; 1: bb1, for one on which it falls), read 2.5 ns after
    the edge: its retiming flop has taken it by then and holds it past the rising clk_dig edge on
    which the logic samples it."""
    d, out = np.full(len(tr), -1), np.full(len(tr), -1)
    for k, t in enumerate(tr):
        at = T0 + k * T + READ
        if at < w["t"][-1]:
            out[k] = int(np.interp(t + 1e-9, w["t"], w["clk"]) < VDD / 2)
            d[k] = int(np.interp(at, w["t"], w[f"bb{out[k]}"]) > VDD / 2)
    return d, out


def main():
    # a mismatch sample bisects the flip alone: the row with samples, and the flip does not see the pump
    nominal = not SAMPLE
    hold = N_HOLD if nominal else 0
    vecs = ["ref", "div", "clk", "bb0", "bb1", "a"] + (["vp", "vr", "vref"] if nominal else [])
    parts = osc_prop()
    fields = {"PUMP": int(nominal), "T0": f"{T0:.4e}", "TCK0": f"{TCK0:.6e}", "NSARMAX": N_SAR, "NHOLD": hold,
              "WIDTH": f"{WIDTH if nominal else WIDTH_SAMPLE:.2e}", "TAIL": f"{(T if nominal else READ) + 50e-12:.4e}",
              "NMAX": N_SAR + hold, "TSTOP": f"{T0 + (N_SAR + hold + 2) * T:.4e}", "VDD": VDD, "VMID": VDD / 2,
              "VECS": "v(vp) v(xcp.vr) v(vref)" if nominal else "",
              "OPTIONS": OPTIONS if nominal else OPTIONS_SAMPLE, "MAXSTEP": MAXSTEP if nominal else MAXSTEP_SAMPLE}
    counts = ngspice("pfd_sar", "pfd.sp", fields)
    sar, edges = int(counts.get("sar_edges", -1)), int(counts.get("last_edge", -2)) + 1
    if not 0 < sar <= N_SAR or edges != sar + hold:
        fail(f"pfd_sar printed {sar} bisection edges and {edges} in all")
    w = waves("pfd_sar", vecs)
    tr = crossings(w["t"], w["ref"], VDD / 2)[:edges]
    td = crossings(w["t"], w["div"], VDD / 2)[:edges]
    if len(tr) < edges or len(td) < edges or np.any(abs(td - tr) > 0.2e-9):
        fail("reference and divided edges do not pair up")
    skew = td - tr
    d, out = decisions(w, tr)
    latch = np.array([int(np.interp(t + 1.5e-9, w["t"], w["a"]) > VDD / 2) for t in T0 + T * np.arange(edges)])
    # the flip: midway between the largest skew read 0 and the smallest read 1; in the hybrid loop the
    # integral path holds the loop where the arbiter's decisions balance
    s, dd = skew[:sar], d[:sar]
    if np.any(dd < 0):
        fail(f"a bisection edge has no bbpd decision: {dd.tolist()}")
    path_errors = int(np.sum(dd != latch[:sar]))
    zeros, ones = s[dd == 0], s[dd == 1]
    if len(zeros) and len(ones) and zeros.max() < ones.min() + OVERLAP:
        flip, window = (zeros.max() + ones.min()) / 2, ones.min() - zeros.max()
        note = "" if window > 0 else f"note: a 0 at {zeros.max() * 1e12:.3f} ps above a 1 at {ones.min() * 1e12:.3f} ps"
    else:       # no 0 or no 1 inside +-16 ps, or decisions out of order: no flip to report
        flip = window = float("nan")
        note = f"note: no flip within the bisection: skews {np.round(s * 1e12, 3).tolist()} ps, decisions {dd.tolist()}"

    print(f"static_phase_ps = {abs(flip) * 1e12:.3f}")
    print(f"static_phase_signed_ps = {flip * 1e12:.3f}")
    print(f"flip_window_ps = {window * 1e12:.3f}")
    print(f"path_errors = {path_errors}")
    print(f"sar_edges = {sar}")
    print(f"bb0_edges = {int(np.sum(out[:sar] == 0))}")
    print(f"bb1_edges = {int(np.sum(out[:sar] == 1))}")
    print(f"first_skew_ps = {skew[0] * 1e12:.3f}")
    if note:
        print(note)
    if not nominal:
        print(f"note: mismatch sample {SAMPLE}: the spur and the pump (row ref_spur, judged on the corners' "
              f"nominal runs) are not measured here")
        return
    print(f"vp_load_devices = {parts}")

    # ---- held at the flip: vp's ripple (A1 at fref) and the filter's mean voltage, which puts the
    # pump's net charge a cycle at q = (vp - vr) / (R fref); the charge is zero at skew flip - q / Icp ----
    held = np.mean(skew[-SPUR_CYCLES:])
    b = T0 + edges * T
    grid = np.linspace(b - SPUR_CYCLES * T, b, 4096, endpoint=False)
    vp = np.interp(grid, w["t"], w["vp"])
    a1 = 2 * abs(np.mean(vp * np.exp(-2j * np.pi * FREF * grid)))
    vp_off = np.mean(vp - np.interp(grid, w["t"], w["vref"]))
    u = vp - np.interp(grid, w["t"], w["vr"])              # the filter's voltage
    cycles = np.split(u, SPUR_CYCLES)
    settle = np.mean(cycles[-1]) - np.mean(cycles[-2])     # vp's offset still moving this much a cycle

    c = ngspice("pfd_cp", "cp_unit.sp")
    for name in ("icp_ua", "rf_kohm"):
        if not c.get(name, 0) > 0:
            fail(f"cp_unit printed no {name}")
    q = np.mean(u) / (c["rf_kohm"] * 1e3 * FREF)
    zero = held - q / (c["icp_ua"] * 1e-6)
    print(f"held_skew_ps = {held * 1e12:.3f}")
    print(f"vp_offset_mv = {vp_off * 1e3:.3f}")
    print(f"vp_settle_mv = {settle * 1e3:.3f}")
    print(f"net_charge_at_flip_fc = {q * 1e15:.3f}")
    print(f"zero_charge_ps = {zero * 1e12:.3f}")
    print(f"balance_ps = {(flip - zero) * 1e12:.3f}")
    print(f"ripple_a1_mv = {a1 * 1e3:.4f}")

    # spur = 20 log10(Kvp A1 / (2 fref)) (narrow-band FM: beta / 2), Kvp from the running oscillator
    k = ngspice("pfd_kvp", "pfd_kvp.sp", crossings_may_fail=True)
    swing_ok = min(k.get("swing_lo", 0), k.get("swing_hi", 0)) > MIN_SWING_V
    print(f"osc_swing_lo_v = {k.get('swing_lo', float('nan')):.3f}")
    if swing_ok:                # no frequency, gain or spur from an oscillator that does not run
        kvp = k.get("kvp_mhz_per_v", float("nan")) * 1e6
        print(f"kvp_mhz_per_v = {kvp / 1e6:.2f}")
        for name in ("f_lo_ghz", "f_hi_ghz", "f_lo2_ghz"):
            print(f"osc_{name} = {k.get(name, float('nan')):.4f}")
        print(f"spur_dbc = {20 * np.log10(kvp * a1 / (2 * FREF)):.2f}")
    else:   # no figure: the row reads "not measured" at this corner, with this note in the log
        print("note: the oscillator did not run in pfd_kvp (swing below 0.3 V): no Kvp, so no spur figure "
              "at this corner")
    for name in ("icp_ua", "icp_up_ua", "icp_dn_ua", "mismatch_pct", "rf_kohm", "vref_v", "bias_mw"):
        print(f"{name} = {c.get(name, float('nan')):.4g}")


if __name__ == "__main__":
    main()
