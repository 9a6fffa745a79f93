"""wink-lock `loop` bench, transistor part: the loop on transistors and its comparison with the model
(called by benches/winklock.py after the loop's fit at this corner, fitted() below).

One run of the whole transistor loop to settling takes about an hour a corner (about 6 ns of loop
per CPU minute with its some 800 PSP devices at the 2.5 ps step), past the 30-minute slot, so CI
uses the specification's two-run form ("The check"); the full run is `make loop-full`
(WINKLOCK_LOOP_FULL=1). Runs, all on the corner's models and the listed cells, at most three at once:

  runs P  the oscillator side with the divider chain to div_out and ref_in (benches/loop_open.sp),
          open, at D_OPEN either side of the table's fine code, each writing its window
          (T_OPEN .. T_WIN) as it passes. The upper run goes on with two pump pulses: the
          small-signal Kvp at vref.
  run D   the same open deck at the code where the two windows' secant meets N fref, on to
          T_COURSE: the third point of the fine curve (a parabola through the points nearest
          the target) and the open-loop frequency's course after the window (the core's drift,
          held at its last value beyond), which run C's reference, sign_ok and the model carry.
          Run again at the curve's code if that lies more than D_COURSE codes off.
  run C   transistors (benches/loop_tr.sp): open loop (hold) from the run state (the kick at
          T_KICK) at the open runs' fine code and fraction; the frequency over the window less
          N fref is preset_err_mhz.
          The run pauses at T_PAUSE and writes its waveforms; from its own divided edges, its
          window's frequency and the course, the bench sets the moved reference train (+30 ps
          of phase error at the first closed edge) and loop_en, and the run goes on closed in
          top gear for CLOSED_EDGES reference edges.
  run S   the settling run (benches/loop_behav.sp), started from run C's state at its pause:
          oscillator and the first three divider stages one phase accumulator on the open runs'
          fine curve and Kvp; the fourth div_tspc, div_out, ref_in, pfd, cp with its filter, bbpd
          and bias on transistors; the logic through d_cosim; SETTLE_CYCLES closed reference
          cycles.

Phase error e = t(fdiv rising) - t(ref rising) at the detector inputs (div_out's output against
ref_in's ref), per reference edge.
  lock_err_ps   largest |e| over the last 32 reference edges of run S (run C with
                WINKLOCK_LOOP_FULL=1)
  count_err     |oscillator cycles over the last ten reference cycles of run C (its phase read at
                both edges, to the nearest cycle) less 10 N|
  sign_ok       1 when, over run C's first three closed edges, vp moves and every arbiter decision
                points the way that reduces e0, and the loop's correction (e less the open-loop
                course e would take from e0 with the measured frequency and drift) opposes e0
  agree_pct     largest |e_model - e_transistors| over run C's closed edges, as a share of e0;
                the model starts from run C's state (its window's frequency and the open-loop
                course after it, DR-14; the closing edge, where the pump is still off, at its e,
                and the arbiter's pair that the logic samples there) with the open runs' fine
                curve and Kvp and the fit's pump and detectors; no gain of the model is taken
                from run C
  power_mw      vdd times the mean supply current over run C's closed cycles
"""
import os
import pickle
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from model.blocks import BANDS
from model.fit import _crossings, fit_loop, kit_subckts
from model.linear import logic_table
from model.loop import MeasuredOsc
from tail_codes import code as tail_code

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop_tr.sp"
OPEN_DECK = ROOT / "benches" / "loop_open.sp"
BEHAV = ROOT / "benches" / "loop_behav.sp"

N = 32
FREF = 250e6                 # the loop run's reference (N fref = 8.0 GHz)
STEP_PS = 30.0               # reference phase error at closing (reference first)
# The runs start in the run state, as the fit's oscillator decks do: osc_en high from the operating
# point (the regulator at its run level), the tank kicked near its swing. Started through the start
# level instead, the core drifted 0.7 MHz over run C's closed cycles and was still moving 75 ns
# after enable; from the kick it settles within about 20 ns, the DAC's step included, and moves
# some 0.3 MHz more over the next 35 ns (typ).
T_KICK = 0.2e-9              # the start kick into the tank
T_DIVREL = 8e-9              # divider reset released (the oscillator running by then)
T_PLOFF = 18e-9              # preset_load falls: high over two clk_dig rising edges after reset
T_OPEN = 20e-9               # the DAC settled from the logic's first outputs (about 7 tau_dac)
T_MEAS = 5e-9                # open-loop frequency measured over T_OPEN .. T_WIN (40 cycles)
T_WIN = T_OPEN + T_MEAS
T_PAUSE = T_WIN + 0.2e-9     # run C and the open runs write their window here
GAP_REF = 2.5e-9             # the first moved reference edge after the last one before the pause
FULL = os.environ.get("WINKLOCK_LOOP_FULL") == "1"
CLOSED_EDGES = 90 if FULL else 16    # closed reference edges of run C (count over the last ten)
SETTLE_CYCLES = 128          # run S: closed reference cycles (settling, then the last 32 judged)
EDGE = 50e-12                # bench edges
T_CODE = 100e-12             # the logic's first outputs: d_cosim's delay in loop_tr.sp
D_OPEN = 96                  # open runs at the table's code +- this many codes (about 15-25 MHz)
T_PULSE = 100e-12            # the Kvp run's pump pulses: some 30 mV on vp
T_HOLD_OFF = T_WIN + 1e-9
T_UP, T_DN = T_HOLD_OFF + 0.5e-9, T_HOLD_OFF + 6.5e-9    # each decay watched 6 ns (tau 5 ns)
T_KVP_END = T_DN + 6e-9
# run C's end at the latest: moved edge 0 within GAP_REF + one period of the pause, the first
# closed edge moved edge 1 or 2, then CLOSED_EDGES edges and the last one's divided edge
T_C_MAX = T_PAUSE + GAP_REF + (3 + CLOSED_EDGES) / FREF + 1.2e-9
T_TRACK = T_PAUSE + 14e-9   # the course run writes its course here: near the closing edge
# The course run's end, past the fourth closed edge (sign_ok) at the latest closing; the model
# holds the course's last value beyond. Cut from T_PAUSE + 40 ns, where the course still moves
# 0.06 MHz in 10 ns: at typ agree_pct 8.23 % with it, 7.43 % to T_PAUSE + 26 ns.
T_COURSE = T_PAUSE + 26e-9
D_COURSE = 48                # the middle open run's course serves run C within this many codes
VECS_C = ("v(ref) v(fdiv) v(tp)-v(tn) v(vp)-v(vref) v(fine_code) v(l_cp_en) v(refin) i(Vdd) "
          "v(bb0) v(bb1) v(clk_dig)")


def say(msg):
    print(f"# {msg}", flush=True)


def _pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def ref_pwl(rises, vdd, tref, node="refsrc"):
    """Reference source: 50 % duty, 50 ps edges, a rising edge at each time in `rises`."""
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t - EDGE / 2, 0.0), (t + EDGE / 2, vdd),
                (t + tref / 2 - EDGE / 2, vdd), (t + tref / 2 + EDGE / 2, 0.0)]
    lines = ["* written by benches/loop_tr.py: the reference's rising edges of this run",
             f"V{node} {node} 0 pwl("]
    for i in range(0, len(pts), 4):
        lines.append("+ " + _pwl(pts[i:i + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


_RUNS = []                   # every run started, so that a failure stops those still going


class Job:
    """One ngspice run in the bench's run folder, started now and checked when it is waited for."""

    def __init__(self, run_dir, name, text, out, t_stop):
        self.dir, self.name, self.out, self.t_stop = Path(run_dir), name, Path(run_dir) / out, t_stop
        (self.dir / f"{name}.sp").write_text(text)
        self.out.unlink(missing_ok=True)
        for old in self.dir.glob(f"{name}_*.ok"):
            old.unlink()
        self.cpu = None
        self.t0 = time.time()
        _RUNS.append(self)
        self.proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
                                     cwd=self.dir, stdout=subprocess.DEVNULL,
                                     stderr=subprocess.DEVNULL)

    def _reap(self, block=True):
        """Collects the run's exit and CPU time once it has ended; False while it runs."""
        if self.cpu is None:
            pid, status, usage = os.wait4(self.proc.pid, 0 if block else os.WNOHANG)
            if pid == 0:
                return False
            self.proc.returncode = os.waitstatus_to_exitcode(status)
            self.cpu = usage.ru_utime + usage.ru_stime
            self.wall = time.time() - self.t0
        return True

    def stop(self):
        """Ends this run if it is still going (a sibling failed)."""
        if self.cpu is None:
            if not self._reap(block=False):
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
            if self._reap(block=False):
                self._check(self.proc.returncode, self.dir / out)
                if not flag.exists():
                    raise RuntimeError(f"run {self.name} ended without writing {out}")
                break
            time.sleep(1)
        self._check(None, self.dir / out)
        return self.dir / out

    def wait(self):
        """Waits for the run, checks it, and returns its output file; `cpu` is its CPU time, s."""
        self._reap()
        self._check(self.proc.returncode, self.out)
        say(f"run {self.name}: {self.t_stop * 1e9:.0f} ns simulated in {self.cpu / 60:.1f} CPU "
            f"minutes ({self.t_stop * 1e9 / max(self.cpu, 1) * 60:.0f} ns a minute), "
            f"{self.wall / 60:.1f} minutes wall")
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


WAIT_GO = """# written by benches/loop_tr.py: run C waits here for the bench's go flag ($1)
i=0
while [ ! -f "$1" ] && [ $i -lt 6000 ]; do sleep 0.2; i=$((i + 1)); done
"""


def _part_lines(name, vecs, t_parts):
    """Control lines that pause at each time of t_parts, write the waveforms so far and a flag,
    and go on: part files {name}_part{i}.dat with flags {name}_part{i}.ok."""
    lines = [f"stop when time > {_ns(t_parts[0])}"] if t_parts else ["* no pause"]
    part = []
    for i, t in enumerate(t_parts):
        part += [f"wrdata {name}_part{i}.dat {vecs}", f"shell echo done > {name}_part{i}.ok",
                 "* a pause condition stays armed until deleted", "delete all"]
        if i + 1 < len(t_parts):
            part.append(f"stop when time > {_ns(t_parts[i + 1])}")
        part.append("resume")
    return "\n".join(lines), "\n".join(part) or "* no part file"


class LoopDeck:
    """Runs of benches/loop_tr.sp (run C), benches/loop_open.sp (the oscillator side open) and
    benches/loop_behav.sp (run S) in the bench's run folder."""

    def __init__(self, run_dir, vvp, vdd, tail):
        self.dir, self.vvp, self.vdd, self.tail = Path(run_dir), vvp, vdd, tail

    def _ref(self, name, rises, node="refsrc"):
        (self.dir / f"refpwl_{name}.inc").write_text(ref_pwl(rises, self.vdd, 1.0 / FREF, node))

    def start_c(self, name, band, ptrim, fine, rises, t_stop):
        """Run C: the reference's edges before the pause in `rises`; after it, the moved train and
        loop_en from go_c()."""
        (self.dir / "wait_go.sh").write_text(WAIT_GO)
        # ngspice lowers the case of a file name read in backquotes
        for f in ("go.ok", "td_ref.txt", "td_len.txt", "t_end.txt"):
            (self.dir / f"loop_{name.lower()}_{f}").unlink(missing_ok=True)
        tref = 1.0 / FREF
        subst = {"ROOT": str(ROOT), "VVP": str(self.vvp), "RUN": name, "RUNL": name.lower(),
                 "BAND": str(band), "PTRIM": str(ptrim), "FINE": f"{fine:.4f}",
                 "TAIL": str(self.tail),
                 "T_KICK": _ns(T_KICK), **_edge("T_DIVREL", T_DIVREL), **_edge("T_PLOFF", T_PLOFF),
                 "T_PAUSE": _ns(T_PAUSE), "TSTOP": _ns(t_stop), "VECS": VECS_C,
                 "VDD": f"{self.vdd:.4g}", "T_HIGH": _ns(tref / 2 - EDGE), "T_REF": _ns(tref)}
        self._ref(name, rises, "refpwl")
        (self.dir / f"loop_{name.lower()}_view.txt").unlink(missing_ok=True)
        return Job(self.dir, f"loop_{name}", _fill(DECK, subst), f"loop_{name}.dat", t_stop)

    def go_c(self, name, t_moved0, t_len, t_end):
        """Run C goes on: moved train's first rising edge (its middle) at t_moved0, loop_en's
        rise at t_len, the run's end at t_end."""
        for f, t in (("td_ref", t_moved0 - EDGE / 2), ("td_len", t_len), ("t_end", t_end)):
            (self.dir / f"loop_{name.lower()}_{f}.txt").write_text(f"{t:.6e}\n")
        (self.dir / f"loop_{name.lower()}_go.ok").write_text("go\n")

    def start_open(self, name, band, ptrim, fine, rises, t_stop, kvp=False, t_parts=()):
        """The oscillator side alone at integer codes, stepped from 0 at T_CODE as the logic's
        first outputs are in the loop deck; with kvp, the pump pulses after the window."""
        lines = [f"* written by benches/loop_tr.py: codes of open run {name}"]
        for pin, code, nbits in (("fine", fine, 10), ("band", band, 4), ("ptrim", ptrim, 3),
                                 ("tail", self.tail, 4)):
            for b in range(nbits):
                v = self.vdd * ((code >> b) & 1)
                lines.append(f"V{pin}{b} l_{pin}{b} 0 pwl(0 0 {_ns(T_CODE)} 0 "
                             f"{_ns(T_CODE + 30e-12)} {v:.4g})")
        (self.dir / f"open_codes_{name}.inc").write_text("\n".join(lines) + "\n")
        self._ref(name, rises)
        never = 1e-6
        t_up, t_dn, t_hold = (T_UP, T_DN, T_HOLD_OFF) if kvp else (never, never, never)
        pause, part = _part_lines(f"open_{name}", OPEN_VECS, list(t_parts))
        subst = {"ROOT": str(ROOT), "RUN": name, "T_CODE": _ns(T_CODE),
                 "T_KICK": _ns(T_KICK), **_edge("T_DIVREL", T_DIVREL), **_edge("T_HOLD", t_hold),
                 **_edge("T_UP", t_up), **_edge("T_UP_F", t_up + T_PULSE),
                 **_edge("T_DN", t_dn), **_edge("T_DN_F", t_dn + T_PULSE),
                 "T_PULSE": f"{T_PULSE * 1e12:.0f} ps", "TSTOP": _ns(t_stop),
                 "PAUSE": pause, "PART": part, "VECS": OPEN_VECS}
        return Job(self.dir, f"open_{name}", _fill(OPEN_DECK, subst), f"open_{name}.dat", t_stop)

    def start_settle(self, name, subst, rises, t_stop):
        self._ref(name, rises)
        (self.dir / f"loop_{name.lower()}_view.txt").unlink(missing_ok=True)
        subst = {"ROOT": str(ROOT), "VVP": str(self.vvp), "RUN": name, "RUNL": name.lower(),
                 "TSTOP": _ns(t_stop), "TAIL": str(self.tail), **subst}
        return Job(self.dir, f"loop_{name}", _fill(BEHAV, subst), f"loop_{name}.dat", t_stop)


OPEN_VECS = "v(tp)-v(tn) v(ref) v(fdiv) v(refin) v(vp)-v(vref)"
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

    def course(self, bin_s=1e-9):
        """The open-loop frequency's course from the window on: (bin middles, f less the window's
        f), one bin each bin_s (8 periods), no pump pulse in this run."""
        tc = self.t_osc[self.t_osc >= T_OPEN]
        tm, fi = (tc[:-1] + tc[1:]) / 2, 1.0 / np.diff(tc)
        edges = np.arange(T_OPEN, tm[-1] + bin_s / 2, bin_s)
        t_b, f_b = [], []
        for a in edges[:-1]:
            sel = (tm >= a) & (tm < a + bin_s)
            if np.sum(sel) >= 4:
                t_b.append(float(np.mean(tm[sel])))
                f_b.append(float(np.mean(fi[sel])))
        if len(t_b) < 4:
            raise RuntimeError(f"open run at fine {self.code}: no course after its window")
        return np.array(t_b), np.array(f_b) - self.f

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


def logic_view(path, t_div, t0, t1, what, swing=True):
    """The logic's view of the IP's nets in a run (the wrapper's file, a row at each clk_dig rise:
    ns, osc_en, div_rst_n, swing_hi and swing_ok after the synchroniser, ref_lost, lol, the fdiv
    counter): from t0 to t1 the strap keeps osc_en and div_rst_n high, ref_lost and lol stay low,
    swing_ok reads high (swing: the tank's own osc_pk), and the counter gains the divided edges
    that the deck's fdiv made. Returns a line for the log."""
    if not Path(path).exists():
        raise RuntimeError(f"{what}: the logic wrote no view ({Path(path).name})")
    v = np.loadtxt(path, ndmin=2)
    t = v[:, 0] * 1e-9
    r = v[(t >= t0) & (t <= t1)]
    if len(r) < 6:
        raise RuntimeError(f"{what}: the logic's view holds {len(r)} clk_dig rises in "
                           f"{t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns")
    bad = [n for n, c in (("osc_en low", 1), ("div_rst_n low", 2)) if np.any(r[:, c] != 1)]
    bad += [n for n, c in (("ref_lost", 5), ("lol", 6)) if np.any(r[:, c] != 0)]
    if swing and np.any(r[:, 4] != 1):
        bad.append("swing_ok low")
    # the counter's value at a rise is the fdiv-domain count at the rise two before
    # (synchroniser), so it counts the divided edges from that rise on
    i = np.nonzero((t[:-2] >= t0) & (t[2:] <= t1))[0]
    if len(i) < 4:
        raise RuntimeError(f"{what}: too few clk_dig rises to read the logic's fdiv counter")
    n_deck = int(np.sum((t_div >= t[i[0]]) & (t_div < t[i[-1]])))
    n_logic = int(v[i[-1] + 2, 7] - v[i[0] + 2, 7]) % 1024
    if abs(n_logic - n_deck) > 1:
        bad.append(f"counter gained {n_logic} against {n_deck} divided edges")
    if bad:
        raise RuntimeError(f"{what}: the logic's view of the IP's nets, {t0 * 1e9:.1f}-"
                           f"{t1 * 1e9:.1f} ns: " + ", ".join(bad))
    return (f"{what}: the logic saw, over {len(r)} clk_dig rises ({t0 * 1e9:.1f}-{t1 * 1e9:.1f} "
            f"ns), osc_en and div_rst_n high (strap), ref_lost and lol low, swing_ok "
            f"{'high (osc_pk)' if swing else 'a bench level'}, swing_hi "
            f"{'high' if np.all(r[:, 3] == 1) else 'low' if np.all(r[:, 3] == 0) else 'both'}"
            f", its fdiv counter +{n_logic} against {n_deck} divided edges of the deck")


class Waves:
    """Run C's waveforms (or the part written at its pause)."""

    def __init__(self, path, vdd):
        d = np.loadtxt(path, skiprows=1)
        (self.t, self.ref, self.fdiv, self.vd, self.vp, self.fine, self.cp_en, self.refin,
         self.idd, self.bb0, self.bb1, self.clk) = (d[:, i] for i in range(12))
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
        refs = self.t_ref[(self.t_ref > t0) & (self.t_ref < self.t[-1] - 0.5e-9)]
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


def divided_edges(t_last, f_of_t, n):
    """The n divided edges after the one at t_last: each N oscillator cycles at f_of_t(t)."""
    tg = np.arange(t_last, t_last + (n + 2) * N / 7.0e9, 1e-12)
    cyc = np.concatenate([[0.0], np.cumsum(f_of_t((tg[:-1] + tg[1:]) / 2) * np.diff(tg))])
    return np.interp(N * np.arange(1, n + 1), cyc, tg)


def open_course(refs, e0, f_of_t):
    """e at each reference edge with the loop open from e0: each divided period N cycles at the
    open-loop frequency f_of_t(t) (the window's frequency and the measured drift)."""
    e = [e0]
    for r in refs[:-1]:
        t_d = r + e[-1]
        t_next = divided_edges(t_d, f_of_t, 1)[0]
        e.append(t_next - (r + 1.0 / FREF))
    return np.array(e)


def fitted(run_dir):
    """The loop's blocks at this corner (model.fit.fit_loop on the corner's cells), printed."""
    env = os.environ
    blocks, figs = fit_loop(run_dir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                            env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), log=say)
    o, d = figs["osc"], figs["det"]
    say(f"corner {env['SIGNOFF_CORNER']}, {env.get('SIGNOFF_TEMP')} C, the loop's block decks "
        f"(schematic):")
    for i, b in enumerate(BANDS):
        say(f"  band {b:2d}: f(fine 0/512/1023) "
            + " / ".join(f"{x / 1e9:.4f}" for x in o["f_bf"][i]) + " GHz")
    say(f"  DAC tau {blocks.tau_dac * 1e9:.2f} ns; Icp up "
        + "/".join(f"{i * 1e6:.1f}" for i in blocks.icp_up) + " uA, down "
        + "/".join(f"{i * 1e6:.1f}" for i in blocks.icp_dn)
        + f" uA (vref -0.15/0/+0.15 V); R {blocks.r_f / 1e3:.2f} kohm; C on vp "
        f"{blocks.c_f * 1e12:.3f} pF; vref {blocks.vref:.3f} V; PFD reset pulse "
        f"{blocks.t_rst * 1e12:.0f} ps")
    say(f"  detectors on the IP's divided path (det_q.sp, vp held at vref): charge "
        + ", ".join(f"{e * 1e12:+.1f} ps {q * 1e15:+.2f}" for e, q in blocks.q_e[::2])
        + f" fC; slope over 12 ps {d['g'] * 1e6:.1f} uA (Icp at vref "
        f"{blocks.icp(blocks.vref)[0] * 1e6:.1f} up, {blocks.icp(blocks.vref)[1] * 1e6:.1f} down), "
        f"charge at e = 0 that of {d['x_off'] * 1e12:+.2f} ps; arbiter flips at "
        f"{blocks.bb_offset * 1e12:+.2f} ps (between points {d['bb_step'] * 1e12:.1f} ps apart); "
        f"fourth stage's clock to fdiv {blocks.t_div_last * 1e12:.1f} ps")
    with open(Path(run_dir) / "loop_blocks.pkl", "wb") as fh:
        pickle.dump(blocks, fh)
    return blocks


def main(blocks, run_dir, step_response):
    try:
        _main(blocks, run_dir, step_response)
    except BaseException:
        for j in _RUNS:
            j.stop()
        raise


def _main(blocks, run_dir, step_response):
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
    # the held tail_trim code (benches/tail_codes.py): the logic's preset in run C and run S
    # (+tail); in the open runs, bench sources that step from 0 at T_CODE as the logic's outputs
    # do. The core keeps its start's history past the window: a code held from the operating
    # point leaves vg some mV off run C's, some MHz at slow.
    tail = tail_code(os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"]))
    deck = LoopDeck(run_dir, vvp_dir / "pll_ctrl_cosim.vvp", vdd, tail)

    # The first preset: the band whose fine mid lies nearest N fref at its ptrim in the logic's
    # table, its fine code from the fitted table.
    table = logic_table()
    band = int(np.argmin([abs(blocks.fine_for(b, f_target, table[b]) - 512) for b in range(16)]))
    ptrim = table[band]
    fine_a = blocks.fine_for(band, f_target, ptrim)
    if not 0 <= fine_a <= 1023:
        raise RuntimeError(f"no band holds {f_target / 1e9:.3f} GHz inside its fine range")
    say(f"preset from the fitted table: band {band}, ptrim {ptrim}, fine {fine_a:.3f}; tail_trim "
        f"{tail} (benches/tail_codes.py at {os.environ['SIGNOFF_PROCESS']}, "
        f"{float(os.environ['SIGNOFF_TEMP']):.0f} C)")

    # Round 1: the oscillator side open at D_OPEN either side of the table's code, each writing
    # its window; the upper run goes on to the Kvp pulses. (The table's fine curve is a
    # three-point fit whose slope near the code can be half the real one, so the curve is
    # measured here.)
    rises = list(np.arange(1e-9, T_C_MAX + 2 * tref, tref))
    k_mid = int(round(min(max(fine_a, D_OPEN), 1023 - D_OPEN)))
    k_lo, k_hi = k_mid - D_OPEN, k_mid + D_OPEN
    jobs = {k_lo: deck.start_open(f"P{k_lo}", band, ptrim, k_lo, rises, T_PAUSE),
            k_hi: deck.start_open(f"P{k_hi}", band, ptrim, k_hi, rises, T_KVP_END, kvp=True,
                                  t_parts=(T_PAUSE,))}
    job_s = None
    opens = {k_hi: OpenRun(jobs[k_hi].wait_part(f"open_P{k_hi}_part0.dat",
                                                f"open_P{k_hi}_part0.ok"), k_hi, vdd),
             k_lo: OpenRun(jobs[k_lo].wait(), k_lo, vdd)}
    f_lo, f_hi = opens[k_lo].f, opens[k_hi].f
    if f_hi <= f_lo:
        raise RuntimeError(f"open runs: f falls from fine {k_lo} to {k_hi}")
    est = k_lo + (f_target - f_lo) * (k_hi - k_lo) / (f_hi - f_lo)
    k_sec = est

    # Round 2: the course run D at the secant's code (its third point, near the target), on to
    # T_COURSE: the open-loop frequency's course after the window, which run C's reference,
    # sign_ok and the model carry. Re-aimed while the curve's code lies more than D_COURSE from
    # it. A middle run at the table's code, often too far off to give the course, is not run.
    for _ in range(3):
        k_d = int(round(min(max(est, 0), 1023)))
        while k_d in opens:
            k_d += 1 if k_d < 1023 else -1
        name_d = f"D{k_d}"
        job_d = deck.start_open(name_d, band, ptrim, k_d, rises, T_COURSE,
                                t_parts=(T_PAUSE, T_TRACK))
        opens[k_d] = OpenRun(job_d.wait_part(f"open_{name_d}_part0.dat",
                                             f"open_{name_d}_part0.ok"), k_d, vdd)
        fine_c, lsb, a2, used = fine_curve([(k, r.f) for k, r in opens.items()], f_target)
        if abs(fine_c - k_d) <= D_COURSE:
            break
        job_d.stop()
        est = fine_c
    else:
        raise RuntimeError(f"the fine curve's code {fine_c:.1f} still lies more than {D_COURSE} "
                           f"codes from the course run's after three course runs")
    say(f"open-loop windows (fine code: MHz from N fref, drift over the window MHz/ns; the "
        f"secant's code {k_sec:.1f}): "
        + ", ".join(f"{k}: {(r.f - f_target) / 1e6:+.3f} ({r.drift / 1e15:+.3f})"
                    for k, r in sorted(opens.items())))
    say(f"fine curve through codes {', '.join(f'{k:.0f}' for k, _ in used)}: fine "
        f"{fine_c:.3f}, slope {lsb / 1e3:.1f} kHz a code, curvature {a2:.1f} Hz a code^2 "
        f"(table LSB there {blocks.fine_lsb(band, fine_c) / 1e3:.1f} kHz)")
    if not 0 <= fine_c <= 1023:
        raise RuntimeError(f"corrected fine code {fine_c:.1f} outside 0..1023")

    # Round 3: run C at the curve's preset, its reference edges up to the pause unmoved, beside
    # the course run.
    base = [t for t in rises if t <= T_PAUSE - 0.3e-9]
    job_c = deck.start_c("C", band, ptrim, fine_c, base, T_C_MAX)
    kvp_open, v_lo, v_hi, kvp_res = OpenRun(jobs[k_hi].wait(), k_hi, vdd).kvp()
    say(f"Kvp run (fine {k_hi}): small-signal Kvp {kvp_open / 1e6:.1f} MHz/V over vp - vref "
        f"{v_lo * 1e3:+.1f} .. {v_hi * 1e3:+.1f} mV (period residual {kvp_res / 1e3:.0f} kHz "
        f"rms); the fit's secant {blocks.kvp(band, ptrim) / 1e6:.1f} MHz/V")

    # Run C's pause: its window, its divided edges, ref_in's delay and clk_dig's phase; the
    # course carries the frequency from the window to the closing edge.
    wp = Waves(job_c.wait_part("loop_C_part.dat", "loop_C_part.ok"), vdd)
    f_c = wp.freq(T_OPEN, T_WIN)
    preset_err = f_c - f_target
    d_ref = _ref_delay(_crossings(wp.t, wp.refin - vdd / 2), wp.t_ref, T_OPEN - 20e-9)
    vp0 = float(np.mean(wp.vp[(wp.t >= T_OPEN) & (wp.t <= T_PAUSE)]))
    tw = OpenRun(job_d.wait_part(f"open_{name_d}_part1.dat", f"open_{name_d}_part1.ok"),
                 k_d, vdd)
    t_b, d_b = tw.course()

    def f_open(t, t_b=t_b, d_b=d_b):
        return f_c + np.interp(t, t_b, d_b)

    div = wp.t_div[wp.t_div > T_OPEN]
    if not len(div):
        raise RuntimeError("run C: no divided edge in its window")
    pred = divided_edges(div[-1], f_open, 30)
    last = base[-1]
    t_clk = _crossings(wp.t, wp.clk - vdd / 2)
    clk_at_last = bool(np.any((t_clk > last) & (t_clk < last + 1.5e-9)))
    # clk_dig toggles on each reference edge: it rises at moved edges 1, 3, ... when it rose at
    # the last edge before the pause, else at 0, 2, ...; loop_en rises 1 ns before moved edge 0,
    # the logic closes at the next clk_dig rise, and the edge after that is the first closed one
    m = 2 if clk_at_last else 1
    lo = max(last + GAP_REF, T_PAUSE + 1.3e-9)
    moved0 = next((p - STEP_PS * 1e-12 - d_ref - m * tref for p in pred[m:]
                   if p - STEP_PS * 1e-12 - d_ref - m * tref >= lo), None)
    if moved0 is None:
        raise RuntimeError("run C: no divided edge to align the reference to")
    t_len = moved0 - 1e-9
    t_end = min(moved0 + (m + CLOSED_EDGES - 1) * tref + 1.0e-9, T_C_MAX)
    deck.go_c("C", moved0, t_len, t_end)
    job_c.t_stop = t_end
    time.sleep(5)
    job_c._check(None, job_c.dir / "loop_C_part.dat")   # the alter lines took
    t_half = T_OPEN + T_MEAS / 2
    drift_w = (wp.freq(t_half, T_WIN) - wp.freq(T_OPEN, t_half)) / (T_MEAS / 2)
    say(f"run C at its pause: window {(f_c - f_target) / 1e6:+.3f} MHz from N fref (drift "
        f"{drift_w / 1e15:+.3f} MHz/ns), vp - vref {vp0 * 1e3:+.2f} mV, ref_in delay "
        f"{d_ref * 1e12:.1f} ps; "
        f"moved reference from {moved0 * 1e9:.3f} ns, loop_en at {t_len * 1e9:.3f} ns, first "
        f"closed edge expected at moved edge {m}, the open-loop course there "
        f"{(f_open(moved0 + m * tref) - f_c) / 1e6:+.3f} MHz from the window; run ends at "
        f"{t_end * 1e9:.2f} ns")
    if not FULL:
        job_s, s_info = start_settle(deck, blocks, band, ptrim, fine_c, f_c, vp0, lsb, a2,
                                     kvp_open, d_ref, vdd)
    tw = OpenRun(job_d.wait(), k_d, vdd)
    t_b, d_b = tw.course()
    say(f"course run {name_d} (fine {k_d}, run C's {fine_c:.1f}): window "
        f"{(tw.f - f_target) / 1e6:+.3f} MHz from N fref; open-loop course after it "
        + ", ".join(f"{t * 1e9:.0f} ns {np.interp(t, t_b, d_b) / 1e6:+.2f}"
                    for t in np.arange(T_WIN + 5e-9, t_b[-1], 10e-9)) + " MHz; over its last "
        f"10 ns {(np.interp(t_b[-1], t_b, d_b) - np.interp(t_b[-1] - 10e-9, t_b, d_b)) / 1e6:+.3f}"
        " MHz, held beyond")
    wc = Waves(job_c.wait(), vdd)
    state = dict(band=band, ptrim=ptrim, fine_c=fine_c, lsb=lsb, a2=a2, f_c=f_c, vp0=vp0,
                 kvp_open=kvp_open, t_b=t_b, d_b=d_b, cpu_c=job_c.cpu, t_bench=t_bench)
    with open(run_dir / "loop_C_state.pkl", "wb") as fh:
        pickle.dump(state, fh)
    judge(blocks, run_dir, step_response, wc, state, job_s, s_info if job_s else None)


def judge(blocks, run_dir, step_response, wc, st, job_s, s_info):
    """The figures from run C's waveforms and its measured state, the model and run S."""
    vdd, tref, f_target = wc.vdd, 1.0 / FREF, N * FREF
    band, ptrim, fine_c, lsb, a2 = st["band"], st["ptrim"], st["fine_c"], st["lsb"], st["a2"]
    f_c, vp0, kvp_open, t_b, d_b = st["f_c"], st["vp0"], st["kvp_open"], st["t_b"], st["d_b"]
    preset_err, cpu_c, t_bench = f_c - f_target, st["cpu_c"], st["t_bench"]
    t_cl = wc.t_closed()
    _swing_ok(wc.t, wc.vd, t_cl, wc.t[-1], "run C, closed")
    say(logic_view(run_dir / "loop_c_view.txt", wc.t_div, T_OPEN, wc.t[-1] - 1e-9, "run C"))
    refs, e = wc.errors(t_cl)
    if len(e) < 16:
        raise RuntimeError(f"only {len(e)} reference edges after closing in run C")
    e_ps = e * 1e12
    # ten reference cycles: the oscillator's cycles between the 11th-last and the last reference
    # edge, its phase read at both edges (crossings counted, plus the fractions at the ends); the
    # loop still pulls e in over these cycles, so the count is 10 N less the change in e over
    # T_osc, a fraction of a cycle, and an integer count of crossings may read one more or less
    # by where the edges fall between crossings
    cyc = np.arange(len(wc.t_osc), dtype=float)
    n_real = float(np.interp(refs[-1], wc.t_osc, cyc) - np.interp(refs[-11], wc.t_osc, cyc))
    n_cross = int(np.sum((wc.t_osc > refs[-11]) & (wc.t_osc <= refs[-1])))
    count_err = abs(int(round(n_real)) - 10 * N)
    # the closing edge: the last reference edge before the pump's enable (its charge gated off),
    # its e, and the arbiter's pair that the logic samples there
    refs_w, e_w = wc.errors(t_cl - 1.5 * tref)
    lead = refs_w < refs[0] - 0.5 * tref
    if not np.any(lead):
        raise RuntimeError("run C: no reference edge before the first closed one")
    t_lead, e_lead = float(refs_w[lead][-1]), float(e_w[lead][-1])
    if refs[0] - t_lead > 1.5 * tref:
        raise RuntimeError("run C: the closing edge lies more than a reference cycle before the "
                           "first closed one")
    bb_pre = (int(wc.at(wc.bb1, t_lead - 0.15e-9) > vdd / 2) << 1) | \
        int(wc.at(wc.bb0, t_lead - 0.15e-9) > vdd / 2)

    def f_open(t, t_b=t_b, d_b=d_b):
        return f_c + np.interp(t, t_b, d_b)

    # The correction the loop makes: e against the course e would take with the loop open from
    # e0 (the window's frequency and run D's drift after it).
    e_open = open_course(refs, e[0], f_open) * 1e12
    # signs over the first three closed edges (e0 > 0: raise f; e0 < 0: lower it): vp off its
    # level in hold that way, both arbiter outputs saying so after each edge, and e below its
    # open-loop course at the fourth edge (above it for e0 < 0)
    vp_3 = float(np.mean([wc.at(wc.vp, t) for t in np.linspace(refs[0], refs[2], 48)]))
    bb = [(wc.at(wc.bb0, t + tref / 2) > vdd / 2, wc.at(wc.bb1, t + tref / 2) > vdd / 2)
          for t in refs[:3]]
    up = e_ps[0] > 0
    corr = e_ps[3] - e_open[3]
    sign_ok = int(e_ps[0] != 0 and (vp_3 > vp0) == up
                  and all(b0 == up and b1 == up for b0, b1 in bb) and (corr < 0) == up)
    sel = wc.t > refs[0]
    power = vdd * float(-np.trapezoid(wc.idd[sel], wc.t[sel]) / (wc.t[sel][-1] - wc.t[sel][0])) * 1e3

    # The gain that the transistors use in run C's closed cycles: each oscillator period against
    # vp, less the fine code through the DAC's pole (on the open runs' curve) and the measured
    # open-loop course.
    kvp_c = kvp_in_run(wc, refs, fine_c, lsb, a2, blocks.tau_dac, lambda t: f_open(t) - f_c)
    say(f"Kvp in run C's closed cycles (a check, not used by the model) {kvp_c[0] / 1e6:.1f} MHz/V "
        f"over vp - vref {kvp_c[1] * 1e3:+.1f} .. {kvp_c[2] * 1e3:+.1f} mV (with the open-loop "
        f"course taken out; {kvp_c[3] / 1e6:.1f} MHz/V with a straight drift fitted instead); the "
        f"open run's pulses {kvp_open / 1e6:.1f} MHz/V")

    # The model from the same measured state (DR-14), its oscillator the one measured in the open
    # runs: the window's frequency f_c at fine_c, the open-loop course after it (drift, from the
    # first closed edge), the open runs' fine curve and their pulses' Kvp; its pump and detectors
    # are the fit's (the charge against e and the arbiter's flip on the IP's divided path). Run C
    # gives the state only, never a gain. Hold ties vp to the buffered vref that the filter
    # returns to, so vp in hold is the filter's rest: the model's v starts at 0 there.
    state = dict(band=band, ptrim=ptrim, fine=int(np.floor(fine_c)),
                 frac=int(round((fine_c - np.floor(fine_c)) * 1024)) % 1024,
                 vp=blocks.vref, fref=FREF, preset_err_hz=preset_err, e0_ps=float(e_ps[0]),
                 bb_pre=bb_pre, e_lead_ps=e_lead * 1e12)
    runs = {}
    none = np.zeros(0)
    for name, dt, df, kvp in (("drift", t_b - refs[0], d_b, kvp_open),
                              ("none", none, none, kvp_open)):
        osc = MeasuredOsc.about(blocks, f_c=f_c, fine_c=fine_c, a1=lsb, a2=a2, kvp_c=kvp,
                                vp_c=0.0, drift_t=dt, drift_f=df)
        runs[name] = np.asarray(step_response(osc, state, cycles=len(e_ps),
                                              workdir=run_dir / f"model_step_{name}"))
    e_model = runs["drift"]
    n = min(len(e_model), len(e_ps))
    if n < 16:
        raise RuntimeError(f"the model gave {len(e_model)} edges")
    gap = np.abs(e_model[:n] - e_ps[:n])
    agree = float(np.max(gap) / abs(e_ps[0]) * 100)
    agree_none = float(np.max(np.abs(runs["none"][:n] - e_ps[:n])) / abs(e_ps[0]) * 100)
    np.savetxt(run_dir / "loop_errors.txt", np.column_stack(
        [(refs[:n] - refs[0]) * 1e9, e_ps[:n], e_model[:n], runs["none"][:n], e_open[:n]]),
        header="t_ns e_transistors_ps e_model_ps e_model_no_drift_ps e_open_loop_ps (per "
               "reference edge from closing; schematic run C, the model with and without the "
               "measured drift, and e's open-loop course)")
    say(f"common initial state: band {band}, ptrim {ptrim}, fine {fine_c:.3f}, vp - vref "
        f"{vp0 * 1e3:+.2f} mV, f {f_c / 1e9:.6f} GHz over the window (preset error "
        f"{preset_err / 1e6:+.3f} MHz), {(f_open(refs[0]) - f_target) / 1e6:+.3f} MHz at the first "
        f"closed edge, open-loop drift after it " + ", ".join(
            f"{(f_open(refs[0] + k * tref) - f_open(refs[0])) / 1e6:+.2f}" for k in (4, 8, 15))
        + f" MHz at edges 4 / 8 / 15; e0 {e_ps[0]:+.2f} ps; the closing edge before it (pump "
        f"off) at e {e_lead * 1e12:+.2f} ps, the arbiter's pair the logic samples there (bb1, "
        f"bb0) ({bb_pre >> 1}, {bb_pre & 1}); model oscillator: slope "
        f"{lsb / 1e3:.1f} kHz a code, curvature {a2:.1f} Hz a code^2, Kvp {kvp_open / 1e6:.1f} "
        f"MHz/V (the open run's pulses); model pump: the fit's charge against e (offset "
        f"{_q_offset(blocks) * 1e12:+.1f} ps of its slope at e = 0), arbiter flip at "
        f"{blocks.bb_offset * 1e12:+.2f} ps")
    say("phase error per reference edge (ps), transistors (run C) | model | model without the "
        "drift | open loop from e0:")
    for k in range(n):
        say(f"  {k:3d}  {e_ps[k]:+8.2f} | {e_model[k]:+8.2f} | {runs['none'][k]:+8.2f} | "
            f"{e_open[k]:+8.2f}")
    say(f"first three closed edges: vp - vref {vp0 * 1e3:+.2f} -> {vp_3 * 1e3:+.2f} mV (mean), "
        f"arbiter (bb0, bb1) {', '.join(f'({int(a)}, {int(b)})' for a, b in bb)}, e "
        f"{e_ps[0]:+.2f} -> {e_ps[3]:+.2f} ps against {e_open[3]:+.2f} ps open (correction "
        f"{corr:+.2f} ps); oscillator cycles over the last ten reference cycles {n_real:.3f} "
        f"({n_cross} crossings between the two edges); largest "
        f"model gap {np.max(gap):.2f} ps at edge {int(np.argmax(gap))}; agreement "
        f"{agree_none:.1f} % without the drift")

    g, x_off, rms = pump_charge(wc, refs, e, blocks)
    g_model = _q_slope(blocks) / blocks.c_f
    say(f"pump charge per closed edge in run C (a check, not used by the model): vp before each "
        f"edge fitted as v' = (v + g (e + X)) exp(-Tref / RC) with the fit's RC "
        f"{blocks.r_f * blocks.c_f * 1e9:.2f} ns: g {g * 1e-9:.3f} mV/ps (the fit's "
        f"{g_model * 1e-9:.3f}), X {x_off * 1e12:+.1f} ps (the fit's {_q_offset(blocks) * 1e12:+.1f}),"
        f" residual {rms * 1e3:.2f} mV rms")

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
    say(f"minutes: each ngspice run above (one thread each); run C {cpu_c / 60:.1f} CPU; "
        f"the loop part {(time.time() - t_bench) / 60:.1f} wall")
    print(f"preset_err_mhz = {preset_err / 1e6:.4f}")
    print(f"lock_err_ps = {lock_err:.3f}")
    print(f"count_err = {count_err}")
    print(f"sign_ok = {sign_ok}")
    print(f"agree_pct = {agree:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"loop_run_min = {cpu_c / 60:.2f}")


def _q_slope(blocks, span=12.5e-12):
    """The fit's pump charge against e: its slope over |e| <= span (A)."""
    e, q = blocks.q_e[:, 0], blocks.q_e[:, 1]
    sel = np.abs(e) <= span
    return float(np.polyfit(e[sel], q[sel], 1)[0])


def _q_offset(blocks, span=12.5e-12):
    """The fit's charge at e = 0 over its slope (s): the e by which the pump leads the model's
    ideal Icp e."""
    e, q = blocks.q_e[:, 0], blocks.q_e[:, 1]
    sel = np.abs(e) <= span
    g, q0 = np.polyfit(e[sel], q[sel], 1)
    return float(q0 / g)


def kvp_in_run(wc, refs, fine_c, a1, a2, tau_dac, drift):
    """Kvp from run C's closed cycles: f per period less the fine curve's part and the measured
    open-loop course drift(t), against vp with an offset; and, for comparison, with a straight
    drift in time fitted instead of the measured one."""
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
    straight, *_ = np.linalg.lstsq(m, y, rcond=None)
    m = np.column_stack([np.ones_like(tm), v])
    sol, *_ = np.linalg.lstsq(m, y - drift(tm), rcond=None)
    return float(sol[1]), float(v.min()), float(v.max()), float(straight[2])


def pump_charge(wc, refs, e, blocks):
    """The charge that run C's PFD and pump put on vp at each closed edge, against the model's
    Icp e: vp just before each edge, v_next = (v + g (e + X)) exp(-Tref / RC) fitted for g (V/s)
    and X (s) with the fit's RC; returns g, X and the residual (V rms)."""
    a = np.exp(-1.0 / FREF / (blocks.r_f * blocks.c_f))
    vb = np.array([wc.at(wc.vp, r - 50e-12) for r in refs])
    y = vb[1:] / a - vb[:-1]
    m = np.column_stack([e[:-1], np.ones(len(e) - 1)])
    sol, *_ = np.linalg.lstsq(m, y, rcond=None)
    rms = float(np.std((vb[:-1] + m @ sol) * a - vb[1:]))
    return float(sol[0]), float(sol[1] / sol[0]), rms


def start_settle(deck, blocks, band, ptrim, fine_c, f_c, vp0, a1, a2, kvp, d_ref, vdd):
    """Run S from run C's state: the same codes and fraction, the oscillator at run C's measured
    frequency there, e0 about +STEP_PS at the first closed edge."""
    tref = 1.0 / FREF
    t_close = 26e-9 + tref / 2                      # mid-cycle; the logic closes at its next edge
    rises = list(np.arange(1e-9, t_close + (SETTLE_CYCLES + 4) * tref, tref))
    t_stop = t_close + (SETTLE_CYCLES + 2) * tref
    # the accumulator's whole ph j lands at t0 + j tref - x / (N fref), x = (f_c - N fref) t; the
    # fourth divider stage and div_out take t_div_last from there to the detectors, the reference
    # d_ref from its port through ref_in
    j = int(np.searchsorted(rises, t_close + tref))
    t_j = rises[j]
    t0 = (t_j + STEP_PS * 1e-12 + d_ref - blocks.t_div_last
          + (f_c - N * FREF) * t_j / (N * FREF) - j * tref)
    # the divider's reset falls in the fourth stage's clock low after a whole ph: the clock's
    # next rise, at half a ph, turns q low, the one after, at a whole ph, raises it
    k_rel = int(np.ceil((1.5e-9 - t0) / tref - 0.375))
    t_rel = t0 + (k_rel + 0.375) * tref
    subst = {"F_C": f"{f_c:.6f}", "F_NOM": f"{N * FREF:.1f}", "FINE_C": f"{fine_c:.6f}",
             "A1": f"{a1:.6g}", "A2": f"{a2:.6g}", "KVP": f"{kvp:.6g}", "VP_C": f"{vp0:.6g}",
             "FREF": f"{FREF:.6g}", "NDIV": str(N), "T0": f"{t0:.6e}",
             "TAU_DAC": f"{max(blocks.tau_dac, 1e-12):.6g}",
             **_edge("T_CLOSE", t_close), **_edge("T_DIVREL", t_rel), "BAND": str(band),
             "PTRIM": str(ptrim), "FINE": f"{fine_c:.4f}"}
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
    say(logic_view(Path(job.dir) / "loop_s_view.txt", t_div, on[0], t[-1] - 1e-9, "run S",
                   swing=False))
    np.savetxt(Path(job.dir) / "loop_S_errors.txt",
               np.column_stack([(refs - refs[0]) * 1e9, e, np.interp(refs, t, vp) * 1e3,
                                np.interp(refs, t, dk)]),
               header="t_ns e_ps vp_mv dk_codes (run S, per reference edge from closing)")
    say(f"run S: e0 {e[0]:+.2f} ps; e every 8th edge: "
        + " ".join(f"{x:+.1f}" for x in e[::8]) + f"; last 32 within {np.max(np.abs(e[-32:])):.2f}"
        f" ps")
    return float(np.max(np.abs(e[-32:])))
