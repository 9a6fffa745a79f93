#!/usr/bin/env python3
"""wink-lock: the `model` and `loop` benches (one script, run by signoff at each corner).

    python3 benches/winklock.py model   block decks at this corner, fit, the model's figures
    python3 benches/winklock.py loop    the loop's own fit, then benches/loop_tr.py (the
                                        transistor deck and the comparison with
                                        model.loop.step_response)
    python3 benches/winklock.py trim    the oscillator's and the pump's decks alone, and the
                                        bandwidth at the logic's ptrim table

signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD and
SIGNOFF_TEMP; the decks run in SIGNOFF_DIR. Figures go to stdout as `name = number` (the model's are
model figures, from schematic block decks); every other line avoids that form. Any failed deck,
missing cell or missing measure exits non-zero.
"""
import json
import os
import pickle
import sys
import time
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import drift, fit, linear, loop, noise, wake  # noqa: E402

FREFS = np.linspace(238.125e6, 250e6, 6)      # the reference range, ends included
COLD_CASES = ("cold_238MHz", "cold_250MHz", "cold_offset_plus", "cold_offset_minus")


def say(msg):
    print(f"# {msg}", flush=True)


def fitted_blocks(run_dir):
    env = os.environ
    corner, vdd = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
    blocks, figs = fit.fit_all(run_dir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], corner, vdd,
                               log=say, temp=float(env["SIGNOFF_TEMP"]))
    o = figs["osc"]
    say(f"corner {corner}, {env.get('SIGNOFF_TEMP')} C, schematic block decks:")
    for i, b in enumerate(fit.BANDS):
        say("  band %2d: f(fine 0/512/1023) %s GHz, Kvp(ptrim 3) %.0f MHz/V"
            % (b, " / ".join(f"{x / 1e9:.4f}" for x in o["f_bf"][i]), o["kvp_band"][i] / 1e6))
    say("  Kvp at band 8 (ptrim 0..7, small-signal, settled): %s MHz/V; ptrim shift %s MHz; "
        "fine LSB %.1f kHz" % (" / ".join(f"{k / 1e6:.0f}" for k in o["kvp8"]),
                               " / ".join(f"{s / 1e6:+.2f}" for s in o["shift"]),
                               blocks.fine_lsb() / 1e3))
    say(f"  swing {o['swing']:.3f} Vpp diff, start {o['t_start'] * 1e9:.1f} ns from enable, "
        f"DAC tau {blocks.tau_dac * 1e9:.2f} ns; osc deck {o['sim_ns']:.0f} ns sim in "
        f"{o['wall']:.0f} s ({o['sim_ns'] / o['wall'] * 60:.0f} ns per wall minute)")
    say("  Icp up %s uA, down %s uA (vref -0.15/0/+0.15 V); R %.2f kohm; C on vp %.3f pF; "
        "vref %.3f V" % ("/".join(f"{i * 1e6:.1f}" for i in blocks.icp_up),
                         "/".join(f"{i * 1e6:.1f}" for i in blocks.icp_dn),
                         blocks.r_f / 1e3, blocks.c_f * 1e12, blocks.vref))
    noise_figures(blocks, figs)
    say(f"  divider latency {blocks.t_div * 1e12:.0f} ps; PFD reset pulse "
        f"{blocks.t_rst * 1e12:.0f} ps; coil Rp {blocks.rp_tank:.0f} ohm, Q {blocks.q_tank:.2f}; "
        f"bbpd offset 0 (budget: by symmetry, no deck here)")
    f512 = blocks.f_vref(0, 512)
    sh = ", ".join(f"{int(k)}: {(1 / np.sqrt(1 / f512 ** 2 + v) - f512) / 1e6:+.1f}"
                   for k, v in blocks.fine_shape)
    say(f"  fine curve: band 0's shape measured at codes {sh} MHz from 512 (osc_isf.sp), "
        f"between the fit's 0 / 512 / 1023; local LSB at band 8, fine 0 / 256 / 512 / 768 / "
        f"1023: " + " / ".join(f"{blocks.fine_lsb(8, k) / 1e3:.0f}" for k in (1, 256, 512, 768, 1022))
        + " kHz")
    say("  drift decks (band 8, ptrim 3, vp = vref, fine 0 / 512 / 1023): " + ", ".join(
        f"{t:.0f} C " + " / ".join("no oscillation held" if v[k] is None else f"{v[k] / 1e9:.4f}"
                                   for k in (0, 512, 1023)) + " GHz"
        for t, v in figs["drift"].items()))
    fixed_figure(blocks, figs)
    with open(Path(run_dir) / "blocks.pkl", "wb") as fh:
        pickle.dump((blocks, figs["osc"]["t_start"], figs["drift"]), fh)
    return blocks, figs


def fixed_figure(blocks, figs):
    """drift_fixed_steps: the tank's drift at codes held from a calibration at one end of the
    range, -40 to 125 C, with vtc; pushing_mhz_per_v at this corner's temperature."""
    worst = []
    for name, case in figs["drift_cases"].items():
        fx = drift.fixed_steps(blocks, case["f"], None)
        if fx is None:
            say(f"drift at fixed codes, {name} code {case['code']}: a temperature holds no "
                f"oscillation: no drift_fixed_steps")
            return
        temps, out = fx
        for k, (steps, fs, step) in out.items():
            say(f"  drift, tail_trim {case['code']} held ({name} calibration), band 8 fine {k}: f at "
                + " / ".join(f"{t:.0f}" for t in temps) + " C " + " / ".join(
                    f"{(v - np.mean(fs)) / 1e6:+.1f}" for v in fs)
                + f" MHz from {np.mean(fs) / 1e9:.4f} GHz; band step {step / 1e6:.1f} MHz: "
                f"{steps:.3f} steps peak to peak")
        w = max(v[0] for v in out.values())
        print(f"drift_fixed_steps_{name} = {w:.4f}")
        worst.append(w)
    say(f"  vtc at this corner {blocks.vtc:.3f} V; its gain {blocks.kvtc / 1e6:.1f} MHz/V "
        f"(osc_isf.sp, band {fit.ISF_BAND})")
    print(f"drift_fixed_steps = {max(worst):.4f}")
    (lo, f_lo), (hi, f_hi) = sorted(figs["push"].items())
    if f_lo is None or f_hi is None:
        say("pushing: a supply holds no oscillation: no pushing_mhz_per_v")
        return
    dv = (hi - lo) * blocks.vdd
    say(f"  pushing, band 8 fine 512: {f_lo / 1e9:.5f} / {f_hi / 1e9:.5f} GHz at "
        f"{lo * blocks.vdd:.3f} / {hi * blocks.vdd:.3f} V")
    print(f"pushing_mhz_per_v = {(f_hi - f_lo) / dv / 1e6:.2f}")


def noise_figures(blocks, figs):
    i = figs["isf"]
    say(f"  oscillator noise at band {fit.ISF_BAND} (the bank's lowest: every bank switch in), fine "
        f"512, ptrim 3: {i['f_isf'] / 1e9:.4f} GHz, swing {i['swing_isf']:.3f} Vpp diff, run "
        f"level vg {i['vg_run']:.3f} V; ISF of tp from {len(i['x'])} kicks of "
        f"{fit.Q_KICK * 1e15:.0f} fC: rms {i['h_rms'] * 1e-12:.3f} rad/pC, dc "
        f"{i['h_dc'] * 1e-12:+.3f} rad/pC, widest phase gap between kicks "
        f"{i['gap'] / (2 * np.pi):.2f} cycle")
    on = figs["osc_noise"]
    say(f"  core white noise as phase rate {on['s_white']:.0f} rad^2/s^2/Hz (mean of "
        f"{len(on['s_white_pts'])} bias points, {on['s_white_pts'].min():.0f}-"
        f"{on['s_white_pts'].max():.0f}); df/dvg {blocks.dfdvg / 1e6:.1f} MHz/V; df/dI of the "
        f"source node {blocks.dfdit / 1e9:.3f} MHz/mA; source-node current noise "
        f"{np.sqrt(np.interp(1e5, blocks.f_tail, blocks.s_tail)) * 1e12:.2f} / "
        f"{np.sqrt(np.interp(1e7, blocks.f_tail, blocks.s_tail)) * 1e12:.2f} pA/rtHz at "
        f"100 kHz / 10 MHz; gate bias noise "
        f"{np.sqrt(np.interp(1e5, blocks.f_ctrl, blocks.s_vg)) * 1e9:.1f} nV/rtHz, fine DAC "
        f"drive {np.sqrt(np.interp(1e5, blocks.f_ctrl, blocks.s_vf)) * 1e9:.1f} nV/rtHz at 100 kHz")
    f1 = np.array([1e5, 1e6, 1e7])
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    lf = noise.osc_free(blocks, i["f_isf"], temp_c, f1)
    l1, fom = noise.osc_pn_fom(blocks, i["f_isf"], temp_c)
    lee = noise.leeson_f(blocks, i["f_isf"], temp_c)
    say("  free-running oscillator L(f) at 100 kHz / 1 MHz / 10 MHz: "
        + " / ".join(f"{10 * np.log10(x / 2):.1f}" for x in lf) + " dBc/Hz (an ESTIMATE from the "
        f"ISF and .noise, not a noisy run) at {i['f_isf'] / 1e9:.4f} GHz; core DC power "
        f"{blocks.p_core * 1e3:.2f} mW ({blocks.p_core / blocks.vdd * 1e3:.2f} mA from the coil's "
        f"centre tap), FoM {fom:.1f} dB; Leeson's form with the coil's Q {blocks.q_tank:.2f}, Rp "
        f"{blocks.rp_tank:.0f} ohm and the swing {blocks.swing_isf:.3f} Vpp would need F = "
        f"{lee:.2f} at 1 MHz")
    wsl = lf[1]                                   # S_phi at 1 MHz, f1[1]
    white = on["s_white"] / (2 * np.pi * 1e6) ** 2
    say(f"  at 1 MHz: white part (ISF-weighted .noise) F = "
        f"{noise.leeson_f(blocks, i['f_isf'], temp_c, s_phi=white):.2f}, slow part (source node "
        f"through df/dI) F = {noise.leeson_f(blocks, i['f_isf'], temp_c, s_phi=wsl - white):.2f}")
    print(f"osc_pn_1mhz_dbc = {l1:.2f}")
    print(f"osc_fom_dbc = {fom:.2f}")
    print(f"osc_leeson_f = {lee:.3f}")
    say("  edge noise per edge: " + ", ".join(f"{g} {noise.edge_rms(blocks, g) * 1e15:.0f} fs"
                                            for g in ("ref_in", "divider", "arbiter"))
        + " (arbiter: one input side); stages (fs): " + " ".join(
            f"{k} {noise.stage_rms(v) * 1e15:.0f}" for k, v in blocks.edges.items()))
    say("  inverters, NANDs and div_buf: the stage's .noise at its crossing over its slew "
        "(edge_noise.sp, a bound); latches: ISF from kicks on the running chain with .noise at "
        "the edge's bias points")
    for k, v in blocks.edges.items():
        i = v.get("isf")
        if i is None:
            continue
        g = ", ".join(f"{n} {np.abs(gg).max() * 1e-3:.2f}" for n, (_, gg) in i["g"].items())
        if "same_as" in v:
            say(f"  latch {k}: as {v['same_as']}")
            continue
        g = ", ".join(f"{n} {np.abs(gg).max() * 1e-3:.2f}" for n, (_, gg) in i["g"].items())
        moved = (f"; its clock edges moved {i['input_moved'] * 1e15:.1f} fs rms (subtracted)"
                 if "input_moved" in i else "")
        say(f"  latch {k}: delay {i['delay'] * 1e12:.1f} ps, {i['n_kicks']} kicks, window "
            f"{i['window'][0] * 1e12:.0f} to {i['window'][1] * 1e12:+.0f} ps from its edge; "
            f"peak |ISF| by node (ps/fC) {g}; before the window {i['outer'] / i['peak'] * 100:.1f}"
            f" %, on the next edge {i['next'] / i['peak'] * 100:.1f} % of the peak; unkicked "
            f"edges after the kicks {i['floor'] * 1e15:.1f} fs rms{moved}; white "
            f"{np.sqrt(v['var_w']) * 1e15:.1f} fs, with the slow part "
            f"{noise.stage_rms(v) * 1e15:.1f} fs an edge")
    say(f"  arbiter's own input noise with its inputs' raw edge noise: "
        f"{noise.arbiter_own_fs(blocks):.0f} fs rms")
    if noise.has_pfd(blocks):
        f3 = np.array([1e5, 1e6, 1e7])
        say(f"  PFD (pfd_noise.sp, pulses at the reset width, zero skew): the pulse edges on upb "
            f"and dn {noise.edge_rms(blocks, 'pfd') * 1e15:.0f} fs rms a cycle over "
            f"{sum(st['group'] == 'pfd' for st in blocks.edges.values())} stage crossings; as the "
            f"pump's output current noise " + " / ".join(
                f"{np.sqrt(x) * 1e12:.2f}" for x in noise.pump_current_psd(blocks, 250e6, f3))
            + " pA/rtHz at 100 kHz / 1 MHz / 10 MHz (250 MHz)")


def drift_figures(blocks, figs, run_dir, temp_c):
    t0 = time.time()
    out = drift.run(blocks, figs["osc"]["t_start"], temp_c, figs["drift"], Path(run_dir) / "drift")
    if out is None:
        say("drift case: not run, the oscillator holds no swing at one end in osc_drift.sp (no figure)")
        return
    dr, res = out
    pts = ", ".join(f"{t:.0f} C x{r:.4f}" for t, r in zip(dr["temps"], dr["ratios"]))
    f0 = blocks.n_div * dr["fref"]
    slope = (dr["ratios"][-1] - dr["ratios"][0]) / (dr["temps"][-1] - dr["temps"][0]) * f0
    say(f"drift case (model; the tank's vtc varactor in the drift decks, the in-lock hop as its "
        f"backstop): f at fixed codes {pts} of the fit (band 8, fine 512, ptrim 3, vp = vref, "
        f"applied to every code); fref {dr['fref'] / 1e6:.4f} MHz; ramp {dr['rate_c_per_us']:.1f} "
        f"C/us ({slope * dr['rate_c_per_us'] / 1e6:+.2f} MHz/us at fixed codes), far faster than a "
        f"real die's; {len(res)} cases on rtl/files.f (cocotb, Icarus) in {time.time() - t0:.1f} s")
    for name, r in res.items():
        say(f"  {name}: {'pass' if r['ok'] else 'MISS'}: {r['words']}")
    if any(r.get("drops") is None or r.get("e_max_ps") is None for r in res.values()):
        say("drift case: a case never locked at its start, so no ramp ran: no drift figure")
        return
    print(f"drift_lock_drops = {sum(r['drops'] for r in res.values())}")
    print(f"drift_phase_ps = {max(r['e_max_ps'] for r in res.values()):.2f}")
    print(f"drift_hops = {sum(r['hops'] for r in res.values())}")


def model_figures(blocks, t_start, run_dir, temp_c):
    # describing gain: the arbiter-input jitter each operating point predicts for itself
    table = linear.logic_table()
    sig8 = noise.arbiter_sigma(blocks, 8, table[8], 250e6, temp_c)
    say(f"the logic's ptrim table (rtl/pll_ctrl.sv PTRIM_RESET, bands 0..15): {table}; for "
        f"{linear.BW_TARGET / 1e6:.1f} MHz this fit alone would take "
        f"{linear.ptrim_table(blocks, 250e6, sig8)}")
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
        f"{k} {v:.0f}{' (budget)' if k in noise.budget_terms(blocks) else ''}" for k, v in worst[8].items()))
    for name, v in worst[8].items():
        print(f"# rj term {name}: {v:.1f} fs{' (budget, not simulated)' if name in noise.budget_terms(blocks) else ''}")
    say(f"  tail, regulator and vtc share the bias cell's PTAT unit and are added as independent; "
        f"added in amplitude instead (fully correlated) they would give "
        f"{noise.correlated_bound(worst[8]) / 1e3:.4f} ps at this point")
    fref_w, band_w, k_w, p_w, sig_w = worst[:5]
    with_ref, ref_fs = noise.jitter_with_reference(blocks, band_w, p_w, fref_w, sig_w, temp_c, k_w)
    say(f"with a reference of the stated 250 MHz crystal-oscillator profile (model/noise.py "
        f"XO_PROFILE; the datasheet's second figure, not the row's): {with_ref / 1e3:.3f} ps rms at "
        f"the worst point (reference term {ref_fs:.0f} fs)")
    say("  sources: oscillator from osc_isf.sp (ISF) and osc_cyc_noise.sp (.noise at the "
        "cycle's bias points); tail from the same deck's source-node current through osc_isf.sp's "
        "df/dI; regulator and fine DAC from osc_vg_noise.sp (.noise) through "
        "df/dvg and the fitted fine curve; pump+R+vref from cp_noise.sp (.noise); sigma-delta "
        "from its equation; vtc from osc_vg_noise.sp (.noise) through osc_isf.sp's df/dvtc; pfd "
        "from pfd_noise.sp (.noise of each stage on the pulse path at its crossing, over the "
        "slew in its own transient) through the proportional path")

    jobs = wake.cases(blocks, [FREFS[0], FREFS[-1]], table, t_start, sig8)
    t0 = time.time()
    res = loop.run_logic(blocks, jobs, Path(run_dir) / "logic")
    say(f"wake: {len(jobs)} cases on rtl/files.f (cocotb, Icarus) in {time.time() - t0:.1f} s")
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
    cold_us = cold_start(blocks, t_start, run_dir, temp_c)
    say("figures: model, from schematic block decks at this corner")
    print(f"bw_min_mhz = {min(r[5] for r in rows) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(r[5] for r in rows) / 1e6:.3f}")
    print(f"peaking_db = {max(r[6] for r in rows):.3f}")
    print(f"rj_ps = {worst[7] / 1e3:.4f}")
    print(f"wake_ns = {wake_ns:.1f}")
    if cold_us is not None:
        print(f"cold_lock_us = {cold_us:.3f}")


def cold_start(blocks, t_start, run_dir, temp_c):
    """The logic's cold-start cases (tb/pll_ctrl_cases.py) around this corner's fit, from bias
    enable: the RTL run gives the time from reset's release to lock and its first osc_en (its
    per-cycle trace); model/wake.py adds the fast-start wait that the run's first osc_en lacks."""
    sys.path.insert(0, str(ROOT / "benches"))
    import rtl
    from model.case_table import case_table
    work = Path(run_dir) / "cold"
    work.mkdir(exist_ok=True)
    table = work / "table.json"
    table.write_text(json.dumps(case_table(blocks, t_start, temp_c, "benches/winklock.py, this run's fit")))
    t0 = time.time()
    trace = os.environ.get("WINKLOCK_RTL_TRACE")
    os.environ["WINKLOCK_RTL_TRACE"] = "1"          # the first osc_en, from each case's trace
    try:
        res = rtl.cases(work, data=table, only=",".join(COLD_CASES))
    finally:
        if trace is None:
            del os.environ["WINKLOCK_RTL_TRACE"]
        else:
            os.environ["WINKLOCK_RTL_TRACE"] = trace
    say(f"cold start: {len(res)} cases of the logic's bench around this corner's fit (cocotb, "
        f"Icarus) in {time.time() - t0:.1f} s")
    if set(res) != set(COLD_CASES):
        raise RuntimeError(f"cold start: cases {sorted(set(COLD_CASES) - set(res))} gave no result")
    en = {}
    for name in COLD_CASES:
        hist = json.loads((work / f"trace_{name}.json").read_text())["hist"]
        c1 = next((h["c"] for h in hist if h["osc_en"]), None)
        if c1 is None:
            raise RuntimeError(f"cold start: {name} never raised osc_en")
        en[name] = c1 * wake.T_CLK_DIG
        say(f"  {name}: {res[name]['words']}; first osc_en {en[name] * 1e6:.3f} us after reset")
    say(f"  the fast start: bias's fst high for at most {wake.T_FST_BIAS * 1e6:.1f} us after its "
        f"enable, the logic's first osc_en {wake.T_FST_CYCLES} clk_dig cycles after reset; the "
        f"figure counts from both at once and adds whatever of {wake.cold_wait() * 1e6:.2f} us "
        f"the RTL run's first osc_en lacks (+{max(0.0, wake.cold_wait() - min(en.values())) * 1e6:.3f} us)")
    failed = [n for n in COLD_CASES if res[n]["fail_flag"]]
    if failed:
        say(f"cold start: {', '.join(failed)} raised fail (no band holds the target): no cold-lock "
            f"time, so cold_lock_us is not printed")
        return None
    missed = [n for n in COLD_CASES if res[n]["t_within_us"] is None]
    if missed:
        end = max(wake.cold_lock_time(res[n]["t_end_us"] * 1e-6, en[n]) for n in missed) * 1e6
        say(f"cold start: {', '.join(missed)} did not stay within 5 ps up to the case's end: "
            f"cold_lock_us is that end with the wait, {end:.2f} us, a lower bound")
        return end
    return max(wake.cold_lock_time(res[n]["t_within_us"] * 1e-6, en[n]) for n in COLD_CASES) * 1e6


def trim_figures(run_dir):
    """bw_min_mhz, bw_max_mhz and peaking_db at the logic's ptrim table, from the oscillator's and
    the pump's decks alone at this corner, supply and temperature."""
    env = os.environ
    vdd = float(env["SIGNOFF_VDD"])
    blocks, figs = fit.fit_trim(run_dir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                env["SIGNOFF_CORNER"], vdd, log=say)
    table = linear.logic_table()
    icp = 0.5 * sum(blocks.icp(blocks.vref))
    say(f"corner {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, {env.get('SIGNOFF_TEMP')} C, "
        f"schematic block decks (osc_f.sp, cp_noise.sp's operating point, cp_i.sp):")
    for i, b in enumerate(fit.BANDS):
        say("  band %2d: f(fine 0/512/1023) %s GHz, Kvp(ptrim 3) %.0f MHz/V"
            % (b, " / ".join(f"{x / 1e9:.4f}" for x in figs["osc"]["f_bf"][i]),
               blocks.kvp_band[i] / 1e6))
    say("  Kvp at band 8 (ptrim 0..7, small-signal, settled): "
        + " / ".join(f"{k / 1e6:.0f}" for k in blocks.kvp8)
        + f" MHz/V; Icp at vref {icp * 1e6:.1f} uA, R {blocks.r_f / 1e3:.2f} kohm, Icp R "
        f"{icp * blocks.r_f:.3f} V, C on vp {blocks.c_f * 1e12:.3f} pF, vref {blocks.vref:.3f} V")
    say(f"the logic's ptrim table (rtl/pll_ctrl.sv PTRIM_RESET, bands 0..15): {table}")
    rows = []
    for fref, band, k in linear.locking_points(blocks, FREFS, table):
        p = table[band]
        rows.append((fref, band, k, p) + linear.bw_bounds(blocks, band, p, fref, fine=k))
        say(f"  fref {fref / 1e6:8.3f} MHz band {band:2d} fine {k:6.1f} ptrim {p}: Kvp "
            f"{blocks.kvp(band, p) / 1e6:.0f} MHz/V, bw {rows[-1][4] / 1e6:.2f} (integral off) / "
            f"{rows[-1][5] / 1e6:.2f} MHz (integral at {linear.SIGMA_FLOOR * 1e12:.1f} ps), "
            f"peaking {rows[-1][6]:.2f} dB")
    if not rows:
        raise RuntimeError("no band reaches the reference range inside its fine range")
    # the circuit's own small-signal Kvp where the rows lie highest and lowest, in the IP's state
    # at the code that the logic's search keeps; those bands' rows again with it
    top, low = max(rows, key=lambda r: r[5]), min(rows, key=lambda r: r[4])
    pairs = sorted({(top[1], top[3]), (low[1], low[3])})
    kvp_c, kept, chk = fit.fit_check(figs["run"], vdd, pairs, gamma=blocks.gamma)
    say(f"check deck (osc_f.sp: the run state's window, standby, the IP's start, the logic's "
        f"tail_trim search, then -+{fit.DVS * 1e3:.0f} mV on vp held {fit.T_HOLD * 1e9:.1f} ns "
        f"at fine 512): kept code {kept} (reads " + ", ".join(
            f"{c}: {'high' if h > 0.5 else 'low'}" for _, c, h in chk["reads"])
        + f"), the fit's code {figs['run'].tail}; {chk['t_end'] * 1e9:.0f} ns in {chk['wall']:.0f} s")
    gaps = {}
    for (b, p), kc in kvp_c.items():
        gaps[(b, p)] = blocks.kvp(b, p) / kc - 1
        say(f"  band {b:2d} ptrim {p}: circuit Kvp {kc / 1e6:.1f} MHz/V, the fit's "
            f"{blocks.kvp(b, p) / 1e6:.1f} ({gaps[(b, p)] * 100:+.1f} %)")
        for fref, band, k, pp, *_ in [r for r in rows if (r[1], r[3]) == (b, p)]:
            rows.append((fref, band, k, pp) + linear.bw_bounds(blocks, band, pp, fref, fine=k,
                                                                kvp=kc))
            say(f"    fref {fref / 1e6:8.3f} MHz fine {k:6.1f} at the circuit's Kvp: bw "
                f"{rows[-1][4] / 1e6:.2f} / {rows[-1][5] / 1e6:.2f} MHz, peaking {rows[-1][6]:.2f} dB")
    with open(Path(run_dir) / "trim_blocks.pkl", "wb") as fh:
        pickle.dump(blocks, fh)
    say("figures: model, from schematic block decks at this corner, supply and temperature; "
        "kvp_gap_pct the fit's Kvp against the check deck's (schematic)")
    print(f"bw_min_mhz = {min(r[4] for r in rows) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(r[5] for r in rows) / 1e6:.3f}")
    print(f"peaking_db = {max(r[6] for r in rows):.3f}")
    print(f"kvp_gap_pct = {max(gaps.values(), key=abs) * 100:.2f}")
    print(f"tail_kept_code = {kept}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "model"
    if mode not in ("model", "loop", "trim"):
        sys.exit(f"usage: {sys.argv[0]} model|loop|trim")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    t0 = time.time()
    try:
        if mode == "model":
            blocks, figs = fitted_blocks(run_dir)
            drift_figures(blocks, figs, run_dir, temp_c)
            model_figures(blocks, figs["osc"]["t_start"], run_dir, temp_c)
        elif mode == "trim":
            trim_figures(run_dir)
        else:                                # the loop's own fit: what its runs and model use
            sys.path.insert(0, str(ROOT / "benches"))
            import loop_tr
            loop_tr.main(loop_tr.fitted(run_dir), run_dir, loop.step_response)
    except Exception as exc:                             # every failure is a failed bench
        traceback.print_exc(file=sys.stderr)
        say(f"FAILED: {exc}")
        sys.exit(1)
    say(f"bench {mode} wall time {time.time() - t0:.0f} s")


if __name__ == "__main__":
    main()
