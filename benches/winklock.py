#!/usr/bin/env python3
"""wink-lock: the `model` and `loop` benches (one script, run by signoff at each corner).

    python3 benches/winklock.py model   block decks at this corner, fit, the model's figures
    python3 benches/winklock.py loop    the same fit, then benches/loop_tr.py (the transistor
                                        deck and the comparison with model.loop.step_response)

signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD and
SIGNOFF_TEMP; the decks run in SIGNOFF_DIR. Figures go to stdout as `name = number` (the model's are
model figures, from schematic block decks); every other line avoids that form. Any failed deck,
missing cell or missing measure exits non-zero.
"""
import os
import pickle
import sys
import time
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit, linear, loop, noise, wake  # noqa: E402

FREFS = np.linspace(238.125e6, 250e6, 6)      # the reference range, ends included


def say(msg):
    print(f"# {msg}", flush=True)


def fitted_blocks(run_dir):
    env = os.environ
    corner, vdd = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
    blocks, figs = fit.fit_all(run_dir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], corner, vdd,
                               log=say)
    o = figs["osc"]
    say(f"corner {corner}, {env.get('SIGNOFF_TEMP')} C, schematic block decks:")
    for i, b in enumerate(fit.BANDS):
        say("  band %2d: f(fine 0/512/1023) %s GHz, Kvp(ptrim 3) %.0f MHz/V"
            % (b, " / ".join(f"{x / 1e9:.4f}" for x in o["f_bf"][i]), o["kvp_band"][i] / 1e6))
    say("  Kvp at band 8 (ptrim 0/3/7): %s MHz/V; ptrim shift %s MHz; fine LSB %.1f kHz"
        % (" / ".join(f"{k / 1e6:.0f}" for k in o["kvp8"]),
           " / ".join(f"{s / 1e6:+.2f}" for s in o["shift"]), blocks.fine_lsb() / 1e3))
    say(f"  swing {o['swing']:.3f} Vpp diff, start {o['t_start'] * 1e9:.1f} ns from enable, "
        f"DAC tau {blocks.tau_dac * 1e9:.2f} ns; osc deck {o['sim_ns']:.0f} ns sim in "
        f"{o['wall']:.0f} s ({o['sim_ns'] / o['wall'] * 60:.0f} ns per wall minute)")
    say("  Icp up %s uA, down %s uA (vref -0.15/0/+0.15 V); R %.2f kohm; C on vp %.3f pF; "
        "vref %.3f V" % ("/".join(f"{i * 1e6:.1f}" for i in blocks.icp_up),
                         "/".join(f"{i * 1e6:.1f}" for i in blocks.icp_dn),
                         blocks.r_f / 1e3, blocks.c_f * 1e12, blocks.vref))
    say(f"  divider latency {blocks.t_div * 1e12:.0f} ps; PFD reset pulse "
        f"{blocks.t_rst * 1e12:.0f} ps; coil Rp {blocks.rp_tank:.0f} ohm, Q {blocks.q_tank:.2f}; "
        f"bbpd offset 0 (budget: by symmetry, no deck here)")
    with open(Path(run_dir) / "blocks.pkl", "wb") as fh:
        pickle.dump((blocks, figs["osc"]["t_start"]), fh)
    return blocks, figs


def model_figures(blocks, t_start, run_dir, temp_c):
    # describing gain: the arbiter-input jitter each operating point predicts for itself
    sig8 = noise.arbiter_sigma(blocks, 8, 3, 250e6, temp_c)
    table = linear.ptrim_table(blocks, 250e6, sig8)
    say(f"ptrim table (bands 0..15, for {linear.BW_TARGET / 1e6:.1f} MHz): {table}")
    rows = []
    for fref, band, k in linear.locking_points(blocks, FREFS, table):
        p = table[band]
        # the integral's step and the sigma-delta's are the fine LSB at the code it locks at
        sig = noise.arbiter_sigma(blocks, band, p, fref, temp_c, fine=k)
        bw, pk = linear.bw_peaking(linear.loop_gain(blocks, band, p, fref, sig, fine=k))
        rj, terms = noise.jitter(blocks, band, p, fref, sig, temp_c, fine=k)
        rows.append((fref, band, k, p, sig, bw, pk, rj, terms))
        if blocks.fine_lsb(band, k) <= 0:
            say(f"  note: at band {band} fine {k:.1f} the three-point fine fit dips (slope "
                f"{blocks.fine_lsb(band, k) / 1e3:.0f} kHz/code): integral gain and sigma-delta "
                f"noise taken as 0 there")
    if not rows:
        raise RuntimeError("no band reaches the reference range inside its fine range")
    for fref, band, k, p, sig, bw, pk, rj, _ in rows:
        say(f"  fref {fref / 1e6:8.3f} MHz band {band:2d} fine {k:6.1f} (LSB "
            f"{blocks.fine_lsb(band, k) / 1e3:.0f} kHz) ptrim {p}: sigma_bb "
            f"{sig * 1e15:.0f} fs, bw {bw / 1e6:.2f} MHz, peaking {pk:.2f} dB, rj {rj:.0f} fs")
    worst = max(rows, key=lambda r: r[7])
    say("rj by source at the worst point (fs; an ESTIMATE, not a noisy run): " + ", ".join(
        f"{k} {v:.0f}{' (budget)' if k in noise.BUDGET_FS else ''}" for k, v in worst[8].items()))
    say(f"  oscillator term: tank loss from coil_q.sp and swing from osc_f.sp (simulated), "
        f"excess noise F = {noise.F_EXCESS} and flicker corner {noise.F_FLICKER3 / 1e3:.0f} kHz "
        f"are budget figures (no ISF deck yet); pump+R+vref from cp_noise.sp (.noise)")

    jobs = wake.cases(blocks, [FREFS[0], FREFS[-1]], table, t_start, sig8)
    t0 = time.time()
    res = loop.run_logic(blocks, jobs, Path(run_dir) / "logic")
    say(f"wake: {len(jobs)} cases on rtl/pll_ctrl.sv (cocotb, Icarus) in {time.time() - t0:.1f} s")
    times = wake.wake_times(jobs, res)
    for name, tw in times.items():
        say(f"  {name}: {'does not stay within 5 ps in the run' if tw is None else f'{tw:.0f} ns'}")
    with open(Path(run_dir) / "wake.pkl", "wb") as fh:
        pickle.dump((jobs, res), fh)
    run_ns = max(j["t0"] + 2 * j["cycles"] / j["fref"] for j in jobs) * 1e9
    wake_ns = max(run_ns if t is None else t for t in times.values())
    if any(t is None for t in times.values()):
        say(f"wake: a case that never stays within 5 ps counts as the run's end, {run_ns:.0f} ns "
            f"(a lower bound on its wake time)")
    say("cold_lock_us not printed: band search is not built yet (not in rtl/pll_ctrl.sv)")
    say("figures: model, from schematic block decks at this corner")
    print(f"bw_min_mhz = {min(r[5] for r in rows) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(r[5] for r in rows) / 1e6:.3f}")
    print(f"peaking_db = {max(r[6] for r in rows):.3f}")
    print(f"rj_ps = {worst[7] / 1e3:.4f}")
    print(f"wake_ns = {wake_ns:.1f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "model"
    if mode not in ("model", "loop"):
        sys.exit(f"usage: {sys.argv[0]} model|loop")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    t0 = time.time()
    try:
        blocks, figs = fitted_blocks(run_dir)
        if mode == "model":
            model_figures(blocks, figs["osc"]["t_start"], run_dir, temp_c)
        else:
            sys.path.insert(0, str(ROOT / "benches"))
            import loop_tr
            loop_tr.main(blocks, run_dir, loop.step_response)
    except Exception as exc:                             # every failure is a failed bench
        traceback.print_exc(file=sys.stderr)
        say(f"FAILED: {exc}")
        sys.exit(1)
    say(f"bench {mode} wall time {time.time() - t0:.0f} s")


if __name__ == "__main__":
    main()
