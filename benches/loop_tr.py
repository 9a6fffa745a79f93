"""wink-lock `loop` bench, transistor part: the loop on transistors and its comparison with the model
(called by benches/winklock.py after the fit at this corner).

One run of the whole transistor loop to settling takes about an hour a corner (about 6 ns of loop
per wall minute on one thread with its some 800 PSP devices at the 2.5 ps step), past the 30-minute
slot, so CI uses the specification's two-run form ("The check"); the full run is `make loop-full`
(WINKLOCK_LOOP_FULL=1). Runs, all on the corner's models and the listed cells:

  run A  transistors (benches/loop_tr.sp): open loop (hold) from power-up at the codes that the
         fitted table gives for N fref; the oscillator's frequency over 8 ns of the open window
         and its drift, the divided edges, the reference receiver's delay.
  runs P transistors, beside run A: the oscillator side alone (benches/loop_open.sp) at the
         table's code +- D_OPEN, the same window; with run A, a parabola of f over the fine code
         gives the corrected fine code and fraction.
  run C  transistors: the same start at the corrected fine code and fraction, open loop to the same
         time (the frequency left over is preset_err_mhz); the reference is then moved onto the
         divided edge (predicted from run A and the correction) with +30 ps of phase error
         (reference first); the loop closes in top gear and runs CLOSED_CYCLES reference cycles
         (90 with WINKLOCK_LOOP_FULL=1: to settling).
  run S  the settling run of the two-run form (benches/loop_behav.sp): behavioural oscillator and
         divider with this corner's fitted numbers at run C's operating point (band, ptrim, fine),
         started from its own preset (exact in the fitted table), the real logic through d_cosim,
         from a +30 ps step to settling. (Its pump and detectors are behavioural too, fitted: Icp,
         R, C, reset pulse.)

Phase error e = t(fdiv rising) - t(ref rising) at the detector inputs, per reference edge.
  lock_err_ps   largest |e| over the last 32 reference edges of the settling run (run S; run C
                with WINKLOCK_LOOP_FULL=1)
  count_err     oscillator cycles over the last ten reference cycles of run C, less 10 N
  sign_ok       1 when, after closing with e > 0, vp rises and the integral code rises (run C)
  agree_pct     largest |e_model - e_transistors| over run C's closed cycles, as a share of the step
  power_mw      vdd times the mean supply current over run C's closed cycles
The model starts from the state run C measured at the closing edge (DR-14).
"""
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from model.fit import _crossings, kit_subckts

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop_tr.sp"
OPEN_DECK = ROOT / "benches" / "loop_open.sp"

N = 32
FREF = 250e6                 # the loop run's reference (N fref = 8.0 GHz)
STEP_PS = 30.0               # reference phase error at closing (reference first)
T_EN = 0.5e-9                # osc_en rises
T_DIVREL = 8e-9              # divider reset released (the oscillator is starting by then)
T_PLOFF = 20e-9              # preset_load falls: high over two clk_dig rising edges after reset
T_OPEN = 36e-9               # start-up, hand-over and the DAC settled; the reference may move after
T_MEAS = 8e-9                # open-loop frequency measured over T_OPEN .. T_OPEN + 8 ns (64 cycles)
K_CLOSE = 4.5                # the first closed reference edge: moved edge 4 or 5 (see t_close)
FULL = os.environ.get("WINKLOCK_LOOP_FULL") == "1"
CLOSED_CYCLES = 90 if FULL else 12   # reference cycles after closing (full: settling + 32)
EDGE = 50e-12                # bench edges
T_CODE = 100e-12             # the logic's first outputs: d_cosim's delay in loop_tr.sp
D_OPEN = 96                  # open runs at the table's code +- this many codes (about 15-25 MHz)


def say(msg):
    print(f"# {msg}", flush=True)


def _pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def ref_pwl(rises, vdd, tref):
    """Reference source: 50 % duty, 50 ps edges, a rising edge at each time in `rises`."""
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t - EDGE / 2, 0.0), (t + EDGE / 2, vdd),
                (t + tref / 2 - EDGE / 2, vdd), (t + tref / 2 + EDGE / 2, 0.0)]
    lines = ["* written by benches/loop_tr.py: the reference's rising edges of this run",
             "Vrefsrc refsrc 0 pwl("]
    for i in range(0, len(pts), 4):
        lines.append("+ " + _pwl(pts[i:i + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


class Job:
    """One ngspice run in the bench's run folder, started now and checked when it is waited for."""

    def __init__(self, run_dir, name, text, out, t_stop):
        self.dir, self.name, self.out, self.t_stop = Path(run_dir), name, Path(run_dir) / out, t_stop
        (self.dir / f"{name}.sp").write_text(text)
        self.out.unlink(missing_ok=True)
        self.proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
                                     cwd=self.dir, stdout=subprocess.DEVNULL,
                                     stderr=subprocess.DEVNULL)

    def wait(self):
        """Waits for the run, checks it, and returns its output file; `cpu` is its CPU time, s."""
        _, status, usage = os.wait4(self.proc.pid, 0)
        self.proc.returncode = rc = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        log = (self.dir / f"{self.name}.log").read_text(errors="replace")
        bad = [ln for ln in log.splitlines()
               if ln.lower().lstrip().startswith(("error", "fatal")) or "timestep too small" in ln]
        if rc != 0 or bad or not self.out.exists():
            raise RuntimeError(f"run {self.name}: ngspice failed (rc {rc}): "
                               + "; ".join(bad[:5] or [log[-400:]]))
        say(f"run {self.name}: {self.t_stop * 1e9:.0f} ns simulated in {self.cpu / 60:.1f} CPU "
            f"minutes ({self.t_stop * 1e9 / max(self.cpu, 1) * 60:.0f} ns a minute)")
        return self.out


def _fill(template, subst):
    text = template.read_text()
    for k, v in subst.items():
        text = text.replace(f"@{k}@", v)
    return text


def _ns(t):
    return f"{t * 1e9:.4f}n"


class LoopDeck:
    """Runs of benches/loop_tr.sp (the whole loop) and benches/loop_open.sp (the oscillator side
    open) in the bench's run folder."""

    def __init__(self, run_dir, vvp, vdd):
        self.dir, self.vvp, self.vdd = Path(run_dir), vvp, vdd

    def start(self, name, band, ptrim, fine, rises, t_close, t_stop):
        subst = {"ROOT": str(ROOT), "VVP": str(self.vvp), "RUN": name,
                 "BAND": str(band), "PTRIM": str(ptrim), "FINE": f"{fine:.4f}",
                 "T_EN": _ns(T_EN), "T_EN_R": _ns(T_EN + EDGE),
                 "T_DIVREL": _ns(T_DIVREL), "T_DIVREL_R": _ns(T_DIVREL + EDGE),
                 "T_PLOFF": _ns(T_PLOFF), "T_PLOFF_R": _ns(T_PLOFF + EDGE),
                 "T_CLOSE": _ns(t_close), "T_CLOSE_R": _ns(t_close + EDGE), "TSTOP": _ns(t_stop)}
        (self.dir / f"refpwl_{name}.inc").write_text(ref_pwl(rises, self.vdd, 1.0 / FREF))
        return Job(self.dir, f"loop_{name}", _fill(DECK, subst), f"loop_{name}.dat", t_stop)

    def run(self, *args, **kw):
        job = self.start(*args, **kw)
        return Waves(job.wait(), self.vdd), job.cpu

    def start_open(self, name, band, ptrim, fine, t_stop):
        """The oscillator side alone at integer codes, stepped from 0 at T_CODE as the logic's
        first outputs are in the loop deck."""
        lines = [f"* written by benches/loop_tr.py: codes of open run {name}"]
        for pin, code, nbits in (("fine", fine, 10), ("band", band, 4), ("ptrim", ptrim, 3)):
            for b in range(nbits):
                v = self.vdd * ((code >> b) & 1)
                lines.append(f"V{pin}{b} l_{pin}{b} 0 pwl(0 0 {_ns(T_CODE)} 0 "
                             f"{_ns(T_CODE + 30e-12)} {v:.4g})")
        (self.dir / f"open_codes_{name}.inc").write_text("\n".join(lines) + "\n")
        subst = {"ROOT": str(ROOT), "RUN": name, "T_CODE": _ns(T_CODE), "T_EN": _ns(T_EN),
                 "T_EN_R": _ns(T_EN + EDGE), "TSTOP": _ns(t_stop)}
        return Job(self.dir, f"open_{name}", _fill(OPEN_DECK, subst), f"open_{name}.dat", t_stop)


def open_freq(path, t0, t1):
    """Frequency of an open run's v(tp)-v(tn) over t0..t1."""
    d = np.loadtxt(path)
    c = _crossings(d[:, 0], d[:, 1])
    c = c[(c >= t0) & (c <= t1)]
    if len(c) < 17:
        raise RuntimeError(f"{Path(path).name}: only {len(c)} oscillator cycles in "
                           f"{t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns")
    return 1.0 / np.polyfit(np.arange(len(c)), c, 1)[0]


class Waves:
    def __init__(self, path, vdd):
        d = np.loadtxt(path, skiprows=1)
        self.t, self.ref, self.fdiv, self.vd, self.vp, self.fine, self.cp_en, self.refin, self.idd = (
            d[:, i] for i in range(9))
        self.vdd = vdd
        half = vdd / 2
        self.t_ref = _crossings(self.t, self.ref - half)
        self.t_div = _crossings(self.t, self.fdiv - half)
        self.t_refin = _crossings(self.t, self.refin - half)
        self.t_osc = _crossings(self.t, self.vd)

    def freq(self, t0, t1):
        c = self.t_osc[(self.t_osc >= t0) & (self.t_osc <= t1)]
        if len(c) < 17:
            raise RuntimeError(f"only {len(c)} oscillator cycles in {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns")
        return 1.0 / np.polyfit(np.arange(len(c)), c, 1)[0]

    def start_time(self):
        """When the oscillator's swing first reaches half its swing at the end of the run."""
        edges = np.arange(self.t[0], self.t[-1], 0.5e-9)
        amp = np.array([np.ptp(self.vd[(self.t >= a) & (self.t < a + 0.5e-9)]) for a in edges[:-1]])
        return float(edges[np.argmax(amp > 0.5 * amp[-1])])

    def ref_delay(self, t0):
        """ref_in's delay: refin crossing to ref crossing, mean over edges after t0."""
        d = [self.t_ref[self.t_ref > a][0] - a for a in self.t_refin if a > t0 and
             np.any(self.t_ref > a)]
        if not d:
            raise RuntimeError("no reference edges through ref_in")
        return float(np.mean(d))

    def errors(self, t0):
        """e = t_div - t_ref (s) at each reference edge after t0, paired with the nearest divided edge."""
        refs = self.t_ref[self.t_ref > t0]
        e = []
        for tr in refs:
            j = np.argmin(np.abs(self.t_div - tr))
            e.append(self.t_div[j] - tr)
        return refs, np.array(e)

    def at(self, sig, t):
        return float(np.interp(t, self.t, sig))


def fine_from_curve(pts, f_target):
    """The fine code where the parabola through three (code, f) points meets f_target, on its
    rising side, and the slope there (Hz a code)."""
    k, f = np.array(pts).T
    c = np.polyfit(k, f, 2)
    roots = [r.real for r in np.roots(c - np.array([0.0, 0.0, f_target]))
             if abs(r.imag) < 1e-9 and np.polyval(np.polyder(c), r.real) > 0]
    if not roots:
        raise RuntimeError(f"the fine curve through {pts} does not reach {f_target / 1e9:.4f} GHz")
    r = min(roots, key=lambda x: abs(x - np.mean(k)))
    return float(r), float(np.polyval(np.polyder(c), r))


def main(blocks, run_dir, step_response):
    run_dir = Path(run_dir)
    vdd = float(os.environ["SIGNOFF_VDD"])
    tref = 1.0 / FREF
    f_target = N * FREF

    # kit cells that the levels above use and the listed cells do not bring along
    top = "".join((ROOT / "cells" / "top" / f).read_text()
                  for f in ("winklock_core.sp", "winklock_vco.sp"))
    used = sorted(set(re.findall(r"\b(sg13g2_\w+)\s*$", top, re.M)))
    (run_dir / "loop_kit.inc").write_text(
        kit_subckts(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), used))

    vvp_dir = run_dir / "logic"
    subprocess.run(["sh", str(ROOT / "benches" / "logic" / "build.sh"), str(vvp_dir)], check=True,
                   stdout=subprocess.DEVNULL)
    deck = LoopDeck(run_dir, vvp_dir / "pll_ctrl_cosim.vvp", vdd)

    # The first preset: the band whose fine mid lies nearest N fref, its fine code from the table.
    ptrim = 3
    band = int(np.argmin([abs(blocks.fine_for(b, f_target, ptrim) - 512) for b in range(16)]))
    fine_a = blocks.fine_for(band, f_target, ptrim)
    if not 0 <= fine_a <= 1023:
        raise RuntimeError(f"no band holds {f_target / 1e9:.3f} GHz inside its fine range")
    say(f"preset from the fitted table: band {band}, ptrim {ptrim}, fine {fine_a:.3f}")

    # Run A (the whole loop, open) at the table's code, and beside it two runs of the oscillator
    # side alone D_OPEN codes either way: the local fine curve from the three, the offset from
    # run A. The table's fine curve is a three-point fit and its slope near the code can be half
    # the real one, so a correction by the table's slope overshoots.
    rises = list(np.arange(1e-9, T_OPEN + T_MEAS + 2 * tref, tref))
    t_a = T_OPEN + T_MEAS + 0.5e-9
    job_a = deck.start("A", band, ptrim, fine_a, rises, t_close=1e-6, t_stop=t_a)
    k_mid = int(round(min(max(fine_a, D_OPEN), 1023 - D_OPEN)))
    codes = (k_mid - D_OPEN, k_mid + D_OPEN)
    opens = [deck.start_open(f"P{k}", band, ptrim, k, t_a) for k in codes]
    wa = Waves(job_a.wait(), vdd)
    pts = [(float(fine_a), wa.freq(T_OPEN, T_OPEN + T_MEAS))]
    pts += [(float(k), open_freq(j.wait(), T_OPEN, T_OPEN + T_MEAS))
            for k, j in zip(codes, opens)]
    f_a = pts[0][1]
    d_ref = wa.ref_delay(T_OPEN - 20e-9)
    fine_c, lsb = fine_from_curve(pts, f_target)
    if abs(fine_c - k_mid) > 1.25 * D_OPEN:
        # beyond the three points: two more open runs about the estimate, the nearest three kept
        k1 = int(round(min(max(fine_c, D_OPEN / 2), 1023 - D_OPEN / 2)))
        more = [(k, deck.start_open(f"P{k}", band, ptrim, k, t_a))
                for k in (k1 - D_OPEN // 2, k1 + D_OPEN // 2)]
        pts += [(float(k), open_freq(j.wait(), T_OPEN, T_OPEN + T_MEAS)) for k, j in more]
        pts = sorted(pts, key=lambda p: abs(p[0] - fine_c))[:3]
        fine_c, lsb = fine_from_curve(pts, f_target)
    say("open-loop points (fine code: MHz from N fref; run A first, then the oscillator side "
        "alone): " + ", ".join(f"{k:.3f}: {(f - f_target) / 1e6:+.3f}" for k, f in pts))
    say(f"run A: f = {f_a / 1e9:.6f} GHz at fine {fine_a:.3f} ({(f_a - f_target) / 1e6:+.3f} MHz);"
        f" table LSB there {blocks.fine_lsb(band, fine_a) / 1e3:.1f} kHz, measured "
        f"{lsb / 1e3:.1f} kHz at fine {fine_c:.3f}; ref_in delay {d_ref * 1e12:.1f} ps")
    if not 0 <= fine_c <= 1023:
        raise RuntimeError(f"corrected fine code {fine_c:.1f} outside 0..1023")

    # Divided edges of run C, predicted from run A: the correction moves f by df from the time the
    # oscillator starts (the preset has settled by then), so edge k arrives (t - t_s) df / f earlier.
    df = f_target - f_a
    t_s = wa.start_time()
    div_a = wa.t_div[wa.t_div > T_OPEN - 20e-9]
    div_c = div_a - (div_a - t_s) * df / f_target
    # Move the reference: the first moved edge comes at least 2.5 ns after the last unmoved one.
    last = max(t for t in rises if t < T_OPEN - 2e-9)
    base = [t for t in rises if t <= last]
    k0 = np.nonzero(div_c - STEP_PS * 1e-12 - d_ref > last + 2.5e-9)[0]
    if not len(k0):
        raise RuntimeError("run A gave no divided edge to align the reference to")
    # The oscillator may still drift after the window (the gate bias settling): run A's drift over
    # the window, carried on linearly, gives run C's frequency until the closing edge, and the step
    # is placed so that the phase error at the closing edge is STEP_PS.
    t_mid = T_OPEN + T_MEAS / 2
    drift = (wa.freq(t_mid, T_OPEN + T_MEAS) - wa.freq(T_OPEN, t_mid)) / (T_MEAS / 2)
    t_est = div_c[k0[0]] + K_CLOSE * tref / 2
    f_close = f_target + drift * (t_est - t_mid)
    t_first = div_c[k0[0]] - STEP_PS * 1e-12 - d_ref + K_CLOSE * (N / f_close - tref)
    say(f"run A: drift {drift / 1e6 * 1e-9:+.3f} MHz/ns over the window; run C expected "
        f"{(f_close - f_target) / 1e6:+.2f} MHz off at the closing edge")
    moved = [t_first + j * tref for j in range(CLOSED_CYCLES + 8)]
    # loop_en rises mid-cycle two moved edges later; the logic closes at its next clk_dig edge.
    t_close = moved[2] + tref / 2
    t_stop = moved[-1] + tref / 2
    wc, cpu_c = deck.run("C", band, ptrim, fine_c, base + moved, t_close=t_close, t_stop=t_stop)

    f_c = wc.freq(T_OPEN, T_OPEN + T_MEAS)
    preset_err = f_c - f_target
    # The closing edge: the first reference edge after the pump's enable rises.
    t_cp = wc.t[np.nonzero(wc.cp_en > vdd / 2)[0]]
    if not len(t_cp):
        raise RuntimeError("cp_en never rose: the logic did not close the loop")
    refs, e = wc.errors(t_cp[0])
    if len(e) < 14:
        raise RuntimeError(f"only {len(e)} reference edges after closing in run C")
    e_ps = e * 1e12
    # ten reference cycles: oscillator cycles between the 11th-last and the last reference edge
    n_osc = int(np.sum((wc.t_osc > refs[-11]) & (wc.t_osc <= refs[-1])))
    count_err = n_osc - 10 * N
    # signs: vp and the integral code move the way that reduces e0 (e0 > 0: raise f)
    t0c = refs[0]
    vp_early = float(np.mean([wc.at(wc.vp, t) for t in np.linspace(t0c, t0c + 8 * tref, 64)]))
    fine_before = float(np.mean(wc.fine[(wc.t > t0c - 8 * tref) & (wc.t < t0c)]))
    fine_after = float(np.mean(wc.fine[(wc.t > refs[-11]) & (wc.t <= refs[-1])]))
    sgn = np.sign(e_ps[0])
    sign_ok = int(sgn != 0 and np.sign(vp_early) == sgn and np.sign(fine_after - fine_before) == sgn)
    sel = wc.t > t0c
    power = vdd * float(-np.trapezoid(wc.idd[sel], wc.t[sel]) / (wc.t[sel][-1] - wc.t[sel][0])) * 1e3

    # The model from the same measured state (DR-14).
    vp0 = wc.at(wc.vp, t0c - 1e-9)
    state = dict(band=band, ptrim=ptrim, fine=int(np.floor(fine_c)),
                 frac=int(round((fine_c - np.floor(fine_c)) * 1024)) % 1024,
                 vp=blocks.vref + vp0, fref=FREF, preset_err_hz=preset_err, e0_ps=float(e_ps[0]))
    e_model = np.asarray(step_response(blocks, state, cycles=len(e_ps),
                                       workdir=run_dir / "model_step"))
    n = min(len(e_model), len(e_ps))
    agree = float(np.max(np.abs(e_model[:n] - e_ps[:n])) / abs(e_ps[0]) * 100)
    np.savetxt(run_dir / "loop_errors.txt", np.column_stack(
        [(refs[:n] - refs[0]) * 1e9, e_ps[:n], e_model[:n]]),
        header="t_ns e_transistors_ps e_model_ps (per reference edge from closing; schematic run C "
               "and the model)")
    say(f"common initial state: band {band}, ptrim {ptrim}, fine {fine_c:.3f}, vp - vref "
        f"{vp0:+.4f} V, preset error {preset_err / 1e6:+.3f} MHz, e0 {e_ps[0]:+.2f} ps "
        f"(target +{STEP_PS:.0f})")
    say("phase error per reference edge (ps), transistors (run C) | model:")
    for k in range(n):
        say(f"  {k:3d}  {e_ps[k]:+8.2f} | {e_model[k]:+8.2f}")
    say(f"vp - vref over the first 8 cycles {vp_early * 1e3:+.2f} mV; fine code {fine_before:.2f}"
        f" -> {fine_after:.2f}; oscillator cycles over the last ten reference cycles {n_osc}")

    if FULL:
        lock_err, lock_run = float(np.max(np.abs(e_ps[-32:]))), "run C (transistors, full)"
        if len(e_ps) < 64:
            raise RuntimeError("the full run closed fewer than 64 cycles")
        wall_s = 0.0
    else:
        # The settling run starts from its own preset, which the fitted table makes exact for the
        # behavioural oscillator; how far the transistors' preset lands is run C's preset_err_mhz.
        lock_err, wall_s = settle_behavioural(run_dir, blocks, band, ptrim, fine_c, f_target, vdd)
        lock_run = "run S (behavioural oscillator and divider fitted at this corner)"
    say(f"lock_err_ps from {lock_run}; count_err, sign_ok, agree_pct, power_mw from run C "
        f"(transistors); figures schematic, noiseless (no random jitter is claimed from them)")
    say(f"minutes: run C {cpu_c / 60:.1f} (CPU), run S {wall_s / 60:.1f} (wall); one ngspice "
        f"thread each")
    print(f"preset_err_mhz = {preset_err / 1e6:.4f}")
    print(f"lock_err_ps = {lock_err:.3f}")
    print(f"count_err = {count_err}")
    print(f"sign_ok = {sign_ok}")
    print(f"agree_pct = {agree:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"loop_run_min = {cpu_c / 60:.2f}")


BEHAV = ROOT / "benches" / "loop_behav.sp"


def settle_behavioural(run_dir, blocks, band, ptrim, fine, f_preset, vdd):
    """Run S: benches/loop_behav.sp with this corner's fitted numbers linearised at the operating
    point of run C (its preset band 8 / ptrim 4 / fine 512 stand for run C's codes)."""
    lsb = float(blocks.f(band, fine + 0.5, blocks.vref, ptrim)
                - blocks.f(band, fine - 0.5, blocks.vref, ptrim))
    kvp = float(blocks.kvp(band, ptrim)) / (0.6 + 0.8 * 4 / 7)    # the deck scales by its ptrim 4
    i_up, i_dn = blocks.icp(blocks.vref)
    params = {"f0": f_preset, "kfine": lsb, "kvp": kvp, "vref_v": blocks.vref,
              "icp": (i_up + i_dn) / 2, "rf": blocks.r_f, "cf": blocks.c_f,
              "tpfd_rst": blocks.t_rst}
    text = BEHAV.read_text()
    for k, v in params.items():
        text, n = re.subn(rf"^\.param {k}=\S+", f".param {k}={v:.6g}", text, flags=re.M)
        if n != 1:
            raise RuntimeError(f"loop_behav.sp has no single .param {k}")
    text = text.replace("$ROOT/build/logic/pll_ctrl_cosim.vvp",
                        str(Path(run_dir) / "logic" / "pll_ctrl_cosim.vvp"))
    # the corner's models and the kit buffers through which the logic's codes pass
    title, rest = text.split("\n", 1)
    text = f"{title}\n.include fit_header.inc\n.include loop_kit.inc\n{rest}"
    (Path(run_dir) / "loop_S.sp").write_text(text)
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "loop_S.sp", "-o", "loop_S.log"], cwd=run_dir,
                       capture_output=True, text=True)
    wall = time.time() - t0
    log = (Path(run_dir) / "loop_S.log").read_text(errors="replace")
    m = re.search(r"^lock_err_ps\s*=\s*(\S+)", log, re.M)
    bad = [ln for ln in log.splitlines() if ln.lower().lstrip().startswith(("error", "fatal"))]
    if p.returncode != 0 or bad or not m:
        raise RuntimeError("run S (behavioural settling) failed: " + "; ".join(bad[:5] or [log[-400:]]))
    say(f"run S: settling on behavioural oscillator and divider (f0 {f_preset / 1e9:.6f} GHz, "
        f"LSB {lsb / 1e3:.1f} kHz, Kvp {blocks.kvp(band, ptrim) / 1e6:.0f} MHz/V, Icp "
        f"{params['icp'] * 1e6:.1f} uA, R {blocks.r_f / 1e3:.2f} kohm, C {blocks.c_f * 1e12:.3f} pF,"
        f" reset {blocks.t_rst * 1e12:.0f} ps) in {wall / 60:.1f} min")
    return float(m.group(1)), wall
