"""wink-lock `loop` bench, transistor part: the loop on transistors and its comparison with the model
(called by benches/winklock.py after the fit at this corner).

One run of the whole transistor loop to settling takes about an hour a corner (about 6 ns of loop
per CPU minute with its some 800 PSP devices at the 2.5 ps step), past the 30-minute slot, so CI
uses the specification's two-run form ("The check"); the full run is `make loop-full`
(WINKLOCK_LOOP_FULL=1). Runs, all on the corner's models and the listed cells, at most three at once:

  runs P  the oscillator side with the divider chain and ref_in (benches/loop_open.sp), open, at
          the table's fine code and D_OPEN either side: the fine curve (a parabola through the
          points nearest the target). The middle run goes on with two pump pulses after its
          window: the small-signal Kvp at vref.
  run A   the whole loop (benches/loop_tr.sp), open, at the parabola's estimate (with two more
          open runs about it, codes not yet measured only, when the estimate lies beyond the
          first three): a point of the curve in the loop's own deck, the divided edge's phase
          against the reference and ref_in's delay (the CML stage's state at the divider's
          release differs from deck to deck, so an open run cannot give the phase).
  run C   transistors (benches/loop_tr.sp): open loop (hold) from power-up at the estimated fine
          code and fraction (the frequency left over is preset_err_mhz); the reference is placed
          on run A's divided edges, moved by the correction, with +30 ps of
          phase error (reference first); the loop closes in top gear and runs CLOSED_CYCLES
          reference cycles. It pauses just after closing and writes its state.
  run S   the settling run (benches/loop_behav.sp), started from run C's state as soon as that is
          written: oscillator and dividers one phase accumulator on the open runs' fine curve and
          Kvp; ref_in, pfd, cp with its filter, bbpd and bias on transistors; the logic through
          d_cosim; SETTLE_CYCLES closed reference cycles.

Phase error e = t(fdiv rising) - t(ref rising) at the detector inputs, per reference edge.
  lock_err_ps   largest |e| over the last 32 reference edges of run S (run C with
                WINKLOCK_LOOP_FULL=1)
  count_err     |oscillator cycles over the last ten reference cycles of run C less 10 N|
  sign_ok       1 when, over run C's first three closed edges, vp moves, every arbiter decision
                points and |e| falls the way that reduces e0
  agree_pct     largest |e_model - e_transistors| over run C's closed cycles, as a share of e0;
                the model starts from run C's state with the oscillator measured there (DR-14)
  power_mw      vdd times the mean supply current over run C's closed cycles
"""
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from model.fit import _crossings, kit_subckts
from model.loop import MeasuredOsc

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop_tr.sp"
OPEN_DECK = ROOT / "benches" / "loop_open.sp"
BEHAV = ROOT / "benches" / "loop_behav.sp"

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
CLOSED_CYCLES = 90 if FULL else 13   # reference edges moved after closing: 17-18 closed edges
SETTLE_CYCLES = 100          # run S: closed reference cycles (settling, then the last 32 judged)
EDGE = 50e-12                # bench edges
T_CODE = 100e-12             # the logic's first outputs: d_cosim's delay in loop_tr.sp
D_OPEN = 96                  # open runs at the table's code +- this many codes (about 15-25 MHz)
T_PULSE = 100e-12            # the Kvp run's pump pulses: some 30 mV on vp
T_HOLD_OFF = T_OPEN + T_MEAS + 1e-9
T_UP, T_DN = T_HOLD_OFF + 0.5e-9, T_HOLD_OFF + 6.5e-9    # each decay watched 6 ns (tau 5 ns)
T_KVP_END = T_DN + 6e-9
MAX_RUNS = 3                 # ngspice runs at once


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
        self.cpu = None
        self.proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
                                     cwd=self.dir, stdout=subprocess.DEVNULL,
                                     stderr=subprocess.DEVNULL)

    def _reap(self):
        if self.cpu is None:
            _, status, usage = os.wait4(self.proc.pid, 0)
            self.proc.returncode = os.waitstatus_to_exitcode(status)
            self.cpu = usage.ru_utime + usage.ru_stime
        return self.proc.returncode

    def stop(self):
        """Ends this run if it is still going (a sibling failed)."""
        if self.cpu is None:
            if self.proc.poll() is None:
                self.proc.kill()
            self._reap()

    def _check(self, rc, out):
        log_path = self.dir / f"{self.name}.log"
        log = log_path.read_text(errors="replace") if log_path.exists() else ""
        bad = [ln for ln in log.splitlines()
               if ln.lower().lstrip().startswith(("error", "fatal")) or "timestep too small" in ln]
        if rc not in (None, 0) or bad or not out.exists():
            raise RuntimeError(f"run {self.name}: ngspice failed (rc {rc}): "
                               + "; ".join(bad[:5] or [log[-400:]]))

    def wait_part(self, out, flag):
        """Waits until the run has written its part file (and its flag) while going on."""
        flag = self.dir / flag
        while not flag.exists():
            if self.proc.poll() is not None:
                self._check(self._reap(), self.dir / out)
                raise RuntimeError(f"run {self.name} ended without writing {out}")
            time.sleep(2)
        self._check(None, self.dir / out)
        return self.dir / out

    def wait(self):
        """Waits for the run, checks it, and returns its output file; `cpu` is its CPU time, s."""
        rc = self._reap()
        self._check(rc, self.out)
        say(f"run {self.name}: {self.t_stop * 1e9:.0f} ns simulated in {self.cpu / 60:.1f} CPU "
            f"minutes ({self.t_stop * 1e9 / max(self.cpu, 1) * 60:.0f} ns a minute)")
        return self.out


def wait_all(jobs):
    """Waits for every job; when one fails, the others are stopped before the error goes on."""
    try:
        return [j.wait() for j in jobs]
    except Exception:
        for j in jobs:
            j.stop()
        raise


def _fill(template, subst):
    text = template.read_text()
    for k, v in subst.items():
        text = text.replace(f"@{k}@", v)
    left = sorted(set(re.findall(r"^[^*].*?@([A-Z_0-9]+)@", text, re.M)))
    if left:
        raise RuntimeError(f"{template.name}: unfilled {', '.join(left)}")
    return text


def _ns(t):
    return f"{t * 1e9:.4f}n"


def _edge(name, t):
    return {name: _ns(t), f"{name}_R": _ns(t + EDGE)}


class LoopDeck:
    """Runs of benches/loop_tr.sp (the whole loop), benches/loop_open.sp (the oscillator side
    open) and benches/loop_behav.sp (run S) in the bench's run folder."""

    def __init__(self, run_dir, vvp, vdd):
        self.dir, self.vvp, self.vdd = Path(run_dir), vvp, vdd

    def _ref(self, name, rises):
        (self.dir / f"refpwl_{name}.inc").write_text(ref_pwl(rises, self.vdd, 1.0 / FREF))

    def start(self, name, band, ptrim, fine, rises, t_close, t_part, t_stop):
        """t_part None: no pause (run A)."""
        vecs = ("v(ref) v(fdiv) v(tp)-v(tn) v(vp)-v(vref) v(fine_code) v(l_cp_en) v(refin) i(Vdd) "
                "v(bb0) v(bb1)")
        pause = "* no pause" if t_part is None else f"stop when time > {_ns(t_part)}"
        part = "* no part file" if t_part is None else "\n".join((
            f"wrdata loop_{name}_part.dat {vecs}", f"shell echo done > loop_{name}_part.ok",
            "* a pause condition stays armed until deleted", "delete all", "resume"))
        subst = {"ROOT": str(ROOT), "VVP": str(self.vvp), "RUN": name,
                 "BAND": str(band), "PTRIM": str(ptrim), "FINE": f"{fine:.4f}",
                 **_edge("T_EN", T_EN), **_edge("T_DIVREL", T_DIVREL), **_edge("T_PLOFF", T_PLOFF),
                 **_edge("T_CLOSE", t_close), "PAUSE": pause, "PART": part, "TSTOP": _ns(t_stop)}
        self._ref(name, rises)
        return Job(self.dir, f"loop_{name}", _fill(DECK, subst), f"loop_{name}.dat", t_stop)

    def start_open(self, name, band, ptrim, fine, rises, t_stop, kvp=False):
        """The oscillator side alone at integer codes, stepped from 0 at T_CODE as the logic's
        first outputs are in the loop deck; with kvp, the pump pulses after the window."""
        lines = [f"* written by benches/loop_tr.py: codes of open run {name}"]
        for pin, code, nbits in (("fine", fine, 10), ("band", band, 4), ("ptrim", ptrim, 3)):
            for b in range(nbits):
                v = self.vdd * ((code >> b) & 1)
                lines.append(f"V{pin}{b} l_{pin}{b} 0 pwl(0 0 {_ns(T_CODE)} 0 "
                             f"{_ns(T_CODE + 30e-12)} {v:.4g})")
        (self.dir / f"open_codes_{name}.inc").write_text("\n".join(lines) + "\n")
        self._ref(name, rises)
        never = 1e-6
        t_up, t_dn, t_hold = (T_UP, T_DN, T_HOLD_OFF) if kvp else (never, never, never)
        subst = {"ROOT": str(ROOT), "RUN": name, "T_CODE": _ns(T_CODE),
                 **_edge("T_EN", T_EN), **_edge("T_DIVREL", T_DIVREL), **_edge("T_HOLD", t_hold),
                 **_edge("T_UP", t_up), **_edge("T_UP_F", t_up + T_PULSE),
                 **_edge("T_DN", t_dn), **_edge("T_DN_F", t_dn + T_PULSE),
                 "T_PULSE": f"{T_PULSE * 1e12:.0f} ps", "TSTOP": _ns(t_stop)}
        return Job(self.dir, f"open_{name}", _fill(OPEN_DECK, subst), f"open_{name}.dat", t_stop)

    def start_settle(self, name, subst, rises, t_stop):
        self._ref(name, rises)
        subst = {"ROOT": str(ROOT), "VVP": str(self.vvp), "RUN": name, "TSTOP": _ns(t_stop),
                 **subst}
        return Job(self.dir, f"loop_{name}", _fill(BEHAV, subst), f"loop_{name}.dat", t_stop)


MIN_SWING = 0.2             # V differential peak: less is a ring-down or a failed start


def _swing_ok(t, vd, t0, t1, what):
    """The tank must hold its swing over the window: a dying oscillator gives no frequency."""
    w = vd[(t >= t0) & (t <= t1)]
    if not len(w) or np.ptp(w) / 2 < MIN_SWING:
        raise RuntimeError(f"{what}: the oscillator's swing over {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns "
                           f"is {np.ptp(w) / 2 if len(w) else 0:.3f} V peak (under {MIN_SWING} V)")


def _freq(tc, t0, t1, what):
    c = tc[(tc >= t0) & (tc <= t1)]
    if len(c) < 17:
        raise RuntimeError(f"{what}: only {len(c)} oscillator cycles in "
                           f"{t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns")
    return 1.0 / np.polyfit(np.arange(len(c)), c, 1)[0]


def _start_time(t, vd):
    """When the oscillator's swing first reaches half its swing at the end of the run."""
    edges = np.arange(t[0], t[-1], 0.5e-9)
    amp = np.array([np.ptp(vd[(t >= a) & (t < a + 0.5e-9)]) for a in edges[:-1]])
    return float(edges[np.argmax(amp > 0.5 * amp[-1])])


def _ref_delay(t_refin, t_ref, t0):
    """ref_in's delay: refin crossing to ref crossing, mean over edges after t0."""
    d = [t_ref[t_ref > a][0] - a for a in t_refin if a > t0 and np.any(t_ref > a)]
    if not d:
        raise RuntimeError("no reference edges through ref_in")
    return float(np.mean(d))


class OpenRun:
    """An open run's waveforms: tank, reference, fdiv, refin, vp - vref."""

    def __init__(self, path, code, vdd):
        d = np.loadtxt(path, skiprows=1)
        self.code = code
        self.t, self.vd, ref, fdiv, refin, self.vp = (d[:, i] for i in range(6))
        self.t_osc = _crossings(self.t, self.vd)
        self.t_div = _crossings(self.t, fdiv - vdd / 2)
        self.t_ref = _crossings(self.t, ref - vdd / 2)
        self.t_refin = _crossings(self.t, refin - vdd / 2)
        _swing_ok(self.t, self.vd, T_OPEN, self.t[-1], f"open run at fine {code}")
        self.f = _freq(self.t_osc, T_OPEN, T_OPEN + T_MEAS, f"open run at fine {code}")
        self.t_s = _start_time(self.t, self.vd)
        self.d_ref = _ref_delay(self.t_refin, self.t_ref, T_OPEN - 20e-9)
        t_mid = T_OPEN + T_MEAS / 2
        self.drift = (_freq(self.t_osc, t_mid, T_OPEN + T_MEAS, "drift")
                      - _freq(self.t_osc, T_OPEN, t_mid, "drift")) / (T_MEAS / 2)

    def kvp(self):
        """Small-signal Kvp at vref from the decay of vp after the up and the down pulse: each
        oscillator period against vp at its middle, with an offset and a drift in time."""
        tc = self.t_osc
        sel = (((tc > T_UP + 0.4e-9) & (tc < T_DN - 0.3e-9)) |
               ((tc > T_DN + 0.4e-9) & (tc < T_KVP_END - 0.3e-9)))
        i = np.nonzero(sel[:-1] & sel[1:])[0]
        if len(i) < 60:
            raise RuntimeError(f"Kvp run: only {len(i)} periods after the pulses")
        tm = (tc[i] + tc[i + 1]) / 2
        fi = 1.0 / (tc[i + 1] - tc[i])
        v = np.interp(tm, self.t, self.vp)
        if np.ptp(v) < 0.01:
            raise RuntimeError(f"Kvp run: vp moved only {np.ptp(v) * 1e3:.1f} mV")
        a = np.column_stack([np.ones_like(tm), tm - tm.mean(), v])
        sol, *_ = np.linalg.lstsq(a, fi, rcond=None)
        resid = fi - a @ sol
        return float(sol[2]), float(v.min()), float(v.max()), float(np.std(resid))


class Waves:
    """Run C's waveforms (or the part written at its pause)."""

    def __init__(self, path, vdd):
        d = np.loadtxt(path, skiprows=1)
        (self.t, self.ref, self.fdiv, self.vd, self.vp, self.fine, self.cp_en, self.refin,
         self.idd, self.bb0, self.bb1) = (d[:, i] for i in range(11))
        self.vdd = vdd
        half = vdd / 2
        self.t_ref = _crossings(self.t, self.ref - half)
        self.t_div = _crossings(self.t, self.fdiv - half)
        self.t_osc = _crossings(self.t, self.vd)

    def freq(self, t0, t1):
        _swing_ok(self.t, self.vd, t0, t1, "run C")
        return _freq(self.t_osc, t0, t1, "run C")

    def t_closed(self):
        t_cp = self.t[np.nonzero(self.cp_en > self.vdd / 2)[0]]
        if not len(t_cp):
            raise RuntimeError("cp_en never rose: the logic did not close the loop")
        return float(t_cp[0])

    def errors(self, t0):
        """e = t_div - t_ref (s) at each reference edge after t0, paired with the nearest divided
        edge."""
        refs = self.t_ref[(self.t_ref > t0) & (self.t_ref < self.t[-1] - 1e-9)]
        e = [self.t_div[np.argmin(np.abs(self.t_div - tr))] - tr for tr in refs]
        return refs, np.array(e)

    def at(self, sig, t):
        return float(np.interp(t, self.t, sig))


def fine_curve(pts, f_target):
    """The parabola through the three (code, f) points nearest the target's code: the code where
    it meets f_target on its rising side, its coefficients about that code (a1 Hz a code, a2 Hz
    a code^2) and the three points used."""
    pts = sorted(pts, key=lambda p: abs(p[1] - f_target))[:3]
    k, f = np.array(pts).T
    if len(set(k)) < 3:
        raise RuntimeError(f"the fine curve needs three codes, got {sorted(set(k))}")
    c = np.polyfit(k, f, 2)
    roots = [r.real for r in np.roots(c - np.array([0.0, 0.0, f_target]))
             if abs(r.imag) < 1e-9 and np.polyval(np.polyder(c), r.real) > 0]
    if not roots:
        raise RuntimeError(f"the fine curve through {pts} does not reach {f_target / 1e9:.4f} GHz")
    r = float(min(roots, key=lambda x: abs(x - np.mean(k))))
    return r, float(np.polyval(np.polyder(c), r)), float(c[0]), pts


def _kit_used():
    text = "".join((ROOT / "cells" / "top" / f).read_text()
                   for f in ("winklock_core.sp", "winklock_vco.sp"))
    text += "".join(p.read_text() for p in (OPEN_DECK, BEHAV))
    return sorted(set(re.findall(r"\b(sg13g2_\w+)\s*(?:\$.*)?$", text, re.M)))


def main(blocks, run_dir, step_response):
    run_dir = Path(run_dir)
    vdd = float(os.environ["SIGNOFF_VDD"])
    tref = 1.0 / FREF
    f_target = N * FREF
    t_bench = time.time()

    # kit cells that the levels above and the bench decks use and the listed cells do not bring
    (run_dir / "loop_kit.inc").write_text(
        kit_subckts(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), _kit_used()))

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

    # Round 1: the oscillator side open at the table's code and D_OPEN either side; the middle
    # run goes on to the Kvp pulses. (The table's fine curve is a three-point fit whose slope
    # near the code can be half the real one, so the curve is measured here.)
    rises = list(np.arange(1e-9, T_KVP_END + tref, tref))
    t_open = T_OPEN + T_MEAS + 0.5e-9
    k_mid = int(round(min(max(fine_a, D_OPEN), 1023 - D_OPEN)))
    codes = [k_mid - D_OPEN, k_mid, k_mid + D_OPEN]
    jobs = [deck.start_open(f"P{k}", band, ptrim, k, rises, T_KVP_END if k == k_mid else t_open,
                            kvp=(k == k_mid)) for k in codes]
    outs = wait_all(jobs)
    opens = {k: OpenRun(o, k, vdd) for k, o in zip(codes, outs)}
    kvp_open, v_lo, v_hi, kvp_res = opens[k_mid].kvp()
    say(f"Kvp run (fine {k_mid}): small-signal Kvp {kvp_open / 1e6:.1f} MHz/V over vp - vref "
        f"{v_lo * 1e3:+.1f} .. {v_hi * 1e3:+.1f} mV (period residual {kvp_res / 1e3:.0f} kHz rms);"
        f" the fit's secant {blocks.kvp(band, ptrim) / 1e6:.1f} MHz/V")

    # Round 2: run A, the whole loop open at the parabola's estimate (integer code): the divided
    # edge's phase against the reference, which no open run can give (the CML stage's state at the
    # divider's release differs from deck to deck), ref_in's delay, and a point of the curve in
    # the loop's own deck; beside it, when the estimate lies beyond the first three, two open runs
    # about it (codes not yet measured only).
    fine_c, lsb, a2, used = fine_curve([(k, r.f) for k, r in opens.items()], f_target)
    k2 = int(round(min(max(fine_c, 0), 1023)))
    more = []
    if abs(fine_c - k_mid) > 1.25 * D_OPEN:
        k1 = int(round(min(max(fine_c, D_OPEN / 2), 1023 - D_OPEN / 2)))
        more = [k for k in dict.fromkeys([k1 - D_OPEN // 2, k1 + D_OPEN // 2])
                if k not in opens and k != k2 and 0 <= k <= 1023]
    base_rises = list(np.arange(1e-9, T_OPEN + T_MEAS + 2 * tref, tref))
    jobs = [deck.start("A", band, ptrim, float(k2), base_rises, t_close=1e-6, t_part=None,
                       t_stop=t_open)]
    jobs += [deck.start_open(f"P{k}", band, ptrim, k, rises, t_open) for k in more]
    outs = wait_all(jobs)
    wa = Waves(outs[0], vdd)
    for k, o in zip(more, outs[1:]):
        opens[k] = OpenRun(o, k, vdd)
    f_a = wa.freq(T_OPEN, T_OPEN + T_MEAS)
    pts = {k: r.f for k, r in opens.items()}
    pts[k2] = f_a                       # the loop's own deck where both measured the code
    fine_c, lsb, a2, used = fine_curve(list(pts.items()), f_target)
    say("open-loop points (fine code: MHz from N fref, drift MHz/ns): " + ", ".join(
        f"{k}: {(r.f - f_target) / 1e6:+.3f} ({r.drift / 1e15:+.3f})"
        for k, r in sorted(opens.items())) + f"; run A at {k2}: {(f_a - f_target) / 1e6:+.3f}")
    say(f"fine curve through codes {', '.join(f'{k:.0f}' for k, _ in used)}: fine {fine_c:.3f}, "
        f"slope {lsb / 1e3:.1f} kHz a code, curvature {a2:.1f} Hz a code^2 (table LSB there "
        f"{blocks.fine_lsb(band, fine_c) / 1e3:.1f} kHz)")
    if not 0 <= fine_c <= 1023:
        raise RuntimeError(f"corrected fine code {fine_c:.1f} outside 0..1023")

    # Divided edges of run C, predicted from run A: the correction moves f by df from the time the
    # oscillator starts, so edge k arrives (t - t_s) df / f earlier.
    df = f_target - f_a
    d_ref = _ref_delay(_crossings(wa.t, wa.refin - vdd / 2), wa.t_ref, T_OPEN - 20e-9)
    t_s = _start_time(wa.t, wa.vd)
    div_n = wa.t_div[wa.t_div > T_OPEN - 20e-9]
    div_c = div_n - (div_n - t_s) * df / f_target
    t_mid = T_OPEN + T_MEAS / 2
    drift = (wa.freq(t_mid, T_OPEN + T_MEAS) - wa.freq(T_OPEN, t_mid)) / (T_MEAS / 2)
    say(f"run C's edges from run A ({df / 1e6:+.3f} MHz to correct); ref_in delay "
        f"{d_ref * 1e12:.1f} ps; drift {drift / 1e15:+.3f} MHz/ns")
    # Move the reference: the first moved edge comes at least 2.5 ns after the last unmoved one.
    last = max(t for t in base_rises if t < T_OPEN - 2e-9)
    base = [t for t in base_rises if t <= last]
    k0 = np.nonzero(div_c - STEP_PS * 1e-12 - d_ref > last + 2.5e-9)[0]
    if not len(k0):
        raise RuntimeError("run A gave no divided edge to align the reference to")
    # The open-loop frequency may still drift after the window: run A's drift, carried on
    # linearly, gives run C's frequency until the closing edge, and the step is placed so that the
    # phase error at the closing edge is STEP_PS.
    t_est = div_c[k0[0]] + K_CLOSE * tref / 2
    f_close = f_target + drift * (t_est - t_mid)
    t_first = div_c[k0[0]] - STEP_PS * 1e-12 - d_ref + K_CLOSE * (N / f_close - tref)
    moved = [t_first + j * tref for j in range(CLOSED_CYCLES + 8)]
    # loop_en rises mid-cycle two moved edges later; the logic closes at its next clk_dig edge.
    t_close = moved[2] + tref / 2
    t_part = t_close + 2.5 * tref
    t_stop = moved[-1] + tref / 2
    job_c = deck.start("C", band, ptrim, fine_c, base + moved, t_close=t_close, t_part=t_part,
                       t_stop=t_stop)
    jobs = [job_c]
    try:
        # Run C's state at closing, as soon as it is written; run S starts from it.
        wp = Waves(job_c.wait_part(f"loop_C_part.dat", "loop_C_part.ok"), vdd)
        f_c = wp.freq(T_OPEN, T_OPEN + T_MEAS)
        preset_err = f_c - f_target
        t_cl = wp.t_closed()
        refs0, e_part = wp.errors(t_cl)
        if not len(e_part):
            raise RuntimeError("run C's part ends before its first closed edge")
        t0c, e0_ps = float(refs0[0]), float(e_part[0] * 1e12)
        vp0 = wp.at(wp.vp, t0c - 1e-9)
        say(f"run C at closing: preset error {preset_err / 1e6:+.3f} MHz, e0 {e0_ps:+.2f} ps "
            f"(target +{STEP_PS:.0f}), vp - vref {vp0 * 1e3:+.2f} mV")
        if not FULL:
            job_s, s_info = start_settle(deck, blocks, band, ptrim, fine_c, f_c, vp0, lsb, a2,
                                         kvp_open, d_ref, vdd)
            jobs.append(job_s)
        wc = Waves(job_c.wait(), vdd)
    except Exception:
        for j in jobs:
            j.stop()
        raise
    cpu_c = job_c.cpu

    _swing_ok(wc.t, wc.vd, t_cl, wc.t[-1], "run C, closed")
    refs, e = wc.errors(t_cl)
    if len(e) < 16:
        raise RuntimeError(f"only {len(e)} reference edges after closing in run C")
    e_ps = e * 1e12
    # ten reference cycles: oscillator cycles between the 11th-last and the last reference edge
    n_osc = int(np.sum((wc.t_osc > refs[-11]) & (wc.t_osc <= refs[-1])))
    count_err = abs(n_osc - 10 * N)
    # signs over the first three closed edges (e0 > 0: raise f; e0 < 0: lower it): vp off its
    # level at closing that way, both arbiter outputs saying so after each edge, and |e| smaller
    # at the third edge
    vp_3 = float(np.mean([wc.at(wc.vp, t) for t in np.linspace(refs[0], refs[2], 48)]))
    bb = [(wc.at(wc.bb0, t + tref / 2) > vdd / 2, wc.at(wc.bb1, t + tref / 2) > vdd / 2)
          for t in refs[:3]]
    up = e_ps[0] > 0
    sign_ok = int(e_ps[0] != 0 and (vp_3 > vp0) == up and all(b0 == up and b1 == up
                                                                for b0, b1 in bb)
                  and abs(e_ps[2]) < abs(e_ps[0]))
    sel = wc.t > refs[0]
    power = vdd * float(-np.trapezoid(wc.idd[sel], wc.t[sel]) / (wc.t[sel][-1] - wc.t[sel][0])) * 1e3

    # The gain that the transistors use in run C's closed cycles: each oscillator period against
    # vp at its middle and the fine code through the DAC's pole (on the open runs' curve).
    kvp_c = kvp_in_run(wc, refs, fine_c, lsb, a2, blocks.tau_dac)
    say(f"Kvp in run C's closed cycles {kvp_c[0] / 1e6:.1f} MHz/V over vp - vref "
        f"{kvp_c[1] * 1e3:+.1f} .. {kvp_c[2] * 1e3:+.1f} mV; open runs' pulses "
        f"{kvp_open / 1e6:.1f} MHz/V")

    # The model from the same measured state (DR-14), its oscillator the one measured here. Hold
    # ties vp to the buffered vref that the filter returns to, so vp at closing (vp0 from bias's
    # vref) is the filter's rest: the model's v starts at 0 there, with f_c.
    osc = MeasuredOsc.about(blocks, f_c=f_c, fine_c=fine_c, a1=lsb, a2=a2, kvp_c=kvp_c[0],
                            vp_c=0.0)
    state = dict(band=band, ptrim=ptrim, fine=int(np.floor(fine_c)),
                 frac=int(round((fine_c - np.floor(fine_c)) * 1024)) % 1024,
                 vp=blocks.vref, fref=FREF, preset_err_hz=preset_err, e0_ps=float(e_ps[0]))
    e_model = np.asarray(step_response(osc, state, cycles=len(e_ps),
                                       workdir=run_dir / "model_step"))
    n = min(len(e_model), len(e_ps))
    if n < 16:
        raise RuntimeError(f"the model gave {len(e_model)} edges")
    gap = np.abs(e_model[:n] - e_ps[:n])
    agree = float(np.max(gap) / abs(e_ps[0]) * 100)
    np.savetxt(run_dir / "loop_errors.txt", np.column_stack(
        [(refs[:n] - refs[0]) * 1e9, e_ps[:n], e_model[:n]]),
        header="t_ns e_transistors_ps e_model_ps (per reference edge from closing; schematic run C "
               "and the model)")
    say(f"common initial state: band {band}, ptrim {ptrim}, fine {fine_c:.3f}, vp - vref "
        f"{vp0 * 1e3:+.2f} mV, f {f_c / 1e9:.6f} GHz (preset error {preset_err / 1e6:+.3f} MHz), "
        f"e0 {e_ps[0]:+.2f} ps; model oscillator: slope {lsb / 1e3:.1f} kHz a code, curvature "
        f"{a2:.1f} Hz a code^2, Kvp {kvp_c[0] / 1e6:.1f} MHz/V (run C)")
    say("phase error per reference edge (ps), transistors (run C) | model:")
    for k in range(n):
        say(f"  {k:3d}  {e_ps[k]:+8.2f} | {e_model[k]:+8.2f}")
    say(f"first three closed edges: vp - vref {vp0 * 1e3:+.2f} -> {vp_3 * 1e3:+.2f} mV (mean), "
        f"arbiter (bb0, bb1) {', '.join(f'({int(a)}, {int(b)})' for a, b in bb)}, e "
        f"{e_ps[0]:+.2f} -> {e_ps[2]:+.2f} ps; oscillator cycles over the last ten reference "
        f"cycles {n_osc}; largest model gap {np.max(gap):.2f} ps at edge {int(np.argmax(gap))}")

    if FULL:
        lock_err, lock_run = float(np.max(np.abs(e_ps[-32:]))), "run C (transistors, full)"
        if len(e_ps) < 64:
            raise RuntimeError("the full run closed fewer than 64 cycles")
    else:
        lock_err = finish_settle(job_s, s_info, vdd)
        lock_run = "run S (behavioural oscillator and dividers on the measured curve)"
    say(f"lock_err_ps from {lock_run}; count_err, sign_ok, agree_pct, power_mw from run C "
        f"(transistors); preset_err_mhz from run C's open window; figures schematic, noiseless "
        f"(no random jitter is claimed from them)")
    say(f"minutes: CPU of each ngspice run above (one thread each); run C {cpu_c / 60:.1f} CPU; "
        f"the loop part {(time.time() - t_bench) / 60:.1f} wall")
    print(f"preset_err_mhz = {preset_err / 1e6:.4f}")
    print(f"lock_err_ps = {lock_err:.3f}")
    print(f"count_err = {count_err}")
    print(f"sign_ok = {sign_ok}")
    print(f"agree_pct = {agree:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"loop_run_min = {cpu_c / 60:.2f}")


def kvp_in_run(wc, refs, fine_c, a1, a2, tau_dac):
    """Kvp from run C's closed cycles: f per period less the fine curve's part, against vp, with
    an offset and a drift in time."""
    tc = wc.t_osc
    i = np.nonzero((tc[:-1] > refs[0]) & (tc[1:] < refs[-1]))[0]
    tm = (tc[i] + tc[i + 1]) / 2
    fi = 1.0 / (tc[i + 1] - tc[i])
    # the fine code through the DAC's output pole, on a 2.5 ps grid
    tg = np.arange(wc.t[0], wc.t[-1], 2.5e-12)
    kg = np.interp(tg, wc.t, wc.fine)
    if tau_dac > 0:
        a = np.exp(-2.5e-12 / tau_dac)
        kf = np.empty_like(kg)
        acc = float(np.mean(kg[(tg > refs[0] - 10e-9) & (tg < refs[0])]))
        i0 = np.searchsorted(tg, refs[0] - 10e-9)
        kf[:i0] = acc
        for j in range(i0, len(kg)):
            acc = a * acc + (1 - a) * kg[j]
            kf[j] = acc
        kg = kf
    dk = np.interp(tm, tg, kg) - fine_c
    v = np.interp(tm, wc.t, wc.vp)
    y = fi - a1 * dk - a2 * dk * dk
    if np.ptp(v) < 0.005:
        raise RuntimeError(f"run C: vp moved only {np.ptp(v) * 1e3:.1f} mV after closing")
    m = np.column_stack([np.ones_like(tm), tm - tm.mean(), v])
    sol, *_ = np.linalg.lstsq(m, y, rcond=None)
    return float(sol[2]), float(v.min()), float(v.max())


def start_settle(deck, blocks, band, ptrim, fine_c, f_c, vp0, a1, a2, kvp, d_ref, vdd):
    """Run S from run C's state: the same codes and fraction, the oscillator at run C's measured
    frequency there, e0 about +STEP_PS at the first closed edge."""
    tref = 1.0 / FREF
    t_close = 26e-9 + tref / 2                      # mid-cycle; the logic closes at its next edge
    rises = list(np.arange(1e-9, t_close + (SETTLE_CYCLES + 4) * tref, tref))
    t_stop = t_close + (SETTLE_CYCLES + 2) * tref
    # the accumulator's divided edge j lands at t0 + j tref - x / (N fref), x = (f_c - N fref) t;
    # it reaches the detectors through a ref_in as the reference does, so both see d_ref
    j = int(np.searchsorted(rises, t_close + tref))
    t_j = rises[j]
    t0 = t_j + STEP_PS * 1e-12 + (f_c - N * FREF) * t_j / (N * FREF) - j * tref
    subst = {"F_C": f"{f_c:.6f}", "F_NOM": f"{N * FREF:.1f}", "FINE_C": f"{fine_c:.6f}",
             "A1": f"{a1:.6g}", "A2": f"{a2:.6g}", "KVP": f"{kvp:.6g}", "VP_C": f"{vp0:.6g}",
             "FREF": f"{FREF:.6g}", "NDIV": str(N), "T0": f"{t0:.6e}",
             "TAU_DAC": f"{max(blocks.tau_dac, 1e-12):.6g}",
             **_edge("T_CLOSE", t_close), "BAND": str(band), "PTRIM": str(ptrim),
             "FINE": f"{fine_c:.4f}"}
    job = deck.start_settle("S", subst, rises, t_stop)
    say(f"run S started: f {f_c / 1e9:.6f} GHz at fine {fine_c:.3f}, slope {a1 / 1e3:.1f} kHz a "
        f"code, curvature {a2:.1f} Hz a code^2, Kvp {kvp / 1e6:.1f} MHz/V, DAC tau "
        f"{blocks.tau_dac * 1e9:.2f} ns, {SETTLE_CYCLES} closed cycles")
    return job, dict(t_close=t_close)


def finish_settle(job, info, vdd):
    d = np.loadtxt(job.wait(), skiprows=1)
    t, ref, fdiv, vp, dk, cp_en = (d[:, i] for i in range(6))
    t_ref = _crossings(t, ref - vdd / 2)
    t_div = _crossings(t, fdiv - vdd / 2)
    on = t[np.nonzero(cp_en > vdd / 2)[0]]
    if not len(on):
        raise RuntimeError("run S: cp_en never rose")
    refs = t_ref[(t_ref > on[0]) & (t_ref < t[-1] - 1e-9)]
    e = np.array([t_div[np.argmin(np.abs(t_div - tr))] - tr for tr in refs]) * 1e12
    if len(e) < SETTLE_CYCLES - 4:
        raise RuntimeError(f"run S: only {len(e)} closed reference edges")
    np.savetxt(Path(job.dir) / "loop_S_errors.txt",
               np.column_stack([(refs - refs[0]) * 1e9, e, np.interp(refs, t, vp) * 1e3,
                                np.interp(refs, t, dk)]),
               header="t_ns e_ps vp_mv dk_codes (run S, per reference edge from closing)")
    say(f"run S: e0 {e[0]:+.2f} ps; e every 8th edge: "
        + " ".join(f"{x:+.1f}" for x in e[::8]) + f"; last 32 within {np.max(np.abs(e[-32:])):.2f}"
        f" ps")
    return float(np.max(np.abs(e[-32:])))
