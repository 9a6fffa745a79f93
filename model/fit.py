"""Fit the model's blocks at one corner from the decks of benches/fit/ on the real cells.

Each deck .includes fit_header.inc (the corner's models and the cells that signoff hands over, the
kit cells the decks use, and the coil) and writes its waveforms or sweeps with wrdata; the figures are
read here. Any ngspice error, missing output or unreadable segment raises FitError: a block that is
not there is never replaced by a default.
"""
import re
import subprocess
from pathlib import Path

import numpy as np

from .blocks import BANDS, DV, DVS, FINES, PTRIMS, Blocks

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "fit"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_inv_1")      # kit cells the fit decks instantiate themselves
NEEDS = {"osc_f": ("osc", "osc_reg", "osc_pk", "bias", "div_cml"),
         "div_cml_noise": ("div_cml",), "div_tspc_noise": ("div_tspc",),
         "div_kick": ("div_cml", "div_buf", "div_tspc"), "cp_i": ("cp", "bias", "osc"),
         "cp_noise": ("cp", "bias", "osc"), "coil_q": (),
         "div_lat": ("div_cml", "div_buf", "div_tspc", "div_out", "ref_in", "pfd", "bbpd"),
         "pfd_rst": ("pfd", "cp", "bias"),
         "osc_isf": ("osc", "osc_reg", "bias", "div_cml"),
         "osc_cyc_noise": ("osc", "bias", "div_cml"),
         "osc_vg_noise": ("osc", "osc_reg", "bias", "div_cml"),
         "osc_drift": ("osc", "osc_reg", "bias", "div_cml"),
         "osc_start": ("osc", "osc_reg", "bias", "div_cml"),
         "edge_noise": ("div_cml", "div_buf", "div_tspc", "div_out", "ref_in", "pfd", "bbpd")}

# Oscillator schedule (osc_f.sp). The run state first: enable high from the operating point (the
# regulator's step latched, vg at the run level, start low), the tank kicked to about its swing by
# a bench charge pulse, one window at band 0 (df/dvg's reference, osc_isf.sp's same window with vg
# raised, and the start deck's swing). Then the IP's own state (ip_deck, below), where the table is
# read. Phase A: fine 512, every band/vp/ptrim point, each vp point settled for the switched
# segments. Phases B and C: the fine code steps to 0, then to 1023; the DAC's output RC settles
# slowly (tau ~ 2-3 ns, and the varactor's channel nodes behind it), so the band the last phase
# ended on is watched in 1 ns windows and fitted as f(t) = f_end + B e^{-t/tau} (f_end and
# tau_dac), and the other bands, measured next, are corrected for the DAC's remaining step (linear
# in code between 512 and the end code). The start-up time comes from its own deck
# (osc_start.sp), started as the IP is.
T_START = 6e-9       # from the run state's kick to its window: the swing within 0.3 %
Q_START = 0.4e-12    # C into tp and out of tn (40 mA for 10 ps): ~0.8 V differential
T_SEG = 1.2e-9       # the run state's window ends here, and a fine phase's segment: 0.4 ns
T_MEAS = 0.8e-9      # settled, the last 0.8 ns measured (about six periods)
T_TAIL = 8e-9        # watched after each fine step (about three DAC time constants; 6 ns put
                     # band 0 at fine 1023 18 MHz high at typ)
T_BAND = 2e-9        # more settling after a band switch (the bank's bias RC and the swing's recovery)
MIN_CYC_SEG = 4      # crossings less one in a segment's window (0.8 ns: 5-6 at 7-8 GHz)
T_VP = 3.5e-9        # a vp step: each segment's node follows through its gates with tau ~0.8 ns
                     # at ss, -40 C, bits 0 and 1 as bit 2 (band 15, ptrim 3, 1.14 V: 1.6 ns
                     # read 6.3 % low, 3.5 ns 0.4 %, against 8.5 ns)
T_PT = 1.0e-9        # a ptrim change at vp = vref (no segment node moves)
T_BANK = 6.5e-9      # a band switch before a Kvp read: the bank's bits creep for ns (8 to 15 at
                     # ss, -40 C: -0.6 MHz/ns at 6.5 ns), so each band's -+DVS pair is read
                     # -, +, - and the two - reads averaged, which takes out a linear drift
MEAS_PTRIMS = (0, 1, 2, 3, 4)   # band 8: no bit, each bit alone, and 3; 5-7 from the bits


def osc_points(last):
    """(band, fine, dv, ptrim, kind, settle, meas), kind 'seg' (settled segment) or 'tail' (DAC
    settling), after the state `last` (band, fine, dv, ptrim). vp steps with ptrim held, ptrim
    steps at vp = vref. Each fine step is watched on the band the previous phase ended on, so no
    band switch lands inside the settling fit."""
    pts = []
    def seg(band, dv, p, kind="seg"):
        nonlocal last
        if band != last[0]:
            settle = T_BANK
        elif dv == last[2]:
            settle = T_PT
        else:
            settle = T_VP
        pts.append((band, 512, dv, p, kind, settle, T_MEAS))
        last = (band, 512, dv, p)
    seg(8, 0.0, 3)
    for dv in (-DVS, DVS, -DV, DV):
        seg(8, dv, 3)
    for p in (4, 2, 1, 0):
        for dv in (0.0, -DVS, DVS):
            seg(8, dv, p)
    for b in (0, 15):
        for dv in (0.0, -DVS, DVS):
            seg(b, dv, 3)
        seg(b, -DVS, 3, "back")
    fines = [(15, 0, "tail"), (8, 0, "seg"), (0, 0, "seg"),
             (0, 1023, "tail"), (8, 1023, "seg"), (15, 1023, "seg")]
    for b, k, kind in fines:
        if kind == "tail":
            pts.append((b, k, 0.0, 3, "tail", 1e-9, T_TAIL - 1e-9))
        else:
            pts.append((b, k, 0.0, 3, "seg", T_SEG - T_MEAS + T_BAND, T_MEAS))
    return pts


class FitError(RuntimeError):
    pass


def _pwl(times_values, t_edge=50e-12):
    s, last = ["0", f"{times_values[0][1]:.6g}"], times_values[0][1]
    for t, v in times_values[1:]:
        if v != last:
            s += [f"{t:.6g}", f"{last:.6g}", f"{t + t_edge:.6g}", f"{v:.6g}"]
            last = v
    return "pwl(" + " ".join(s) + ")"


def _seq(x):
    return list(x) if isinstance(x, (list, tuple)) else [(0.0, x)]


def saved(vectors, control=False):
    """The save line of the vectors that a run writes (expressions such as v(tp)-v(tn) too): by
    default ngspice keeps every node and branch at every step (an osc_drift deck at typ, run side
    by side with and without: 14.0 s against 14.4 s CPU, its output the same to the bit)."""
    names = []
    for v in re.findall(r"[vi]\([^()]*\)", " ".join(vectors)):
        if v not in names:
            names.append(v)
    return ("save " if control else ".save ") + " ".join(names) + "\n"


def deck_saved(deck):
    """.save of what benches/fit/DECK.sp's own wrdata lines write."""
    text = (DECKS / f"{deck}.sp").read_text().replace("\n+", " ")
    return saved(re.findall(r"^wrdata\s+\S+\s+(.*)$", text, re.M))


def codes_inc(vdd, tail, band, fine, ptrim, dv=0.0):
    """The oscillator's codes from inverted bench sources through sg13g2_inv_1, the output stage of
    the sg13g2_buf_1 that carries each of the logic's codes (the same devices and sizes; the
    buffer's input stage took about a tenth of a deck's time). band, fine, ptrim and dv (vp less
    vref) are each a value or a schedule [(t, value)]; tail is the held tail_trim, or None for the
    search's code (Vcode, which the control block alters; 8 from the start)."""
    lines = ["* written by model/fit.py: the codes through kit inverters", ""]
    if tail is None:
        lines.append("Vcode ncq 0 dc 8")
        for bit in range(4):
            lines.append(f"Bt{bit}s t{bit}s 0 V = {vdd:.6g} * (1 - floor(v(ncq) / {2 ** bit} + 0.01)"
                         f" + 2 * floor(v(ncq) / {2 ** (bit + 1)} + 0.01))")
            lines.append(f"Xt{bit}inv t{bit} t{bit}s vdd 0 sg13g2_inv_1")
    for name, nbits, seq in (("b", 4, band), ("f", 10, fine), ("p", 3, ptrim), ("t", 4, tail)):
        if seq is None:
            continue
        seq = _seq(seq)
        for bit in range(nbits):
            tv = [(t, vdd * (1 - ((k >> bit) & 1))) for t, k in seq]
            src = f"dc {tv[0][1]:.6g}" if len(seq) == 1 else _pwl(tv)
            lines.append(f"V{name}{bit}s {name}{bit}s 0 {src}")
            lines.append(f"X{name}{bit}inv {name}{bit} {name}{bit}s vdd 0 sg13g2_inv_1")
    lines.append(f"Vdv vp vrb {_pwl(_seq(dv))}")
    return "\n".join(lines) + "\n"


PROCESS = {"typ": "tt", "slow": "ss", "fast": "ff"}


def held_tail(corner, temp_c):
    """The held tail_trim of this corner and temperature: benches/tail_codes.py's table, which
    every deck but the osc bench's takes (that bench calibrates its own)."""
    import importlib.util
    import os
    spec = importlib.util.spec_from_file_location("tail_codes", ROOT / "benches" / "tail_codes.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    process = os.environ.get("SIGNOFF_PROCESS") or PROCESS.get(corner)
    if process is None:
        raise FitError(f"no process for corner {corner}: the held tail_trim is unknown")
    return int(mod.code(process, float(temp_c)))


def kit_subckts(netlist_text, cells):
    """The kit's subcircuits of `cells` that the netlist signoff handed over does not hold yet."""
    pdk = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))
    kit = pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    extra = []
    for cell in cells:
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist_text, re.M | re.I):
            m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", kit.read_text(), re.M | re.S)
            if m is None:
                raise FitError(f"kit cell {cell} is not in {kit}")
            extra.append(m.group(0))
            netlist_text += "\n" + m.group(0)
    return "\n".join(extra) + "\n"


class Runner:
    """Writes and runs the fit decks in one run folder (signoff's $SIGNOFF_DIR)."""

    def __init__(self, run_dir, header, netlist, log=print):
        self.dir = Path(run_dir)
        self.dir.mkdir(parents=True, exist_ok=True)
        self.netlist_text = Path(netlist).read_text()
        self.log = log
        self.tail = None          # the held tail_trim (held_tail), set before any oscillator deck
        pdk = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))
        osdi = pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\nset ngbehavior=hsa\n"
            + "".join(f"osdi {osdi / (o + '.osdi')}\n" for o in OSDI))
        (self.dir / "fit_kit.inc").write_text(kit_subckts(self.netlist_text, KIT_CELLS))
        coil = ROOT / "models" / "coil.sp"
        if not coil.exists():
            raise FitError("models/coil.sp is missing")
        has_coil = (re.search(r"^\.subckt\s+coil\s", self.netlist_text, re.M | re.I) or
                    re.search(r"^\.include\s+\"?\S*models/coil\.sp", Path(header).read_text(),
                              re.M | re.I))   # signoff's [spice] include hands it over
        (self.dir / "fit_header.inc").write_text(
            f".include {header}\n.include {netlist}\n.include fit_kit.inc\n"
            + ("" if has_coil else f".include {coil}\n"))

    def has_cell(self, cell):
        return re.search(rf"^\.subckt\s+{cell}\s", self.netlist_text, re.M | re.I) is not None

    def run(self, deck, incs=None, outputs=(), alias=None):
        """Run benches/fit/DECK.sp with its include files `incs` written beside it. With an alias,
        the deck and its includes are written under that name, so two runs of one deck can go at
        once."""
        missing = [c for c in NEEDS[deck] if not self.has_cell(c)]
        if missing:
            raise FitError(f"{deck}: cell(s) {', '.join(missing)} not in the netlist "
                           f"(not built yet, or not listed in [library] cells)")
        text = (DECKS / f"{deck}.sp").read_text()
        name = alias or deck
        for inc, body in (incs or {}).items():
            mine = f"{name}_{inc}" if alias else inc
            text = text.replace(f".include {inc}", f".include {mine}")
            (self.dir / mine).write_text(body)
        (self.dir / f"{name}.sp").write_text(text)
        for o in outputs:
            (self.dir / o).unlink(missing_ok=True)
        deck = name
        import time
        t0 = time.time()
        p = subprocess.run(["ngspice", "-b", f"{deck}.sp", "-o", f"{deck}.log"], cwd=self.dir,
                           capture_output=True, text=True)
        wall = time.time() - t0
        log = (self.dir / f"{deck}.log").read_text(errors="replace") if (
            self.dir / f"{deck}.log").exists() else p.stdout + p.stderr
        errs = [ln for ln in log.splitlines() if re.search(
            r"^\s*(error|fatal)|no such|not found|unknown subckt|could not|"
            r"timestep too small|aborted|solution failed|op failed", ln, re.I)]
        if p.returncode != 0 or errs:
            raise FitError(f"{deck}: ngspice failed (rc {p.returncode}): "
                           + "; ".join(errs[:5] or [log[-400:]]))
        for o in outputs:
            f = self.dir / o
            if not f.exists() or f.stat().st_size == 0:
                raise FitError(f"{deck}: no output {o}")
        self.log(f"fit deck {deck}: {wall:.1f} s wall")
        return wall


def _crossings(t, x, rising=True):
    """Times where x crosses 0 (linear interpolation)."""
    s = np.signbit(x)
    idx = np.nonzero(s[:-1] & ~s[1:])[0] if rising else np.nonzero(~s[:-1] & s[1:])[0]
    return t[idx] - x[idx] * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx])


MIN_SWING = 0.2      # V differential peak: less is a ring-down or a failed start, not oscillation


def _freq(tc, t0, t1, min_cycles=10):
    c = tc[(tc >= t0) & (tc <= t1)]
    if len(c) < min_cycles + 1:
        raise FitError(f"osc_f: {len(c)} crossings in {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns "
                       "(not oscillating?)")
    n = np.arange(len(c))
    return 1.0 / np.polyfit(n, c, 1)[0]


def _settling(tw, fw):
    """f(t) = f_end + B e^{-t/tau}: least squares over a grid of tau. Returns f_end, tau."""
    best = None
    for tau in np.linspace(1e-9, 40e-9, 391):
        a = np.column_stack([np.ones_like(tw), np.exp(-tw / tau)])
        sol, res, *_ = np.linalg.lstsq(a, fw, rcond=None)
        r = np.sum((a @ sol - fw) ** 2)
        if best is None or r < best[0]:
            best = (r, sol[0], tau)
    return best[1], best[2]


def fit_osc(run, vdd, search=False, ip=True):
    """The oscillator's table in the IP's state (ip_deck): at run.tail, or, with search, at the
    code that the logic's search keeps (run.tail is set to it); with ip False in the run state."""
    pts = osc_points(ip_start() if ip else RUN0)
    r = ip_deck(run, vdd, pts, search, "osc_f", ip)
    t, x, vg, tc, rows = r["t"], r["x"], r["vg"], r["tc"], r["rows"]
    run.tail = r["kept"]
    w0 = r["first"]
    amp = np.abs(x[(t >= w0[0]) & (t <= w0[1])]).max(initial=0.0)
    if amp < MIN_SWING:
        raise FitError(f"osc_f: the run state's kick did not start the core (differential peak "
                       f"{amp * 1e3:.2f} mV at {w0[0] * 1e9:.1f} ns; the kick was "
                       f"{Q_START * 1e12:.1f} pC)")
    f = {}
    k_now, tau = 512.0, None
    for pt, (t0, (wa, wb)) in zip(pts, rows):
        band, k, dv, p, kind = pt[:5]
        if kind == "tail":              # the DAC settles from k_now towards k
            tw = np.arange(wa, wb - 0.99e-9, 1e-9)
            fw = np.array([_freq(tc, a, a + 1e-9, 6) for a in tw])
            f_end, tau = _settling(tw + 0.5e-9 - t0, fw)
            f[(band, k, dv, p)] = f_end
            k_start, t_step = k_now, t0
            k_now = k + (k_start - k) * np.exp(-(wb - t_step) / tau)
            continue
        fm = _freq(tc, wa, wb, MIN_CYC_SEG)
        if kind == "back":
            f[(band, k, dv, p, kind)] = fm
            continue
        if k != 512:                    # correct for the DAC's remaining step (linear in code)
            k_mid = k + (k_start - k) * np.exp(-((wa + wb) / 2 - t_step) / tau)
            f512 = f[(band, 512, 0.0, 3)]
            fm = f512 + (fm - f512) * (k - 512) / (k_mid - 512)
            k_now = k + (k_start - k) * np.exp(-(wb - t_step) / tau)
        f[(band, k, dv, p)] = fm
    sel = (t >= w0[0]) & (t <= w0[1])
    swing = x[sel].max() - x[sel].min()           # the run state's (the start deck's reference)
    wi = rows[0][1]
    sel8 = (t >= wi[0]) & (t <= wi[1])
    swing_ip = x[sel8].max() - x[sel8].min()
    f_bf = np.array([[f[(b, k, 0.0, 3)] for k in FINES] for b in BANDS])
    sec = lambda b, p, a: (f[(b, 512, a, p)] - f[(b, 512, -a, p)]) / (2 * a)
    ratio = sec(8, 3, DV) / sec(8, 3, DVS)        # the cubic term from the two secants
    gamma = (ratio - 1) / (DV ** 2 - ratio * DVS ** 2)
    kss = lambda b, p: sec(b, p, DVS) / (1 + gamma * DVS ** 2)
    k_meas = {p: kss(8, p) for p in MEAS_PTRIMS}
    g_meas = {p: f[(8, 512, 0.0, p)] for p in MEAS_PTRIMS}
    by_bits = lambda m, p: m[0] + sum(m[1 << i] - m[0] for i in range(3) if p >> i & 1)
    kvp8 = np.array([k_meas[p] if p in k_meas else by_bits(k_meas, p) for p in PTRIMS])
    shift = np.array([(g_meas[p] if p in g_meas else by_bits(g_meas, p)) - g_meas[3]
                      for p in PTRIMS])
    kvp_band = np.array([kss(8, 3) if b == 8 else kvp_pair(
        f[(b, 512, -DVS, 3)], f[(b, 512, DVS, 3)], f[(b, 512, -DVS, 3, "back")], gamma)
        for b in BANDS])
    curv = (f[(8, 512, DV, 3)] + f[(8, 512, -DV, 3)] - 2 * f[(8, 512, 0.0, 3)]) / (2 * DV ** 2)
    vg_w0 = float(vg[sel].mean())
    f_run0 = _freq(tc, *w0, MIN_CYC_SEG)
    run.log(f"osc_f: the run state's first window {f_run0 / 1e9:.5f} GHz, {swing:.3f} Vpp; the "
            f"{'IP' if ip else 'run'} state's table at band 8, ptrim 3 {f[(8, 512, 0.0, 3)] / 1e9:.5f} GHz, {swing_ip:.3f} Vpp"
            f" at tail_trim {run.tail}" + (" (the search's: " + ", ".join(
                f"{c} {'high' if h > 0.5 else 'low'}" for _, c, h in r["reads"]) + ")"
                if search else " (held)") + f"; Kvp at ptrim 3 {k_meas[3] / 1e6:.1f} MHz/V read, "
            f"{by_bits(k_meas, 3) / 1e6:.1f} from its bits; secant over -+{DV:.2f} V "
            f"{sec(8, 3, DV) / 1e6:.1f}, gamma {gamma:.3f} /V^2")
    return dict(f=f, f_bf=f_bf, vg_w0=vg_w0, f_run0=f_run0, kvp8=kvp8, kvp_band=kvp_band,
                kappa=curv / kvp8[3], gamma=gamma, shift=shift, swing=swing, swing_ip=swing_ip,
                tau_dac=tau, wall=r["wall"], sim_ns=r["t_end"] * 1e9, kept=r["kept"],
                reads=r["reads"])


def control(vectors, out, t_end, search=None, vdd=None):
    """osc_f.sp's control block: the run (the deck's .tran when t_end is None), then `vectors`
    written to `out`. search: the read times of the logic's tail_trim search (rtl/pll_ctrl.sv,
    S_AMP: from code 8, a bit kept where swing_hi reads low, the next bit set; the highest code
    whose swing_hi stayed low is held from the last read on), at the osc bench's times."""
    lines = [".control", saved(vectors + (["v(swing_hi)"] if search else []), control=True).strip()]
    if search:
        lines += [f"stop when time = {t * 1e9:.4f}n" for t in search]
    lines.append("run" if t_end is None else f"tran 2.5p {t_end * 1e9:.4f}n 0 2.5p")
    if search:
        lines += ["let res = 0", "let q = 8"]
        for k in range(len(search)):
            lines += ["let n = length(time) - 1", f"let hi = v(swing_hi)[n] / {vdd:.6g}",
                      "let tq = time[n] * 1e9",
                      f'echo "tail_search read {k} at $&tq ns: code $&q, swing_hi $&hi of vdd"',
                      "if hi < 0.5", "  let res = q", "end"]
            if k + 1 < len(search):
                lines.append(f"let q = res + {2 ** (len(search) - 2 - k)}")
            else:
                lines += ["let q = res", 'echo "tail_kept = $&q"']
            lines += ["alter vcode dc = $&q", "resume"]
    lines += [f"wrdata {out} {' '.join(vectors)}", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def read_search(run, deck):
    """(kept code, [(time s, code, swing_hi / vdd)]) from a deck's search echoes. A read inside
    0.25-0.75 vdd, where the logic's synchroniser could take either value, fails the fit."""
    log = (run.dir / f"{deck}.log").read_text(errors="replace")
    reads = [(float(t) * 1e-9, int(round(float(q))), float(h)) for t, q, h in re.findall(
        r"tail_search read \d+ at ([-\d.eE+]+) ns: code ([-\d.eE+]+), swing_hi ([-\d.eE+]+)", log)]
    kept = re.findall(r"tail_kept = ([-\d.eE+]+)", log)
    if len(reads) != len(CAL_READS) or not kept:
        raise FitError(f"{deck}: the tail_trim search wrote {len(reads)} of {len(CAL_READS)} reads"
                       + ("" if kept else " and no kept code"))
    bad = [r for r in reads if 0.25 < r[2] < 0.75]
    if bad:
        raise FitError(f"{deck}: swing_hi read {bad[0][2]:.2f} of vdd at {bad[0][0] * 1e9:.1f} ns "
                       f"(code {bad[0][1]}), between the logic levels")
    return int(round(float(kept[-1]))), reads


# The IP's own state. From the run state (enable high from the operating point) the tail line
# carries the step that the source node makes as the swing builds (+10.8 mV at ss, -40 C, 1.26 V;
# the line's 300 kohm and 7.5 pF take microseconds to lose it), and the core runs 0.3 Vpp above
# the IP's swing, its Kvp about 16 % low. The IP starts from an enable edge, with the line shorted
# for 41-62 ns: so after the run state's first window the deck takes enable low for T_OFF and
# high again, as a wake does, and the tank is kicked 2 ns on. The table begins T_IP after that
# edge at a held code, or after the logic's tail_trim search, read at CAL_READS from the edge.
T_OFF = 10e-9        # enable low: the tank rings down, the window's capacitor discharges
T_IP = 66e-9         # past the short's 62 ns and the swing's last step (0.4 mV on the line)
CAL_READS = (61e-9, 69e-9, 77e-9, 85e-9)   # the osc bench's read times from enable
T_CAL = 89e-9        # the kept code's table from here: its step settled (swing ~2 ns)
T_HOLD = 5.0e-9      # a check hold: bit 2's segment (tau ~0.8 ns at ss, -40 C) settles first
T_HOLD_MEAS = 1.5e-9  # read over a hold's last 1.5 ns (about 11 periods)


def t_on():
    """The enable edge of the IP's start in osc_f.sp: after the run state's first window."""
    return T_START + T_SEG + T_OFF


def ip_enable(vdd):
    """The run state's enable and kick, then standby for T_OFF, the IP's enable edge and its kick."""
    e0, e1 = T_START + T_SEG, t_on()
    return (f"Ven en 0 pwl(0 {vdd:.6g} {e0:.6g} {vdd:.6g} {e0 + 50e-12:.6g} 0 {e1:.6g} 0 "
            f"{e1 + 50e-12:.6g} {vdd:.6g})\n"
            f"Iks tn tp pulse(0 {Q_START / 10e-12:.6g} 0.2n 2.5p 2.5p 7.5p 1)   $ the run state's kick\n"
            f"Iks2 tn tp pulse(0 {Q_START / 10e-12:.6g} {e1 + 2e-9:.6g} 2.5p 2.5p 7.5p 1)   "
            f"$ the start's kick, 2 ns after enable\n")


def ip_schedule(points, t0):
    """(start, (w0, w1)) of each point (band, fine, dv, ptrim, kind, settle, meas) from t0, and
    the end."""
    t, rows = t0, []
    for pt in points:
        settle, meas = pt[5], pt[6]
        rows.append((t, (t + settle, t + settle + meas)))
        t += settle + meas
    return rows, t


RUN0 = (0, 512, 0.0, 3)   # the run state's first window (df/dvg, start): band, fine, dv, ptrim


def ip_start():
    """The logic's cold start: band 8 at its ptrim, vp at vref."""
    from .linear import logic_table
    return (8, 512, 0.0, logic_table()[8])


def ip_deck(run, vdd, points, search, alias, ip=True):
    """Run osc_f.sp through the run state's first window, standby and the IP's start (the held
    code, or the search), then `points`; with ip False, `points` follow the first window in the
    run state (the loop bench's own decks start there). Returns a dict of the waveform, its
    crossings, the points' windows, the first window, the code and the search's reads."""
    start = ip_start()
    if search and not ip:
        raise FitError("the tail_trim search runs from the IP's start only")
    t0 = t_on() + (T_CAL if search else T_IP) if ip else T_START + T_SEG
    rows, t_end = ip_schedule(points, t0)
    first = (T_START + T_SEG - T_MEAS, T_START + T_SEG)
    seq = [(0.0, RUN0)] + ([(first[1], start)] if ip else [])
    seq += [(r[0], pt[:4]) for r, pt in zip(rows, points)]
    col = lambda i: [(t, st[[0, 1, 3, 2][i]]) for t, st in seq]
    en = ip_enable(vdd) if ip else _enable_line(vdd, "run") + "\n"
    inc = en + codes_inc(vdd, None if search else run.tail, col(0), col(1), col(2),
                                     col(3))
    out = f"{alias}.dat"
    inc += control(["v(tp)-v(tn)", "v(vg)", f"v({instance('osc')[0]}.sh)"], out, t_end,
                   [t_on() + r for r in CAL_READS] if search else None, vdd)
    wall = run.run("osc_f", {"osc_f_codes.inc": inc}, [out], alias=alias)
    d = np.loadtxt(run.dir / out)
    t, x, vg, sh = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    kept, reads = read_search(run, alias) if search else (run.tail, [])
    on = sh[(t >= t0 - 1e-9) & (t <= t_end)]
    if ip and np.any(on > vdd / 2):
        raise FitError(f"{alias}: the tail line's short is still on after {(t0 - t_on()) * 1e9:.0f} "
                       f"ns from enable: the table would start inside the IP's start")
    tc = _crossings(t, x)
    for pt, (_, (w0, w1)) in zip(points, rows):
        amp = np.abs(x[(t >= w0) & (t <= w1)]).max(initial=0.0)
        if amp < MIN_SWING:
            raise FitError(f"{alias}: the oscillator is not oscillating at band {pt[0]} fine "
                           f"{pt[1]} ptrim {pt[3]} vp = vref {pt[2]:+.2f} V, {w0 * 1e9:.1f} ns "
                           f"(differential peak {amp * 1e3:.2f} mV)")
    return dict(t=t, x=x, vg=vg, tc=tc, rows=rows, first=first, kept=kept, reads=reads,
                wall=wall, t_end=t_end)


def check_points(pairs):
    """The check's holds at each (band, ptrim): vref, then vref - DVS, + DVS and - DVS again, each
    held T_HOLD."""
    pts = []
    for b, p in pairs:
        pts.append((b, 512, 0.0, p, "chk", T_BANK, T_MEAS))
        pts += [(b, 512, dv, p, kind, T_HOLD - T_HOLD_MEAS, T_HOLD_MEAS)
                for dv, kind in ((-DVS, "chk"), (DVS, "chk"), (-DVS, "back"))]
    return pts


def kvp_pair(f_lo, f_hi, f_lo2, gamma):
    """Small-signal Kvp from reads at vref - DVS, + DVS and - DVS again: the + read against the
    mean of the two - reads (a linear drift cancels), the cubic term's share at DVS taken out."""
    return (f_hi - (f_lo + f_lo2) / 2) / (2 * DVS) / (1 + gamma * DVS ** 2)


def kvp_read(tc, points, rows, gamma=0.0):
    """{(band, ptrim): small-signal Kvp} from each band's -, +, - DVS holds (kvp_pair)."""
    f = {pt[:5]: _freq(tc, w0, w1, MIN_CYC_SEG) for pt, (_, (w0, w1)) in zip(points, rows)}
    return {(b, p): kvp_pair(f[(b, k, -DVS, p, "chk")], f[(b, k, DVS, p, "chk")],
                             f[(b, k, -DVS, p, "back")], gamma)
            for b, k, dv, p, *_ in points if dv == 0.0}


def fit_check(run, vdd, pairs, search=True, gamma=0.0):
    """The circuit's small-signal Kvp at (band, ptrim) pairs, fine 512, in the IP's state at the
    code that the logic's search keeps (or the held code): {(band, ptrim): Hz/V}, kept code."""
    pts = check_points(pairs)
    r = ip_deck(run, vdd, pts, search, "osc_chk")
    return kvp_read(r["tc"], pts, r["rows"], gamma), r["kept"], r


T_STARTUP = (18e-9, 30e-9)  # osc_start.sp: the regulator's step, start-up and the hand-over (90 %
                     # held from 4.8 ns at typ, 6.3 ns at fast, -40 C, 14.0 ns at slow, 125 C, where
                     # the swing only starts to grow ~8 ns after enable). The second length is run
                     # only where the swing is under 90 % in the first's last nanosecond.


def fit_start(run, vdd, t_end):
    """The core's envelope from enable, started as the IP is (an enable edge, the start level, a
    0.1 mV kick), at osc_f.sp's first point (band 0, fine 512, ptrim 3, vp = vref): 0.25 ns
    windows, differential peak."""
    circ = "\n".join(["* osc_f.sp's circuit, copied by model/fit.py", _enable_line(vdd, "start")]
                     + circuit_lines())
    ctrl = (f".save v(tp) v(tn)\n.tran 2.5p {t_end * 1e9:.3f}n 0 2.5p\n.control\nrun\n"
            "wrdata osc_start.dat v(tp)-v(tn)\nquit\n.endc\n")
    run.run("osc_start", {"osc_circuit.inc": circ + "\n",
                          "osc_start_codes.inc": codes_inc(vdd, run.tail, 0, 512, 3) + ctrl},
            ["osc_start.dat"], alias="osc_start")
    d = np.loadtxt(run.dir / "osc_start.dat")
    t, x, win = d[:, 0], d[:, 1], 0.25e-9
    return np.array([np.abs(x[(t >= i * win) & (t < (i + 1) * win)]).max(initial=0.0)
                     for i in range(int(round(t_end / win)))])


def start_held(env, swing):
    """The envelope over 90 % of the run state's swing through the deck's last nanosecond."""
    return not np.any(env[-4:] < 0.9 * swing / 2)


def t_start_of(env, swing, win=0.25e-9):
    """From enable until the envelope stays above 90 % of the run state's swing (osc_f.sp's first
    segment, the same codes)."""
    low = np.nonzero(env < 0.9 * swing / 2)[0]
    if not start_held(env, swing):
        raise FitError(f"osc_start: the swing is under 90 % of the run state's {swing:.3f} Vpp in "
                       f"the deck's last nanosecond ({len(env) * win * 1e9:.0f} ns after enable): "
                       "the core has not started, or not held its swing through the hand-over")
    return (low[-1] + 1) * win if len(low) else 0.0


def fit_cp(run, vref):
    run.run("cp_i", {"cp_i_vref.inc": f".param vref0={vref:.6g}\n"}, outputs=["cp_off.dat", "cp_up.dat", "cp_dn.dat", "cp_ac.dat"])
    rd = {s: np.loadtxt(run.dir / f"cp_{s}.dat")[:, 1] for s in ("off", "up", "dn")}
    if any(len(v) != 3 for v in rd.values()):
        raise FitError("cp_i: expected three vp points a state")
    i_up = rd["up"] - rd["off"]
    i_dn = rd["off"] - rd["dn"]
    r_f = -2 * DV / (rd["off"][2] - rd["off"][0])
    ac = np.atleast_2d(np.loadtxt(run.dir / "cp_ac.dat"))
    y = -(ac[0, 1] + 1j * ac[0, 2])
    c_f = y.imag / (2 * np.pi * ac[0, 0])
    if not (np.all(i_up > 0) and np.all(i_dn > 0) and r_f > 0 and c_f > 0):
        raise FitError(f"cp_i: implausible pump (up {i_up}, dn {i_dn}, R {r_f}, C {c_f})")
    return dict(icp_up=i_up, icp_dn=i_dn, r_f=r_f, c_f=c_f)


def fit_noise(run):
    run.run("cp_noise", outputs=["cp_noise_off.dat", "cp_noise_on.dat"])
    off = np.loadtxt(run.dir / "cp_noise_off.dat")
    on = np.loadtxt(run.dir / "cp_noise_on.dat")
    return dict(f_noise=off[:, 0], svp_off=off[:, 1] ** 2, svp_on=on[:, 1] ** 2)


def fit_coil(run, f0):
    run.run("coil_q", outputs=["coil_q.dat"])
    d = np.atleast_2d(np.loadtxt(run.dir / "coil_q.dat"))
    if not d[0, 0] <= f0 <= d[-1, 0]:
        raise FitError(f"coil_q: {f0 / 1e9:.3f} GHz is outside the deck's sweep")
    z = np.interp(f0, d[:, 0], d[:, 1]) + 1j * np.interp(f0, d[:, 0], d[:, 2])
    return dict(rp_tank=abs(z) ** 2 / z.real, q_tank=z.imag / z.real)


F_CARRIER = 8.0e9     # the divider's latency is measured at the loop's carrier
T_FDIV = 32 / F_CARRIER
T_DIV_LAT = 11e-9     # the clean run: the chain released at 1.05 ns, two fdiv edges


def _div_drive(f0, swing_vpp, vdd):
    a = swing_vpp / 4      # peak a side
    return (f"Vsp sp 0 sin({vdd} {a:.4g} {f0:.6g})\n"
            f"Vsn sn 0 sin({vdd} {a:.4g} {f0:.6g} 0 0 180)\n")


def _wrdata(name, cols):
    vecs = [f"v({c.split('-')[0]})-v({c.split('-')[1]})" if "-" in c else f"v({c})" for c in cols]
    return f"wrdata {name} " + "\n+ ".join(" ".join(vecs[i:i + 8]) for i in range(0, len(vecs), 8))


def fit_div(run, f0, swing_vpp, vdd):
    wr = _wrdata("div_lat.dat", DIV_LAT_COLS + DIV_BIAS_COLS)
    ctrl = (f".control\n{saved([wr], control=True)}tran 2.5p {T_DIV_LAT * 1e9:.3f}n 0 2.5p\n"
            + wr + "\nquit\n.endc\n")
    run.run("div_lat", {"div_lat_drive.inc": _div_drive(f0, swing_vpp, vdd),
                        "div_lat_run.inc": ctrl}, ["div_lat.dat"])
    d = np.loadtxt(run.dir / "div_lat.dat")
    cols = DIV_LAT_COLS + DIV_BIAS_COLS
    if d.shape[1] != 2 * len(cols):
        raise FitError(f"div_lat: {d.shape[1] // 2} columns, {len(cols)} expected")
    t = d[:, 0]
    v = {c: d[:, 2 * i + 1] for i, c in enumerate(cols)}
    cmos = [v[c] - vdd / 2 for c in ("o", "q1", "q2", "q3", "q4", "fdiv")]
    edges = lambda x: np.sort(np.concatenate([_crossings(t, x, True), _crossings(t, x, False)]))
    f_r = _crossings(t, cmos[-1], True)
    f_r = f_r[f_r > 2.5e-9]
    if len(f_r) < 2 or abs(np.diff(f_r).mean() * f0 - 32) > 0.1:
        raise FitError(f"div_lat: fdiv does not divide by 32 at {f0 / 1e9:.3f} GHz")
    # stage by stage back from the last fdiv rising edge: each output edge's cause is the last
    # input crossing before it
    chain = [edges(v["ip-in"]), edges(v["op-on"])] + [edges(x) for x in cmos]
    t_out, lat = f_r[-1], 0.0
    for inp in reversed(chain[:-1]):
        t_in = inp[inp < t_out][-1]
        lat += t_out - t_in
        t_out = t_in
    x = v["op-on"]
    zc = np.nonzero((np.signbit(x[:-1]) != np.signbit(x[1:])) & (t[:-1] > 3e-9))[0]
    return dict(t_div=lat, slew=_slews(d, vdd), vcm_cml=float(np.mean(v["op"][zc])),
                t=t, v=v, t_fdiv=f_r)


DIV_LAT_COLS = ("ip-in", "op-on", "o", "q1", "q2", "q3", "q4", "fdiv", "xbuf.u", "xbuf.v",
                "xt1.y", "xt1.s", "xt2.y", "xt2.s", "xt3.y", "xt3.s", "xt4.y", "xt4.s",
                "xdo.n1", "xdo.n2", "xdo.n3",
                "xri.n1", "xri.n2", "xri.n3", "ref", "xbb.rnn", "xbb.ra", "refin")
# the kicked stages' nodes over the clean run's cycle: their bias points for .noise
CML_NODES = ("ip", "in", "op", "on", "xcml.mp", "xcml.mn", "xcml.ckp", "xcml.ckn", "xcml.t1",
             "xcml.a1", "xcml.b1", "xcml.t2", "xcml.a2", "xcml.b2")
TSPC_INNER = ("x", "y", "s", "n0", "n1", "n2", "n3")
DIV_BIAS_COLS = CML_NODES + tuple(f"xt2.{n}" for n in TSPC_INNER)


def _slews(d, vdd, t_from=3e-9):
    """Mean |dv/dt| at the mid-level crossings of each node of div_lat.dat after t_from, V/s."""
    t = d[:, 0]
    out = {}
    for j, name in enumerate(DIV_LAT_COLS):
        v = d[:, 2 * j + 1]
        late = t > t_from
        mid = 0.0 if "," in name or "-" in name else 0.5 * (v[late].max() + v[late].min())
        x = v - mid
        idx = np.nonzero((np.signbit(x[:-1]) != np.signbit(x[1:])) & late[:-1])[0]
        if len(idx) < 2:
            raise FitError(f"div_lat: node {name} does not switch")
        out[name] = float(np.mean(np.abs((v[idx + 1] - v[idx]) / (t[idx + 1] - t[idx]))))
    return out


# ---- the divider's latches: timing ISF from charge kicks on the running chain ------------------
# A regenerative latch held at mid-rail sits at its metastable point, where .noise is no bound of
# what an edge gathers; so each latch stage's timing noise is its ISF (the shift of its rising
# output edge per coulomb kicked into a node, at a time before that edge) with the device noise
# at the bias points of that edge (div_cml_noise.sp, div_tspc_noise.sp). Kicked: the CML stage and
# the second TSPC stage. The third and fourth are its cell with the same driver (a TSPC q) and
# load (a TSPC clock, 9 um of gate; the fourth's div_out input 8.75 um), so they take its figures;
# so does the first, whose clock edge (div_buf's 4u/8u inverter) is sharper than a TSPC q's, which
# makes the second's figure the larger (a bound for the first).
# Each fdiv period holds four rising q2 edges, each kicked once, and sixteen CML edges, of which
# the one two before each q2 edge's own is kicked (its q1 edge clocks q2 down, half a nanosecond
# before the kicked q2 edge). What a CML kick leaves on the o edges after it (div_buf's AC
# coupling) is taken out by reading the second TSPC's delay from its own clock edge.
DIV_KICKED = (  # stage, output column, kicked nodes (C a kick)
    ("cml", "op-on", (("xcml.mp", 1e-15), ("xcml.mn", 1e-15), ("op", 1e-15), ("on", 1e-15))),
    ("t2", "q2", (("xt2.x", 0.1e-15), ("xt2.y", 0.1e-15), ("xt2.s", 0.1e-15), ("q2", 0.3e-15))))
# ~2 % of each node's charge swing: CML outputs ~45 fF at 0.5 V a side, TSPC inner nodes ~5 fF and
# the output ~15 fF at vdd
DIV_SAME_AS = {"t1": "t2", "t3": "t2", "t4": "t2"}
N_DIV_PER = 9         # fdiv periods of kicks: 9 kicks a node, 8 of them in the window
W_PRE = {"cml": 80e-12, "t2": 60e-12}    # window before the input crossing: the CML master's own
                      # transition comes half an input period (62.5 ps) earlier
W_POST = 6e-12        # and after the output crossing, where the ISF falls to 0
W_KICK_DIV = 2e-12    # triangle base
N_OUTER = 1           # kicks a node before the window, 0.2 ns before it (its ISF there must be
                      # small; 0.4 ns before, it read under 2 % of the peak at typ)
N_DIV_PT = 12         # bias points over the window for .noise


def _edges_of(t, x, rising=True, both=False):
    if both:
        return np.sort(np.concatenate([_crossings(t, x, True), _crossings(t, x, False)]))
    return _crossings(t, x, rising)


def _div_col(v, name, vdd):
    return v[name] if "-" in name else v[name] - vdd / 2


def _ref_edges(t, v, vdd, t_fdiv):
    """Over the last whole fdiv period [t0, t0 + T_FDIV) of a run: each kicked stage's rising
    output edges and each one's input crossing (the last before it), and the first TSPC's."""
    t0 = t_fdiv[-1] - T_FDIV
    if t0 < 1.5e-9:
        raise FitError("div_lat: no whole fdiv period after the chain's release")
    out = {}
    for st, outp, inp in (("cml", "op-on", "ip-in"), ("t1", "q1", "o"), ("t2", "q2", "q1")):
        eo = _edges_of(t, _div_col(v, outp, vdd))
        ei = _edges_of(t, _div_col(v, inp, vdd), both=(st == "cml"))
        sel = eo[(eo >= t0 - 1e-12) & (eo < t0 + T_FDIV - 1e-12)]
        out[st] = dict(t_out=sel, t_in=np.array([ei[ei < a][-1] for a in sel]))
    return t0, out


def div_kick_plan(ref, t0):
    """[(stage, node, charge, kick time, tau, edge index, period)] over N_DIV_PER periods after
    the reference period (the chain is periodic, so edge k of period m falls at the reference's
    edge k + m T_FDIV). tau, the kick's time from the edge, spans the window from W_PRE before the
    input crossing to the output crossing, and N_OUTER times before it."""
    q2, cml = ref["t2"]["t_out"], ref["cml"]["t_out"]
    cml_k = []
    for t_q1 in ref["t2"]["t_in"]:                # each q2 edge's clock edge, its o edge, its CML edge
        t_o = ref["t1"]["t_in"][np.argmin(np.abs(ref["t1"]["t_out"] - t_q1))]
        before = np.nonzero(cml < t_o)[0]
        a = before[-1] if len(before) else len(cml) - 1
        cml_k.append((a - 2) % len(cml))          # two CML edges earlier: its q1 edge clocks q2 down
    cml_k = np.array(cml_k)
    if len(set(cml_k)) != len(q2):
        raise FitError(f"div_lat: the kicked CML edges {cml_k} are not one for each q2 edge")
    plan = []
    for (st, _, nodes), ks in zip(DIV_KICKED, (cml_k, np.arange(len(q2)))):
        r = ref[st]
        slots = [(m, int(k)) for m in range(1, N_DIV_PER + 1) for k in ks]
        per_node = len(slots) // len(nodes)
        d = float(np.mean(r["t_out"] - r["t_in"]))
        core = np.linspace(-(d + W_PRE[st]), W_POST, per_node - N_OUTER)
        outer = -(d + W_PRE[st]) - 0.2e-9 * np.arange(1, N_OUTER + 1)
        taus = np.concatenate([core, outer])
        order = {n: np.random.default_rng(5 + j).permutation(per_node)
                 for j, (n, _) in enumerate(nodes)}           # each node's phases in a mixed order
        for i, (m, k) in enumerate(slots[:per_node * len(nodes)]):
            node, q = nodes[i % len(nodes)]
            tau = taus[order[node][i // len(nodes)]]
            t_edge = r["t_out"][k] + m * T_FDIV
            plan.append((st, node, q, t_edge + tau - W_KICK_DIV / 2, tau, k, m))
    return plan


KICK_COLS = ("ip-in", "op-on", "o", "q1", "q2")


def div_kick_inc(plan, t_end):
    lines = []
    by_node = {}
    for st, node, q, tk, *_ in plan:
        by_node.setdefault(node, []).append((tk, q))
    for j, (node, ks) in enumerate(by_node.items()):
        tv = ["0", "0"]
        for tk, q in sorted(ks):
            pk = 2 * q / W_KICK_DIV
            tv += [f"{tk:.8g}", "0", f"{tk + W_KICK_DIV / 2:.8g}", f"{pk:.6g}",
                   f"{tk + W_KICK_DIV:.8g}", "0"]
        lines.append(f"Ikd{j} 0 {node} pwl({' '.join(tv)})")
    wr = _wrdata("div_kick.dat", KICK_COLS)
    return ("\n".join(lines) + f"\n.control\n{saved([wr], control=True)}"
            f"tran 2.5p {t_end * 1e9:.3f}n 0 2.5p\n" + wr + "\nquit\n.endc\n")


def fit_div_isf(run, f0, swing_vpp, vdd, div):
    """Each kicked stage's timing ISF: {stage: dict(g {node: (tau, s/C)}, ...)}. The kicks are
    placed from the clean run's edges; the shifts are read against the kick run's own period
    before its first kick."""
    t0, clean = _ref_edges(div["t"], div["v"], vdd, div["t_fdiv"])
    plan = div_kick_plan(clean, t0)
    t_end = t0 + (N_DIV_PER + 1) * T_FDIV + 1.2e-9      # and 1 ns unkicked
    run.run("div_kick", {"div_kick_drive.inc": _div_drive(f0, swing_vpp, vdd),
                         "div_kick_run.inc": div_kick_inc(plan, t_end)}, ["div_kick.dat"])
    d = np.loadtxt(run.dir / "div_kick.dat")
    t = d[:, 0]
    v = {c: d[:, 2 * i + 1] for i, c in enumerate(KICK_COLS)}
    _, ref = _ref_edges(t, v, vdd, np.array([t0 + T_FDIV]))
    res = {}
    for st, outp, nodes in DIV_KICKED:
        r = ref[st]
        eo = _edges_of(t, _div_col(v, outp, vdd))
        ei = (_edges_of(t, _div_col(v, "q1", vdd)) if st == "t2" else None)
        n_edge = len(r["t_out"])

        def shift(k, m, r=r, eo=eo, ei=ei, n_edge=n_edge):
            """The shift of reference edge k of period m (s), less its clock edge's for a TSPC
            stage: div_buf's AC coupling carries part of a CML kick to the o edges after it."""
            m, k = m + k // n_edge, k % n_edge
            t_o = r["t_out"][k] + m * T_FDIV
            out = eo[np.argmin(np.abs(eo - t_o))] - t_o
            if ei is not None:
                t_i = r["t_in"][k] + m * T_FDIV
                out -= ei[np.argmin(np.abs(ei - t_i))] - t_i
            return out
        kicks = [p for p in plan if p[0] == st]
        kicked = {(p[5], p[6]) for p in kicks}
        gam = {n: [] for n, _ in nodes}
        taus = {n: [] for n, _ in nodes}
        nxt = []
        for _, node, q, tk, tau, k, m in kicks:
            dt = shift(k, m)
            if abs(dt) > 20e-12:
                raise FitError(f"div_kick: a {q * 1e15:.2f} fC kick into {node} moved stage {st}'s "
                               f"edge by {dt * 1e12:.1f} ps (not a small-signal response)")
            gam[node].append(dt / q)
            taus[node].append(tau)
            if (k + 1, m) not in kicked and k + 1 < n_edge:
                nxt.append(shift(k + 1, m) / q)       # the edge after it, not kicked itself
        quiet = [shift(k, N_DIV_PER + 1) for k in range(n_edge)     # the nanosecond after them
                 if r["t_out"][k] + (N_DIV_PER + 1) * T_FDIV < t_end - 0.1e-9]
        g = {}
        for n, _ in nodes:
            o = np.argsort(taus[n])
            g[n] = (np.array(taus[n])[o], np.array(gam[n])[o])
        peak = max(np.abs(gg).max() for _, gg in g.values())
        dl = float(np.mean(r["t_out"] - r["t_in"]))
        outer = max(np.abs(gg[tt < -(dl + W_PRE[st]) - 1e-13]).max(initial=0.0)
                    for tt, gg in g.values())
        res[st] = dict(g=g, peak=peak, outer=outer, next=max(np.abs(nxt), default=0.0),
                       floor=float(np.sqrt(np.mean(np.square(quiet)))), delay=dl,
                       window=(-(dl + W_PRE[st]), W_POST), t_ref=clean[st]["t_out"][0],
                       n_kicks=len(kicks))
    # the kicked q2 edges' clock: the q1 edge before each (subtracted above)
    e1 = _edges_of(t, _div_col(v, "q1", vdd))
    q1_in = [e1[np.argmin(np.abs(e1 - a - m * T_FDIV))] - a - m * T_FDIV
             for m in range(1, N_DIV_PER + 1) for a in ref["t2"]["t_in"]]
    res["t2"]["input_moved"] = float(np.sqrt(np.mean(np.square(q1_in))))
    return res


def fit_latches(run, vdd, swing_vpp, div):
    """The latch stages' edge entries (group divider): kicked stages from their ISF and .noise, the
    third and fourth TSPC stages as the second."""
    isf = fit_div_isf(run, F_CARRIER, swing_vpp, vdd, div)
    out = fit_div_noise(run, vdd, div, isf)
    for st, s in isf.items():
        out[st]["isf"] = dict(s)
    for st, like in DIV_SAME_AS.items():
        out[st] = dict(out[like], same_as=like)
    return out


def _bias_at(div, names, times):
    t = div["t"]
    return {n: np.interp(times, t, div["v"][n]) for n in names}


def div_noise_incs(st, isf, div, vdd):
    """The points' include of the stage's .noise deck: node values at N_DIV_PT times over the
    window before its reference edge (the clean run), and each kicked node's ISF there."""
    w0, w1 = isf["window"]
    taus = np.linspace(w0, w1, N_DIV_PT)
    times = isf["t_ref"] + taus
    if st == "cml":
        b = _bias_at(div, CML_NODES, times)
        names = dict(vip="ip", vin="in", vmp="xcml.mp", vmn="xcml.mn", vop="op", von="on",
                     vckp="xcml.ckp", vckn="xcml.ckn", vt1="xcml.t1", va1="xcml.a1",
                     vb1="xcml.b1", vt2="xcml.t2", va2="xcml.a2", vb2="xcml.b2")
        gains = dict(gmp="xcml.mp", gmn="xcml.mn", gop="op", gon="on")
    else:
        k = int(st[1])
        ck = "o" if k == 1 else f"q{k - 1}"
        q = f"q{k}"
        nodes = (ck, q) + tuple(f"xt{k}.{n}" for n in TSPC_INNER)
        b = _bias_at(div, nodes, times)
        names = dict(vck=ck, vq=q, **{f"v{n}": f"xt{k}.{n}" for n in TSPC_INNER})
        gains = dict(gx=f"xt{k}.x", gy=f"xt{k}.y", gs=f"xt{k}.s", gq=q)
    rows = []
    for j, tau in enumerate(taus):
        r = {p: float(b[n][j]) for p, n in names.items()}
        for p, n in gains.items():
            tt, gg = isf["g"][n]
            r[p] = float(np.interp(tau, tt, gg, left=0.0, right=0.0))
        rows.append(r)
    lines = [".param " + " ".join(f"{k}={v:.6g}" for k, v in rows[0].items()), ".control"]
    for j, r in enumerate(rows):
        if j:
            lines += ["setplot const"] + [f"alterparam {k}={v:.6g}" for k, v in r.items()] \
                + ["reset"]
        lines += ["noise v(nt) Vdum dec 10 1k 10g", f"setplot noise{2 * j + 1}",
                  f"wrdata div_nz_{st}_{j:02d}.dat onoise_spectrum"]
    lines += ["quit", ".endc"]
    return taus, lines


F_WHITE = 3e9        # the white level of a stage's ISF-weighted noise, read here (the CML stage's
                     # flicker corner is some hundreds of MHz)


def fit_div_noise(run, vdd, div, isf):
    """Per kicked stage: the white timing variance of one edge, (1/2) integral of S_nt(tau) dtau
    (s^2), and the slow part's timing PSD at f < fref / 2, (integral of sqrt(S_nt - white) dtau)^2
    (s^2/Hz: the coherent sum over the window, a bound)."""
    out = {}
    for st, s in isf.items():
        taus, lines = div_noise_incs(st, s, div, vdd)
        deck = "div_cml_noise" if st == "cml" else "div_tspc_noise"
        inc = "div_cml_points.inc" if st == "cml" else "div_tspc_points.inc"
        outs = [f"div_nz_{st}_{j:02d}.dat" for j in range(len(taus))]
        run.run(deck, {inc: "\n".join(lines) + "\n"}, outs, alias=f"{deck}_{st}")
        spec = [np.loadtxt(run.dir / o) for o in outs]
        f = spec[0][:, 0]
        s2 = np.array([x[:, 1] ** 2 for x in spec])             # (points, f), 1/Hz
        white = np.array([np.exp(np.interp(np.log(F_WHITE), np.log(f), np.log(x))) for x in s2])
        var_w = 0.5 * float(np.trapezoid(white, taus))
        slow = np.trapezoid(np.sqrt(np.clip(s2 - white[:, None], 0, None)), taus, axis=0) ** 2
        out[st] = dict(group="divider", var_w=var_w, f=f, s_t=slow, white_pts=white, taus=taus)
    return out


def fit_pfd(run, vdd):
    run.run("pfd_rst", outputs=["pfd_rst.dat"])
    d = np.loadtxt(run.dir / "pfd_rst.dat")
    t = d[:, 0]
    widths = []
    for col in (1, 3):
        x = d[:, col] - vdd / 2
        r, f = _crossings(t, x, True), _crossings(t, x, False)
        r = r[r > 4.5e-9]
        w = [f[f > a][0] - a for a in r if np.any(f > a)]
        if len(w) < 3:
            raise FitError("pfd_rst: fewer than three up/dn pulses")
        widths.append(np.mean(w))
    return dict(t_rst=float(np.mean(widths)), t_up=widths[0], t_dn=widths[1])


def fit_all(run_dir, header, netlist, corner, vdd, log=print, temp=None):
    """Every block at this corner: returns (Blocks, {figure: value}). Two decks run at a time, each
    one ngspice thread: the oscillator's table, the divider, the edge noise, the latches and the
    drift decks at the corner's own temperature (`temp`, C) on one side; the start-up, the drift
    decks at the range's other ends, the pump's and the PFD's (its reset pulse and its edges'
    noise), then the oscillator's ISF (its kicks spaced by the table's frequency) and noise decks
    on the other.
    The loop bench has its own, shorter fit (fit_loop)."""
    from concurrent.futures import Future, ThreadPoolExecutor
    run = Runner(run_dir, header, netlist, log)
    _NETLIST["text"] = run.netlist_text
    temp = 27.0 if temp is None else float(temp)
    run.tail = held_tail(corner, temp)
    log(f"held tail_trim {run.tail} (benches/tail_codes.py) in every oscillator deck")
    ends = [t for t in DRIFT_TEMPS if abs(t - temp) >= 0.5]   # the corner's own runs on side a
    if len(ends) < 2:
        ends.append(27.0)                   # a third temperature when the corner sits at an end
    codes = sorted({held_tail(corner, t) for t in (DRIFT_TEMPS[0], DRIFT_TEMPS[-1])})
    osc_done = Future()

    def side_a():
        try:
            osc = fit_osc(run, vdd)
        except BaseException as exc:
            osc_done.set_exception(exc)
            raise
        osc_done.set_result(osc)
        div = fit_div(run, F_CARRIER, osc["swing"], vdd)
        edges = fit_edges(run, vdd, div["slew"], div["vcm_cml"])
        edges.update(fit_latches(run, vdd, osc["swing"], div))
        own = {c: fit_drift(run, vdd, temp, c) for c in codes}
        push = {s: fit_drift(run, vdd * s, temp, run.tail, fines=(512,))[512] for s in PUSH}
        return osc, div, edges, (own, push)

    def side_b():
        env = fit_start(run, vdd, T_STARTUP[0])
        ends_f = {(t, c): fit_drift(run, vdd, t, c) for t in ends for c in codes}
        nz = fit_noise(run)
        vref = _vref(run)
        cp = fit_cp(run, vref)
        pfd = fit_pfd(run, vdd)
        pfd_edges = fit_pfd_noise(run, vdd)
        ctrl = fit_ctrl_noise(run, vdd)
        osc = osc_done.result()            # set (or failed) by the other side
        if not start_held(env, osc["swing"]):
            log(f"osc_start: under 90 % of the run state's swing at {T_STARTUP[0] * 1e9:.0f} ns: "
                f"run to {T_STARTUP[1] * 1e9:.0f} ns")
            env = fit_start(run, vdd, T_STARTUP[1])
        isf = fit_isf(run, vdd, osc["f_run0"])
        onz = fit_osc_noise(run, vdd, isf)
        return isf, onz, ctrl, nz, vref, cp, pfd, pfd_edges, env, ends_f

    with ThreadPoolExecutor(2) as ex:
        fa, fb = ex.submit(side_a), ex.submit(side_b)
        osc, div, edges, (own_f, push) = fa.result()
        isf, onz, ctrl, nz, vref, cp, pfd, pfd_edges, env, ends_f = fb.result()
    edges.update(pfd_edges)
    held = {**ends_f, **{(temp, c): v for c, v in own_f.items()}}
    cases = {}
    for name, t_cal in (("cold", DRIFT_TEMPS[0]), ("hot", DRIFT_TEMPS[-1])):
        c = held_tail(corner, t_cal)
        cases[name] = dict(code=c, f=dict(sorted((t, v) for (t, k), v in held.items() if k == c)))
    drift = cases["cold"]["f"]              # the drift case's ratios: the cold-start code held
    osc["t_start"] = t_start_of(env, osc["swing"])
    isf["dfdvg"] = dfdvg_of(osc, isf)
    coil = fit_coil(run, isf["f_isf"])      # the noise decks' carrier (Leeson's cross-check)
    b = Blocks(corner=corner, f_bf=osc["f_bf"], shift_ptrim=osc["shift"], kvp8=osc["kvp8"],
               kvp_band=osc["kvp_band"], kappa=osc["kappa"], gamma=osc["gamma"],
               swing_vpp=osc["swing"],
               icp_up=cp["icp_up"], icp_dn=cp["icp_dn"], r_f=cp["r_f"], c_f=cp["c_f"],
               vref=vref, vdd=vdd, t_div=div["t_div"], t_rst=pfd["t_rst"], bb_offset=0.0,
               rp_tank=coil["rp_tank"], q_tank=coil["q_tank"], f_noise=nz["f_noise"],
               svp_on=nz["svp_on"], svp_off=nz["svp_off"], tau_dac=osc["tau_dac"],
               f_isf=isf["f_isf"], s_osc_white=onz["s_white"], f_tail=onz["f_tail"],
               s_tail=onz["s_tail"], dfdit=isf["dfdit"], dfdvg=isf["dfdvg"], f_ctrl=ctrl["f_ctrl"],
               s_vg=ctrl["s_vg"], s_vf=ctrl["s_vf"], s_vtc=ctrl["s_vtc"], kvtc=isf["kvtc"],
               vtc=isf["vtc"], p_core=vdd * isf["i_core"], swing_isf=isf["swing_isf"],
               edges=edges,
               fine_shape=np.array(sorted(isf["shape"].items())),
               source={"osc": "benches/fit/osc_f.sp", "cp": "benches/fit/cp_i.sp",
                       "noise": "benches/fit/cp_noise.sp", "coil": "benches/fit/coil_q.sp",
                       "div": "benches/fit/div_lat.sp", "pfd": "benches/fit/pfd_rst.sp",
                       "isf": "benches/fit/osc_isf.sp", "osc_noise": "benches/fit/osc_cyc_noise.sp",
                       "ctrl_noise": "benches/fit/osc_vg_noise.sp",
                       "kvtc": "benches/fit/osc_isf.sp (a kick into vtc)",
                       "p_core": "benches/fit/osc_isf.sp (the coil's centre-tap current)",
                       "edges": "benches/fit/edge_noise.sp with slews from div_lat.sp; the "
                                "latches from div_lat.sp's kicks with div_cml_noise.sp and "
                                "div_tspc_noise.sp; the PFD's from pfd_noise.sp",
                       "bb_offset": "0 by the arbiter's symmetry (budget; no bbpd deck here)"})
    isf = {k: v for k, v in isf.items() if k != "h_of"}
    return b, dict(osc=osc, cp=cp, coil=coil, div=div, pfd=pfd, isf=isf, osc_noise=onz,
                   drift=drift, drift_cases=cases, push=push)



def _vref(run):
    """vref at this corner: the bias cell's output with vp free, printed by the noise deck's op."""
    deck = "cp_noise"
    log = (run.dir / f"{deck}.log").read_text(errors="replace")
    m = re.search(r"^\s*v\(vref\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        raise FitError("cp_i: vref not printed")
    return float(m.group(1))


# ---- the oscillator's noise: impulse sensitivity and .noise at the cycle's bias points ----------
# The ISF deck runs at ISF_BAND (the bank's lowest band: every bank switch in the tank, the least Q
# and swing), fine 512, ptrim 3, vp = vref.
ISF_BAND = 0
F_ISF_EST = 7.6e9   # the loop bench's shape deck (no kicks): only sets its schedule
N_KICK = 8           # each an eighth of a cycle on from the one before, a periodic cubic through
                     # them: at typ the white-noise weight at osc_cyc_noise.sp's 12 bias points lies
                     # within 5 % of a cubic through 20 kicks at random phases (straight lines
                     # between 8 read 16 % low); the widest gap as the 20 left (0.15 cycle)
T_ISF0 = 7.2e-9      # first kick: after osc_f.sp's first segment (the same codes), whose window
                     # this deck reads too, with vg raised (df/dvg)
T_KICK = 1.4e-9      # kick to kick, rounded to whole periods of osc_f.sp's frequency at these codes
                     # plus 1/N_KICK of one: after a kick the phase settles within about 0.7 ns
W_SETTLE = 0.7e-9    # (typ: within 5 fs of its final step), then its window runs to the next kick
W_KICK_PRE = 0.6e-9  # the window before a kick (0.8 ns after the one before it)
MIN_CROSS = 4        # crossings in each window, at least
Q_KICK = 8e-15       # C a kick: ~2 % of the tank's charge swing, still linear
W_KICK = 4e-12       # triangle base
I_VG = 0.7e-6        # into vg from the operating point on: ~10 mV across the regulator's ~15
                     # kohm (3 uA moved vg 45 mV at typ). f follows a vg step over ~10 ns (the gates through R_B C_B, the swing
                     # behind them), so df/dvg is read at DC: this deck's first window against
                     # osc_f.sp's first segment, the same codes and start without the current.
# after the kicks, a window with no kick (2 ns), then a step into the pair's source node read over
# the last 3 ns of 5 (f follows it mostly within ~1.5 ns): df/dI
T_BASE = 2e-9
T_STEP_TL = 5e-9
I_TL = 100e-6        # into the source node: ~3 % of the tail current
# after the steps, the fine code visits SHAPE_CODES (the fit's 0 / 512 / 1023 come from osc_f.sp):
# the DAC onto its varactor is convex, so the curve between the three is measured, not assumed
SHAPE_CODES = (768, 256)
T_SHAPE = (6e-9, 8e-9)    # settling: the DAC (tau ~2-3 ns); read over the last 2 ns of each
T_SHAPE0 = 10e-9     # the loop bench's deck (the shape alone): the run state settled, then the codes
# after the shape codes, a charge kick into vtc (its 2 pF filter cap holds the step: tau ~0.5 us)
# against the last shape window: the tank's gain from vtc, read at fine 256 (the vtc varactor is
# its own, so the fine code moves its gain only through the tank's total capacitance)
Q_VTC = 40e-15       # ~20 mV on vtc
T_VTC = 2.6e-9       # the kick 0.05 ns in, f and vtc read over the last 2 ns
N_CYC = 12           # bias points a cycle for .noise


def circuit_lines(without=()):
    """The circuit of osc_f.sp (element lines with their continuations), less the elements whose
    subcircuit is in `without` and the sources that drive the enable."""
    out, drop, ctrl = [], False, False
    for ln in (DECKS / "osc_f.sp").read_text().splitlines():
        s = ln.strip()
        if s.lower().startswith((".control", ".endc")):
            ctrl = s.lower().startswith(".control")
            continue
        if ctrl:
            continue
        if s.startswith("+"):
            if not drop:
                out.append(ln)
            continue
        drop = False
        if not s or s.startswith("*") or s.startswith("."):
            continue
        tok = s.split("$")[0].split()
        if tok[0][0] in "xX" and tok[-1].lower() in without:
            drop = True
            continue
        if tok[0][0] in "vV" and tok[1].lower() == "en":
            drop = True
            continue
        out.append(ln)
    return out


def instance(sub):
    """(name, nodes) of osc_f.sp's instance of `sub`."""
    whole = []
    for ln in circuit_lines():
        tok = ln.split("$")[0].split()
        if tok and tok[0] == "+" and whole:
            whole[-1] += tok[1:]
        elif tok:
            whole.append(tok)
    for tok in whole:
        if tok[0][0] in "xX" and tok[-1].lower() == sub:
            return tok[0].lower(), tok[1:-1]
    raise FitError(f"osc_f.sp has no instance of {sub}")


def _enable_line(vdd, kind):
    """The oscillator's enable and start: 'start' an enable edge at 0 (the regulator's step starts
    there) and a 0.1 mV differential kick; 'run' enable high from the operating point and the
    tank kicked to about its swing by a bench charge pulse; 'dc' enable high (.noise decks)."""
    if kind == "start":
        return (f"Ven en 0 pwl(0 0 100p {vdd:.6g})\n"
                f".ic v(tp)={vdd + 5e-5:.6g} v(tn)={vdd - 5e-5:.6g}   $ 0.1 mV differential kick")
    line = f"Ven en 0 dc {vdd:.6g}"
    if kind == "run":
        i = Q_START / 10e-12
        line += (f"\nIks tn tp pulse(0 {i:.6g} 0.2n 2.5p 2.5p 7.5p 1)   $ the start kick, "
                 f"{Q_START * 1e12:.1f} pC")
    return line


def isf_schedule(f_est, full=True):
    """Kick times, the first vg step and the first shape code. Kicks: (whole periods + 1/N_KICK)
    of f_est apart, osc_f.sp's frequency at these codes, so they step through the cycle evenly
    whatever phase the first lands on (vg's current moves f by ~2 MHz: 0.03 cycle over the
    kicks). full=False: the fine shape alone (no kicks, no steps)."""
    if not full:
        return [], T_SHAPE0, T_SHAPE0, T_SHAPE0 + sum(T_SHAPE)
    step = (round(T_KICK * f_est) + 1 / N_KICK) / f_est
    kicks = [T_ISF0 + k * step for k in range(N_KICK)]
    t_tl = T_ISF0 + N_KICK * step + T_BASE       # the source-node step (the base window before)
    t_shape = t_tl + T_STEP_TL
    return kicks, t_tl, t_shape, t_shape + sum(T_SHAPE) + T_VTC


def osc_isf_incs(vdd, f_est, tail, full=True):
    kicks, t_vg, t_shape, t_end = isf_schedule(f_est, full)
    t, seq = t_shape, [(0.0, 512)]
    for k, d in zip(SHAPE_CODES, T_SHAPE):
        seq.append((t, k))
        t += d
    codes = codes_inc(vdd, tail, ISF_BAND, seq, 3)
    pk = 2 * Q_KICK / W_KICK
    tv = ["0", "0"]
    for t in kicks:
        tv += [f"{t:.9g}", "0", f"{t + W_KICK / 2:.9g}", f"{pk:.6g}", f"{t + W_KICK:.9g}", "0"]
    # vg's current from the operating point; the source-node step holds through the shape codes
    vg = f"dc {I_VG if full else 0.0:.6g}"
    tl = _pwl([(0.0, 0.0)] + ([(t_vg, I_TL)] if full else []), t_edge=0.5e-9)
    osc, nodes = instance("osc")
    vtc = nodes[6]
    kv = ""
    if full:
        t_k = t_end - T_VTC + 0.05e-9
        kv = (f"Ivtc 0 {vtc} pwl(0 0 {t_k:.9g} 0 {t_k + W_KICK / 2:.9g} {2 * Q_VTC / W_KICK:.6g} "
              f"{t_k + W_KICK:.9g} 0)   $ {Q_VTC * 1e15:.0f} fC into vtc\n")
    circ = "\n".join(["* osc_f.sp's circuit, copied by model/fit.py", _enable_line(vdd, "run")]
                     + circuit_lines())
    return {"osc_circuit.inc": circ + "\n",
            "osc_isf_codes.inc": codes + "\n"
            + f"Ik 0 tp pwl({' '.join(tv)})   $ {Q_KICK * 1e15:.0f} fC kicks into tp\n"
            + f"Ivg 0 vg {vg}\n" + f"Itl 0 {osc}.ntail {tl}\n" + kv
            + deck_saved("osc_isf") + f".tran 2.5p {t_end * 1e9:.3f}n 0 2.5p\n"}


def _h_periodic(x, h):
    """The sensitivity between the measured phases: a periodic cubic spline through them (the
    kicks step evenly through the cycle, so no gap lets it swing wide, as a fitted Fourier series
    did between random phases)."""
    o = np.argsort(x)
    xs, hs = np.asarray(x, float)[o], np.asarray(h, float)[o]
    n = len(xs)
    seg = np.diff(np.concatenate([xs, xs[:1] + 2 * np.pi]))
    hn = np.concatenate([hs, hs[:1]])
    a, b = np.zeros((n, n)), np.zeros(n)
    for i in range(n):                  # second derivatives at the knots, closed around the cycle
        a[i, (i - 1) % n], a[i, i], a[i, (i + 1) % n] = seg[i - 1], 2 * (seg[i - 1] + seg[i]), seg[i]
        b[i] = 6 * ((hn[i + 1] - hn[i]) / seg[i] - (hs[i] - hs[i - 1]) / seg[i - 1])
    m = np.linalg.solve(a, b)
    mn = np.concatenate([m, m[:1]])

    def h_of(xx):
        xx = np.mod(np.asarray(xx, float) - xs[0], 2 * np.pi) + xs[0]
        k = np.clip(np.searchsorted(xs, xx, side="right") - 1, 0, n - 1)
        d, u, w = seg[k], xx - xs[k], xs[k] + seg[k] - xx
        return ((mn[k] * w ** 3 + mn[k + 1] * u ** 3) / (6 * d) + (hn[k] / d - mn[k] * d / 6) * w
                + (hn[k + 1] / d - mn[k + 1] * d / 6) * u)
    return h_of


def _peak_min(t, x, t0, t1, win=1e-9):
    """The least differential peak over 1 ns windows from t0 to t1."""
    edges = np.arange(t0, t1, win)
    return min(np.abs(x[(t >= a) & (t < a + win)]).max(initial=0.0) for a in edges)


ISF_COLS = ("tp", "tn", "gp", "gn", "nt", "vg", "vtc", "ict")   # osc_isf.sp's wrdata


def fit_isf(run, vdd, f_est):
    """Impulse sensitivity of tp (rad/C) against the phase of v(tp,tn), df/dvg, the swing, and the
    node values at N_CYC phases of an undisturbed cycle."""
    run.run("osc_isf", osc_isf_incs(vdd, f_est, run.tail), ["osc_isf.dat"])
    d = np.loadtxt(run.dir / "osc_isf.dat")
    t = d[:, 0]
    cols = {n: d[:, 2 * i + 1] for i, n in enumerate(ISF_COLS)}
    x = cols["tp"] - cols["tn"]
    tc = _crossings(t, x)
    kicks, t_vg, t_shape, t_end = isf_schedule(f_est)
    if _peak_min(t, x, kicks[0] - 1e-9, t_end) < MIN_SWING:
        raise FitError(f"osc_isf: the core at band {ISF_BAND} does not hold its swing through the "
                       f"kicks (a differential peak under {MIN_SWING * 1e3:.0f} mV): no sensitivity "
                       "of a dying oscillation is taken")
    xs, hs = [], []
    for i, tk in enumerate(kicks):
        tm = tk + W_KICK / 2
        t_next = kicks[i + 1] if i + 1 < len(kicks) else t_vg       # the next kick or the step
        pre = tc[(tc > tm - W_KICK_PRE) & (tc < tm - 0.02e-9)]
        post = tc[(tc > tm + W_SETTLE) & (tc < t_next - 0.02e-9)]
        if len(pre) < MIN_CROSS or len(post) < MIN_CROSS:
            raise FitError(f"osc_isf: too few crossings around the kick at {tk * 1e9:.2f} ns "
                           "(not oscillating?)")
        c = np.concatenate([pre, post])
        n_per = np.polyfit(np.arange(len(pre)), pre, 1)[0]
        n = np.concatenate([np.arange(len(pre)), len(pre) - 1 + np.round(
            (post[0] - pre[-1]) / n_per) + np.arange(len(post))])
        step = (np.arange(len(c)) >= len(pre)).astype(float)
        a = np.column_stack([np.ones_like(n), n, n ** 2, step])
        sol = np.linalg.lstsq(a, c, rcond=None)[0]
        period = sol[1] + 2 * sol[2] * n[len(pre) - 1]
        xs.append(2 * np.pi * ((tm - pre[-1]) / period % 1.0))
        hs.append(-2 * np.pi * sol[3] / period / Q_KICK)
    xs, hs = np.array(xs), np.array(hs)
    h_of = _h_periodic(xs, hs)
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    h_dc, h_rms = float(np.mean(h_of(grid))), float(np.sqrt(np.mean(h_of(grid) ** 2)))
    xo = np.sort(xs)
    gap = float(np.max(np.diff(np.concatenate([xo, xo[:1] + 2 * np.pi]))))
    # vg raised from the operating point: the window of osc_f.sp's first segment (df/dvg, against
    # that deck's, in fit_all); df/dI from the source node's step against the window before it
    w0 = (T_START + T_SEG - T_MEAS, T_START + T_SEG)
    sel = (t >= w0[0]) & (t <= w0[1])
    f_w0, vg_w0 = _freq(tc, *w0, MIN_CYC_SEG), float(cols["vg"][sel].mean())
    f_base = _freq(tc, t_vg - T_BASE, t_vg)
    f_tl = _freq(tc, t_vg + T_STEP_TL - 3e-9, t_vg + T_STEP_TL)
    dfdit = (f_tl - f_base) / I_TL              # per ampere taken from the pair's current
    run.log(f"osc_isf: with vg's current {f_w0 / 1e9:.5f} GHz at vg {vg_w0:.4f} V; the source "
            f"node's step from {f_base / 1e9:.5f} to {f_tl / 1e9:.5f} GHz")
    shape, f512 = _shape(tc, t_shape)
    # vtc's kick against the last shape window
    t_k = t_end - T_VTC
    wb, wa = (t_k - 2e-9, t_k), (t_end - 2e-9, t_end)
    mv = lambda w: float(cols["vtc"][(t >= w[0]) & (t <= w[1])].mean())
    dvtc = mv(wa) - mv(wb)
    if abs(dvtc) < 2e-3:
        raise FitError(f"osc_isf: the kick into vtc moved it by only {dvtc * 1e3:.2f} mV")
    kvtc = (_freq(tc, *wa) - _freq(tc, *wb)) / dvtc
    # one undisturbed cycle, just before the first kick
    c0 = tc[tc < kicks[0] - 0.3e-9][-2:]
    per = c0[1] - c0[0]
    tj = c0[0] + per * np.arange(N_CYC) / N_CYC
    pts = {n: np.interp(tj, t, v) for n, v in cols.items()}
    sel = (t >= c0[0] - 5 * per) & (t <= c0[1])
    swing = x[sel].max() - x[sel].min()
    # the core's supply current over the five whole periods before the cycle's end
    whole = (t >= c0[1] - 5 * per) & (t <= c0[1])
    i_core = float(np.trapezoid(cols["ict"][whole], t[whole]) / (t[whole][-1] - t[whole][0]))
    if not i_core > 0:
        raise FitError(f"osc_isf: the core's supply current reads {i_core * 1e3:.3f} mA")
    run.log(f"osc_isf: vtc {mv(wb):.4f} V kicked by {dvtc * 1e3:+.2f} mV moved f by "
            f"{kvtc * dvtc / 1e6:+.3f} MHz; core current {i_core * 1e3:.3f} mA")
    return dict(x=xs, h=hs, h_of=h_of, h_dc=h_dc, h_rms=h_rms, gap=gap, f_w0=f_w0, vg_w0=vg_w0,
                dfdit=dfdit, shape=shape, f512_isf=f512, kvtc=kvtc, vtc=mv(wb), i_core=i_core,
                f_isf=1 / per, pts=pts, swing_isf=swing, phases=2 * np.pi * np.arange(N_CYC) / N_CYC,
                vg_run=float(cols["vg"][sel].mean()))


def _shape(tc, t_shape):
    """1/f^2 at SHAPE_CODES less 1/f^2 at 512 (the window before the first code step)."""
    f512 = _freq(tc, t_shape - 2e-9, t_shape)
    shape, t1 = {}, t_shape
    for k, d in zip(SHAPE_CODES, T_SHAPE):
        t1 += d
        shape[k] = 1 / _freq(tc, t1 - 2e-9, t1) ** 2 - 1 / f512 ** 2
    return shape, f512


def dfdvg_of(osc, isf):
    """df/dvg at DC: osc_isf.sp's first window, vg raised by I_VG from the operating point, against
    osc_f.sp's first segment (the same codes, start and window, without the current)."""
    dv = isf["vg_w0"] - osc["vg_w0"]
    if abs(dv) < 2e-3:
        raise FitError(f"osc_isf: vg's current moved vg by only {dv * 1e3:.2f} mV")
    return (isf["f_w0"] - osc["f_run0"]) / dv


def fit_shape(run, vdd, f_est):
    """The fine shape alone (the loop bench: no noise figures): the ISF deck with no kicks and no
    steps, fine 512 from the run state's kick, then SHAPE_CODES."""
    run.run("osc_isf", osc_isf_incs(vdd, f_est, run.tail, full=False), ["osc_isf.dat"])
    d = np.loadtxt(run.dir / "osc_isf.dat")
    t, x = d[:, 0], d[:, 1] - d[:, 3]
    _, _, t_shape, t_end = isf_schedule(f_est, full=False)
    if _peak_min(t, x, t_shape - 2e-9, t_end) < MIN_SWING:
        raise FitError(f"osc_isf: the core at band {ISF_BAND} does not hold its swing through the "
                       f"fine codes (a differential peak under {MIN_SWING * 1e3:.0f} mV)")
    shape, f512 = _shape(_crossings(t, x), t_shape)
    return dict(shape=shape, f512_isf=f512, f_isf=0.0, dfdit=0.0, dfdvg=0.0)


# osc_cyc_noise.sp's elements that carry each phase's values
ALTER_CYC = dict(vtp="vftp dc", vtn="vftn dc", vgp="vgp dc", vgn="vgn dc", vnt="vnt dc",
                 htp="e1 gain", htn="e2 gain")


def osc_noise_incs(vdd, isf, tail):
    """Circuit (no regulator, vg and start from sources) and the .control loop over the phases."""
    _, reg_nodes = instance("osc_reg")
    vg_node, start_node, ireg_node = reg_nodes[1], reg_nodes[2], reg_nodes[3]
    codes = codes_inc(vdd, tail, ISF_BAND, 512, 3)
    circ = ["* osc_f.sp's circuit without its regulator, copied by model/fit.py",
            _enable_line(vdd, "dc"), f"Vvgrun {vg_node} 0 dc {isf['vg_run']:.6g}",
            f"Vstart {start_node} 0 dc 0",
            f"Rreg {ireg_node} 0 20k   $ the regulator's run branch stand-in"]
    circ += circuit_lines(without=("osc_reg",))
    p, h = isf["pts"], isf["h_of"]
    rows = []
    for j, x in enumerate(isf["phases"]):
        rows.append(dict(vtp=p["tp"][j], vtn=p["tn"][j], vgp=p["gp"][j], vgn=p["gn"][j],
                         vnt=p["nt"][j], htp=float(h(x)) * 1e-12,
                         htn=float(h(x + np.pi)) * 1e-12))
    lines = [".param " + " ".join(f"{k}={v:.6g}" for k, v in rows[0].items()), ".control"]
    for j, r in enumerate(rows):
        if j:                       # the next phase's values, set in place (no re-parse)
            lines += ["setplot const"] + [f"alter {ALTER_CYC[k]} = {v:.6g}" for k, v in r.items()]
        lines += ["noise v(nphi) Vdum dec 10 1k 20g", f"setplot noise{4 * j + 1}",
                  f"wrdata osc_cyc_{j:02d}.dat onoise_spectrum", "setplot const",
                  "noise v(int) Vdum dec 10 1k 1g", f"setplot noise{4 * j + 3}",
                  f"wrdata osc_tail_{j:02d}.dat onoise_spectrum"]
    lines += ["quit", ".endc"]
    return {"osc_noise_circuit.inc": "\n".join(circ + [codes]) + "\n",
            "osc_cyc_points.inc": "\n".join(lines) + "\n"}


def fit_osc_noise(run, vdd, isf):
    """The core's white noise as a phase rate (rad^2/s^2/Hz, the mean over the cycle at the carrier)
    and the source node's current noise (A^2/Hz, the mean over the cycle), its slow part."""
    outs = [f"osc_cyc_{j:02d}.dat" for j in range(N_CYC)]
    tails = [f"osc_tail_{j:02d}.dat" for j in range(N_CYC)]
    run.run("osc_cyc_noise", osc_noise_incs(vdd, isf, run.tail), outs + tails)
    f0 = isf["f_isf"]
    white = []
    for o in outs:
        d = np.loadtxt(run.dir / o)
        white.append(np.interp(np.log(f0), np.log(d[:, 0]), (d[:, 1] * 1e12) ** 2))
    f_t = np.loadtxt(run.dir / tails[0])[:, 0]
    s_t = np.mean([np.loadtxt(run.dir / o)[:, 1] ** 2 for o in tails], axis=0)
    return dict(s_white=float(np.mean(white)), s_white_pts=np.array(white), f_tail=f_t,
                s_tail=s_t)


def osc_vg_incs(vdd, tail):
    codes = codes_inc(vdd, tail, ISF_BAND, 512, 3)
    reg, _ = instance("osc_reg")
    sub = re.search(r"^\.subckt\s+osc_reg\s.*?^\.ends", run_netlist_text(), re.M | re.S | re.I)
    held = {"rec": vdd, "step": vdd, "hdl": vdd, "run": 0.0, "hob": 0.0, "ho_b": vdd}
    ns = [f"v({reg}.{n})={v:.6g}" for n, v in held.items()
          if sub and re.search(rf"\s{n}\s", sub.group(0))]
    circ = ["* osc_f.sp's circuit, enable high, copied by model/fit.py", _enable_line(vdd, "dc")]
    return {"osc_circuit_dc.inc": "\n".join(circ + circuit_lines()) + "\n",
            "osc_vg_codes.inc": codes + ("\n.nodeset " + " ".join(ns) if ns else "") + "\n"}


_NETLIST = {}


def run_netlist_text():
    return _NETLIST.get("text", "")


def fit_ctrl_noise(run, vdd):
    _NETLIST["text"] = run.netlist_text
    run.run("osc_vg_noise", osc_vg_incs(vdd, run.tail),
            ["osc_vg_noise.dat", "osc_vf_noise.dat", "osc_vtc_noise.dat"])
    log = (run.dir / "osc_vg_noise.log").read_text(errors="replace")
    m = re.search(r"^\s*v\(start\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m or float(m.group(1)) > vdd / 2:
        raise FitError("osc_vg_noise: the regulator's operating point is not in its run state "
                       f"(start {m.group(1) if m else 'not printed'})")
    vg = np.loadtxt(run.dir / "osc_vg_noise.dat")
    vf = np.loadtxt(run.dir / "osc_vf_noise.dat")
    vt = np.loadtxt(run.dir / "osc_vtc_noise.dat")
    return dict(f_ctrl=vg[:, 0], s_vg=vg[:, 1] ** 2, s_vf=vf[:, 1] ** 2, s_vtc=vt[:, 1] ** 2)


# ---- edge noise of the reference path, the divider and the arbiter's inputs ------------------
def edge_stages(vdd, vcm_cml):
    """(name, group, swept input or None, {held node: level}, output node(s)): each stage that an
    edge of ref or fdiv passes through, in div_lat.sp's circuit, but the latches (their ISF comes
    from div_kick.sp)."""
    return [("ri1", "ref_in", "refin", {}, "xri.n1"), ("ri2", "ref_in", "xri.n1", {}, "xri.n2"),
            ("ri3", "ref_in", "xri.n2", {}, "xri.n3"), ("ri4", "ref_in", "xri.n3", {}, "ref"),
            ("bb1", "arbiter", "ref", {}, "xbb.rnn"), ("bb2", "arbiter", "xbb.rnn", {}, "xbb.ra"),
            ("buf1", "divider", None, {"op": vcm_cml, "on": vcm_cml}, "xbuf.u"),
            ("buf2", "divider", None, {"xbuf.u": vdd / 2}, "xbuf.v"),
            ("buf3", "divider", "xbuf.v", {}, "o"),
            ("do1", "divider", "q4", {}, "xdo.n1"), ("do2", "divider", "xdo.n1", {}, "xdo.n2"),
            ("do3", "divider", "xdo.n2", {}, "xdo.n3"), ("do4", "divider", "xdo.n3", {}, "fdiv")]


R_ON, R_OFF = 1e-3, 1e12   # a stage's loop and held levels switched in, and out (alter)


def _stages_inc(stages, vdd):
    """Every stage inverts (a transmission gate follows: its loop's sign turns), so a DC loop from
    its output back to its input (gain 100 through 1 H, the input held by 1 F) puts the output
    at mid-rail at the operating point, and at every
    noise frequency the input is shorted to ground and the loop open: .noise sees the stage
    alone at its crossing. Each stage's loop and held levels reach the circuit through resistors
    that the run switches between R_ON and R_OFF, one stage in at a time, so one parse of the
    circuit serves every stage (at R_OFF a loop leaks under 0.1 nA; the switches' own noise is
    some 1e-23 V^2/Hz in, 1e-32 A^2/Hz out, against the stages' 1e-16 V^2/Hz)."""
    lines, ctrl = [], [".control"]
    for i, (name, _, swept, held, out, *follows) in enumerate(stages):
        gain = -100 if follows and follows[0] else 100     # a transmission gate follows its input
        sw = []
        for j, (n, v) in enumerate(held.items()):
            lines += [f"Vh{i}_{j} h{i}_{j} 0 dc {v:.6g}", f"Rh{i}_{j} h{i}_{j} {n} {R_OFF:g}"]
            sw.append(f"rh{i}_{j}")
        if swept:
            mid = vdd / 2
            lines += [f"Ef{i} nfb{i} 0 vol='{mid:.6g} + {gain} * (v({out}) - {mid:.6g})'",
                      f"Lf{i} nfb{i} ns{i} 1", f"Rs{i} ns{i} {swept} {R_OFF:g}",
                      f"Cf{i} {swept} nc{i} 1", f"Rc{i} nc{i} 0 {R_OFF:g}"]
            sw += [f"rs{i}", f"rc{i}"]
        ctrl += [f"alter {r} = {R_ON:g}" for r in sw]
        ctrl += ["op", f"echo stage {name}", f"print v({out})",
                 f"noise v({out}) Vdum dec 5 1k 100g", f"setplot noise{2 * i + 1}",
                 f"wrdata edge_{name}.dat onoise_spectrum", "setplot const"]
        ctrl += [f"alter {r} = {R_OFF:g}" for r in sw]
    return "\n".join(lines + ctrl + ["quit", ".endc"]) + "\n"


# div_out's stages are ref_in's at ref_in's loads: their own noise is theirs (with their own slews)
SAME_AS = {"do1": "ri1", "do2": "ri2", "do3": "ri3", "do4": "ri4"}


def fit_edges(run, vdd, slew, vcm):
    """Per stage: output noise spectrum at its crossing (V^2/Hz) and the slew there (V/s)."""
    stages = [st for st in edge_stages(vdd, vcm) if st[0] not in SAME_AS]
    run.run("edge_noise", {"edge_stage.inc": _stages_inc(stages, vdd)},
            [f"edge_{st[0]}.dat" for st in stages])
    log = (run.dir / "edge_noise.log").read_text(errors="replace")
    res = {}
    for st in stages:
        if st[2]:
            m = re.search(rf"^stage {st[0]}\s*$\s*^\s*v\({re.escape(st[4])}\)\s*=\s*([-+0-9.eE]+)",
                          log, re.M)
            if not m or abs(float(m.group(1)) - vdd / 2) > 0.05:
                raise FitError(f"edge_noise: stage {st[0]} did not reach its crossing "
                               f"({m.group(1) if m else 'no level printed'})")
        d = np.loadtxt(run.dir / f"edge_{st[0]}.dat")
        res[st[0]] = dict(group=st[1], f=d[:, 0], s_v=d[:, 1] ** 2, slew=slew[st[4]])
    for st in edge_stages(vdd, vcm):
        if st[0] in SAME_AS:
            res[st[0]] = dict(res[SAME_AS[st[0]]], group=st[1], slew=slew[st[4]])
    return res


# ---- the PFD's own edges on the pump's switches, at the locked point -------------------------
# pfd_noise.sp runs the PFD at zero skew (pulses at the reset width, the pump as its load) and
# writes every PFD node; then it holds that circuit at each stage's output crossing (every other
# PFD node at its level there) and reads the stage's .noise, as edge_noise.sp does for inverters.
# The kit flops with D high pass both edges through driven stages: at the clock edge the slave
# takes net4 through its transmission gate with its keeper off (the gate is fully on by net5's
# crossing, so net4 is its swept input there: the clock's own edges are clkneg's and clkpos's
# stages); at reset XP7 pulls net6 up and the
# master's keeper only helps it along (held at its level, that loop is open: the driven stage's
# bound). The pump's charge is set by upb (XMpu) and dn (XMnu), so each edge on the way to those
# two moves it by Icp a second of shift; the reset path before RESET_B (rb0, rs, rstb) is common
# to both sides and cancels at equal currents.
NEEDS["pfd_noise"] = ("pfd", "cp", "bias")
PFD_PORTS = ("ref", "div", "up", "upb", "dn", "dnb")   # top-level nets
PFD_TOP = ("hi", "qu", "qub", "qd", "qdb", "rb0", "rs", "rstb", "x1u", "t1u", "x1d", "t1d")
PFD_FLOP = ("clkneg", "clkpos", "db") + tuple(f"net{k}" for k in range(1, 13))
PFD_NODES = (PFD_PORTS + tuple(f"xpfd.{n}" for n in PFD_TOP)
             + tuple(f"xpfd.{f}.{n}" for f in ("xfu", "xfd") for n in PFD_FLOP))
PFD_T0 = 8.9e-9      # the third reference edge's cycle (its port edge at 9 ns): set and reset,
PFD_T1 = 10.8e-9     # before the clocks fall at 11 ns (reset ends 0.53 ns after set at slow)
PFD_T_END = 11e-9
# stage, swept input, output (on the up flop), follows, [(entry, node, crossings in the cycle,
# which one)]: the set edges (typ) clkneg 9.09, clkpos 9.12, net5 9.16, qub 9.24, x1u 9.29, upb
# 9.35 ns; the reset from rstb 9.38 through net6 9.45, net4 9.51, net5 9.55, qub 9.62, x1u 9.66,
# upb 9.73 ns; dn through t1d, 9.34 and 9.72 ns
PFD_STAGES = (
    ("clkneg", "ref", "xfu.clkneg", False, [("u_clkneg", "xfu.clkneg", 1, 0), ("d_clkneg", "xfd.clkneg", 1, 0)]),
    ("clkpos", "xfu.clkneg", "xfu.clkpos", False, [("u_clkpos", "xfu.clkpos", 1, 0), ("d_clkpos", "xfd.clkpos", 1, 0)]),
    ("slave_set", "xfu.net4", "xfu.net5", True, [("u_slave_set", "xfu.net5", 2, 0), ("d_slave_set", "xfd.net5", 2, 0)]),
    ("master_rst", "rstb", "xfu.net6", False, [("u_master_rst", "xfu.net6", 1, 0), ("d_master_rst", "xfd.net6", 1, 0)]),
    ("master_inv", "xfu.net6", "xfu.net4", False, [("u_master_inv", "xfu.net4", 1, 0), ("d_master_inv", "xfd.net4", 1, 0)]),
    ("slave_rst", "xfu.net4", "xfu.net5", True, [("u_slave_rst", "xfu.net5", 2, 1), ("d_slave_rst", "xfd.net5", 2, 1)]),
    ("qn", "xfu.net5", "qub", False, [("u_qn_set", "qub", 2, 0), ("u_qn_rst", "qub", 2, 1),
                                      ("d_qn_set", "qdb", 2, 0), ("d_qn_rst", "qdb", 2, 1)]),
    ("x1u", "qub", "x1u", False, [("u_x1_set", "x1u", 2, 0), ("u_x1_rst", "x1u", 2, 1)]),
    ("upb", "x1u", "upb", False, [("u_drv_set", "upb", 2, 0), ("u_drv_rst", "upb", 2, 1)]),
    ("t1d", "qdb", "t1d", True, [("d_tg_set", "t1d", 2, 0), ("d_tg_rst", "t1d", 2, 1)]),
    ("dn", "t1d", "dn", False, [("d_drv_set", "dn", 2, 0), ("d_drv_rst", "dn", 2, 1)]),
)


def _pfd_node(n):
    return n if n in PFD_PORTS else f"xpfd.{n}"


def pfd_edges_inc():
    """pfd_noise.sp's transient: every PFD node over three reference cycles."""
    wr = "wrdata pfd_nodes.dat " + "\n+ ".join(
        " ".join(f"v({n})" for n in PFD_NODES[i:i + 8]) for i in range(0, len(PFD_NODES), 8))
    return (saved([wr]) + f".control\ntran 2p {PFD_T_END * 1e9:.3f}n 0 5p\n{wr}\nquit\n"
            ".endc\n")


def pfd_edge_levels(run_dir, vdd):
    """From pfd_noise.sp's transient: each stage's held levels at its output's crossing, and each
    entry's crossing time and slew (V/s)."""
    d = np.loadtxt(Path(run_dir) / "pfd_nodes.dat")
    t = d[:, 0]
    v = {n: d[:, 2 * i + 1] for i, n in enumerate(PFD_NODES)}
    win = (t >= PFD_T0) & (t <= PFD_T1)
    cross = {}
    for _, _, _, _, entries in PFD_STAGES:
        for name, node, n, k in entries:
            x = v[_pfd_node(node)] - vdd / 2
            idx = np.nonzero((np.signbit(x[:-1]) != np.signbit(x[1:])) & win[:-1])[0]
            if len(idx) != n:
                raise FitError(f"pfd_rst: node {node} crosses mid-rail {len(idx)} times in the "
                               f"locked cycle, {n} expected")
            i = idx[k]
            tc = t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
            cross[name] = (tc, abs((x[i + 1] - x[i]) / (t[i + 1] - t[i])))
    stages = []
    for st, swept, out, follows, entries in PFD_STAGES:
        tc = cross[entries[0][0]][0]
        held = {n: float(np.interp(tc, t, v[n])) for n in PFD_NODES
                if n not in (_pfd_node(swept), _pfd_node(out))}
        stages.append((f"pfd_{st}", "pfd", _pfd_node(swept), held, _pfd_node(out), follows))
    return stages, cross


def fit_pfd_noise(run, vdd):
    """The PFD's stages on the pulse path: edge entries of group pfd (f, s_v, slew), one a crossing;
    the up flop's stages serve the down flop's (the same cell at the same load)."""
    run.run("pfd_noise", {"pfd_noise_run.inc": pfd_edges_inc()}, ["pfd_nodes.dat"],
            alias="pfd_edges")
    stages, cross = pfd_edge_levels(run.dir, vdd)
    run.run("pfd_noise", {"pfd_noise_run.inc": _stages_inc(stages, vdd)},
            [f"edge_{st[0]}.dat" for st in stages])
    log = (run.dir / "pfd_noise.log").read_text(errors="replace")
    res = {}
    for (name, _, _, _, out, _), (_, _, _, _, entries) in zip(stages, PFD_STAGES):
        m = re.search(rf"^stage {name}\s*$\s*^\s*v\({re.escape(out)}\)\s*=\s*([-+0-9.eE]+)",
                      log, re.M)
        if not m or abs(float(m.group(1)) - vdd / 2) > 0.05:
            raise FitError(f"pfd_noise: stage {name} did not reach its crossing "
                           f"({m.group(1) if m else 'no level printed'})")
        d = np.loadtxt(run.dir / f"edge_{name}.dat")
        for entry, *_ in entries:
            res[f"pfd_{entry}"] = dict(group="pfd", f=d[:, 0], s_v=d[:, 1] ** 2,
                                       slew=cross[entry][1])
    return res


# ---- drift: f at fixed codes at -40 C and 125 C ----------------------------------------------
T_DRIFT = (7.5e-9, 12e-9)   # run lengths from the run state (osc_f.sp's start kick), f read over
                     # the last 2 ns. Away from the held code's own temperature the swing first
                     # overshoots and settles with the source node (slow, -40 C, code 12: 2.6 Vpp
                     # at 1 ns, 1.34 Vpp from ~9 ns, f 16 MHz high over 3.5-5.5 ns), so a run
                     # whose last two windows differ by more than DRIFT_SETTLED runs again longer
DRIFT_SETTLED = 2e6  # Hz between the windows [T - 4, T - 2] and [T - 2, T] ns: settling with tau
                     # ~1.5 ns then leaves under 0.8 MHz in the last (typ, -40 C: 1.4-2.0 MHz apart
                     # at 7.5 ns, within 0.3 MHz of the 12 ns run's reads)
DRIFT_TEMPS = (-40.0, 125.0)
DRIFT_FINES = (512, 0, 1023)   # band 8: the fine code's mid and both ends
PUSH = (0.95, 1.05)            # supply scale for the pushing runs


def supply_lines(vdd):
    """osc_f.sp's circuit with its supply line set to `vdd`. The pushing runs rest on this one
    line: a copy that replaced none would run them at the nominal supply, silently."""
    lines, hits = [], 0
    for ln in circuit_lines():
        if ln.lower().startswith("vdd vdd 0"):
            ln, hits = f"Vdd vdd 0 {vdd:.6g}", hits + 1
        lines.append(ln)
    if hits != 1:
        raise FitError(f"osc_f.sp: {hits} lines start with 'Vdd vdd 0' (one expected): the drift "
                       f"and pushing decks cannot set their supply to {vdd:.4g} V")
    return lines


def fit_drift(run, vdd, temp, tail, fines=DRIFT_FINES):
    """f at band 8, ptrim 3, vp = vref and each of `fines` at `temp` (the corner's process, supply
    `vdd`, every code held, tail_trim `tail`): {fine: Hz, or None where the core does not hold its
    swing}. One run a code, each from its own operating point (the DAC settled); a second
    transient in one ngspice session started from a disturbed state (vg at -1 V 0.1 ns in), so
    each code is its own deck."""
    circ = "\n".join(["* osc_f.sp's circuit, copied by model/fit.py", _enable_line(vdd, "run")]
                     + supply_lines(vdd))
    out = {}
    for k in fines:
        name = (f"osc_drift_{'m' if temp < 0 else 'p'}{abs(temp):.0f}_t{tail}_"
                f"v{vdd * 1e3:.0f}_{k}")
        for t_end in T_DRIFT:
            ctrl = (f".save v(tp) v(tn)\n.tran 2.5p {t_end * 1e9:.3f}n 0 2.5p\n.control\n"
                    f"option temp={temp:g}\nrun\nwrdata {name}.dat v(tp)-v(tn)\nquit\n.endc\n")
            run.run("osc_drift", {"osc_circuit.inc": circ + "\n",
                                  "osc_drift_codes.inc": codes_inc(vdd, tail, 8, k, 3) + ctrl},
                    [f"{name}.dat"], alias=name)
            d = np.loadtxt(run.dir / f"{name}.dat")
            t, x = d[:, 0], d[:, 1]
            if np.abs(x[t >= t_end - 2e-9]).max(initial=0.0) < MIN_SWING:
                out[k] = None
                break
            tc = _crossings(t, x)
            f_end, f_before = _freq(tc, t_end - 2e-9, t_end), _freq(tc, t_end - 4e-9, t_end - 2e-9)
            run.log(f"osc_drift at {temp:.0f} C, tail {tail}, {vdd:.3f} V, fine {k}: {f_end / 1e9:.5f} GHz over the last 2 ns "
                    f"of {t_end * 1e9:.1f}, {(f_before - f_end) / 1e6:+.2f} MHz the 2 ns before")
            if abs(f_before - f_end) <= DRIFT_SETTLED:
                out[k] = f_end
                break
        else:
            raise FitError(f"osc_drift at {temp:.0f} C, fine {k}: f still moves "
                           f"{(f_before - f_end) / 1e6:+.2f} MHz over 2 ns at {T_DRIFT[-1] * 1e9:.0f} ns")
    return out


# ---- the loop bench's fit: the detectors' charge on the IP's divided path -----------------------
# det_q.sp: the reference through ref_in, the divided edge through the fourth div_tspc and div_out,
# pfd, cp (vp held at vref) and bbpd. A first short run at no skew finds the two paths' offset; the
# second moves each reference edge by a skew, so that e at the detector inputs steps through DET_E
# (one reference edge each: the pump's charge of an edge does not depend on the edge before).
NEEDS["det_q"] = ("ref_in", "div_tspc", "div_out", "pfd", "cp", "bias", "bbpd")
DET_E = (0.0, 0.5, -0.5, 1.0, -1.0, 2.0, -2.0, 3.0, -3.0, 5.0, -5.0, 8.0, -8.0, 12.0, -12.0,
         20.0, -20.0, 32.0, -32.0, 45.0, -45.0)   # ps
DET_WARM = 4            # reference edges at no skew first: the divider's release, the first cycles
DET_SETTLE = 24         # the table's run: its warm edges (the pump's inner nodes settle over some
                        # 20 cycles after the operating point; at slow the rows drifted 1-3 fC)
DET_SETTLED = 0.5e-15   # C: the last eight warm edges' charges agree within this
DET_CP_EN = 2e-9        # the pump's enable rises here: the PFD starts cleared, not from the
                        # operating point's state (at slow its dn stood on for 3.2 ns)
DET_T0 = 3e-9           # the first reference edge at the port
DET_EDGE = 50e-12       # the reference's edges at the port, as in the loop decks
DET_MAX_STEP = 10e-12   # no tank here: the switching nodes set the step


def det_q_incs(vdd, skews, fref=250e6):
    """The reference's rising edges at the port (edge k later by skews[k]), the fourth divider
    stage's clock at 2 fref (30 ps edges, as the third stage's q), the divider's reset (released
    before the clock's first edge), the run. The divided edge rises on clock edges 2, 4, ... after
    the release; reference edge k is aimed at the one on clock edge 2 + 2 k."""
    tref = 1.0 / fref
    t_ck0 = DET_T0 - tref / 2                       # the clock's first rising edge
    rises = [DET_T0 + k * tref + s for k, s in enumerate(skews)]
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t - DET_EDGE / 2, 0.0), (t + DET_EDGE / 2, vdd),
                (t + tref / 2 - DET_EDGE / 2, vdd), (t + tref / 2 + DET_EDGE / 2, 0.0)]
    pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)
    t_stop = rises[-1] + 3e-9                       # the last decision read
    return {"det_q_src.inc":
            "* written by model/fit.py: reference edges with the skew schedule, the divider's clock\n"
            f"Vrs refsrc 0 pwl({pwl})\n"
            f"Vck ck 0 pulse(0 {vdd:.6g} {t_ck0:.6e} 30p 30p {tref / 4 - 30e-12:.6e} {tref / 2:.6e})\n"
            f"Vcpen cp_en 0 pwl(0 0 {DET_CP_EN:.6e} 0 {DET_CP_EN + 50e-12:.6e} {vdd:.6g})\n"
            f"Vrst rst_s 0 pwl(0 {vdd:.6g} {t_ck0 - tref / 4:.6e} {vdd:.6g} "
            f"{t_ck0 - tref / 4 + 50e-12:.6e} 0)\n"
            f".tran {DET_MAX_STEP:.3g} {t_stop:.6e} 0 {DET_MAX_STEP:.3g}\n"}


def _det_read(run, vdd, r_f, fref=250e6):
    """Per reference edge at the detectors: e (s), the charge into vp over the cycle around it (C),
    and the arbiter's decision for it (1: reference first); and the fourth stage's clock-to-fdiv
    delay (s)."""
    d = np.loadtxt(run.dir / "det_q.dat", skiprows=1)
    t, ref, fdiv, i_vp, bb0, bb1, clk, ck, v_f = (d[:, j] for j in range(9))
    i_vp = i_vp + v_f / r_f                            # the pump's, with the filter's current
    tref = 1.0 / fref
    t_ref = _crossings(t, ref - vdd / 2)
    t_div = _crossings(t, fdiv - vdd / 2)
    t_ck = _crossings(t, ck - vdd / 2)
    if not len(t_div) or t_div[0] < t_ck[0]:
        raise FitError("det_q: no divided edge after the clock's first")
    d_path = float(np.mean([a - t_ck[t_ck < a][-1] for a in t_div]))
    rows = []
    for tr in t_ref[t_ref < t[-1] - 2.6e-9]:
        td = t_div[np.argmin(np.abs(t_div - tr))]
        w = (t >= tr - tref / 2) & (t <= tr + tref / 2)
        q = np.trapezoid(i_vp[w], t[w])
        on_bb0 = np.interp(tr + 1.0e-9, t, clk) > vdd / 2     # clk_dig rose at this edge
        # read after the decision has reached its output, before that output's next change
        bb = np.interp(tr + 2.5e-9, t, bb0 if on_bb0 else bb1) > vdd / 2
        rows.append((td - tr, q, int(bb)))
    return np.array(rows), d_path


def fit_det_q(run, vdd, r_f, fref=250e6):
    """The pump's charge against e on the IP's divided path (a table the model interpolates), its
    slope and offset over |e| <= 12 ps, the arbiter's flip point, and the delay from the fourth
    divider stage's clock to the detectors' divided input (for the settling run's phase)."""
    kit = {"det_q_kit.inc": kit_subckts(run.netlist_text + (run.dir / "fit_kit.inc").read_text(),
                                        ("sg13g2_and2_1",))}
    run.run("det_q", {**det_q_incs(vdd, [0.0] * (DET_WARM + 2), fref), **kit}, ["det_q.dat"])
    cal, _ = _det_read(run, vdd, r_f, fref)
    if len(cal) != DET_WARM + 2:
        raise FitError(f"det_q: {len(cal)} reference edges in the first run, {DET_WARM + 2} sent")
    e_cal = float(np.mean(cal[DET_WARM:, 0]))
    if abs(e_cal) > 1e-9:
        raise FitError(f"det_q: the divided edge lands {e_cal * 1e12:.0f} ps from the reference")
    skews = [e_cal] * DET_SETTLE + [e_cal - e * 1e-12 for e in DET_E]
    run.run("det_q", {**det_q_incs(vdd, skews, fref), **kit}, ["det_q.dat"])
    rows, d_path = _det_read(run, vdd, r_f, fref)
    if len(rows) != len(skews):
        raise FitError(f"det_q: {len(rows)} reference edges read, {len(skews)} sent")
    warm = rows[DET_SETTLE - 8:DET_SETTLE, 1]
    if np.ptp(warm) > DET_SETTLED:
        raise FitError(f"det_q: the pump has not settled over its {DET_SETTLE} warm edges: the "
                       f"last eight put {np.min(warm) * 1e15:+.2f} .. {np.max(warm) * 1e15:+.2f} fC "
                       f"on vp at the same e")
    rows = rows[DET_SETTLE:]
    miss = np.max(np.abs(rows[:, 0] - np.array(DET_E) * 1e-12))
    if miss > 3e-12:
        raise FitError(f"det_q: e missed its aim by up to {miss * 1e12:.1f} ps")
    o = np.argsort(rows[:, 0])
    e, q, bb = rows[o, 0], rows[o, 1], rows[o, 2]
    lin = np.abs(e) <= 12.5e-12
    g, q0 = np.polyfit(e[lin], q[lin], 1)
    flips = np.nonzero(np.diff(bb) != 0)[0]
    if len(flips) != 1 or bb[0] != 0 or bb[-1] != 1:
        raise FitError("det_q: the arbiter's decisions are not one flip from 0 (divided edge first) "
                       f"to 1 over e: {' '.join(f'{a * 1e12:+.1f}:{b}' for a, b in zip(e, bb))}")
    j = flips[0]
    return dict(q_e=np.column_stack([e, q]), g=float(g), x_off=float(q0 / g),
                bb_offset=float((e[j] + e[j + 1]) / 2), bb_step=float(e[j + 1] - e[j]), e_cal=e_cal,
                d_path=d_path)


def fit_loop(run_dir, header, netlist, corner, vdd, log=print):
    """The loop bench's blocks at one corner: what the preset's first estimate, the settling run
    and the model's loop use, no more. The oscillator's table with band 0's fine shape (the band
    and fine code nearest N fref, the DAC's settling), read in the run state where the loop's own
    decks start (enable high from the operating point), vref, the pump's currents, R and C, the PFD's
    reset pulse, and the detectors' charge and the arbiter's flip on the IP's divided path. Two
    decks at a time; the divider's latency, the coil, the start-up and the noise decks are the
    model bench's. Returns (Blocks, {figure: value})."""
    from concurrent.futures import ThreadPoolExecutor
    import os
    run = Runner(run_dir, header, netlist, log)
    _NETLIST["text"] = run.netlist_text
    run.tail = held_tail(corner, float(os.environ.get("SIGNOFF_TEMP", "27")))

    def side_b():
        shape = fit_shape(run, vdd, F_ISF_EST)
        fit_noise(run)                  # its operating point prints vref
        vref = _vref(run)
        cp = fit_cp(run, vref)
        return shape, vref, cp, fit_pfd(run, vdd), fit_det_q(run, vdd, cp["r_f"])

    with ThreadPoolExecutor(2) as ex:
        fa, fb = ex.submit(fit_osc, run, vdd, False, False), ex.submit(side_b)
        osc = fa.result()
        shape, vref, cp, pfd, det = fb.result()
    b = Blocks(corner=corner, f_bf=osc["f_bf"], shift_ptrim=osc["shift"], kvp8=osc["kvp8"],
               kvp_band=osc["kvp_band"], kappa=osc["kappa"], gamma=osc["gamma"],
               swing_vpp=osc["swing"],
               icp_up=cp["icp_up"], icp_dn=cp["icp_dn"], r_f=cp["r_f"], c_f=cp["c_f"],
               vref=vref, vdd=vdd, t_div=float("nan"), t_rst=pfd["t_rst"],
               bb_offset=det["bb_offset"], tau_dac=osc["tau_dac"], q_e=det["q_e"],
               t_div_last=det["d_path"],
               fine_shape=np.array(sorted(shape["shape"].items())),
               source={"osc": "benches/fit/osc_f.sp", "cp": "benches/fit/cp_i.sp",
                       "pfd": "benches/fit/pfd_rst.sp", "isf": "benches/fit/osc_isf.sp (shape)",
                       "q_e": "benches/fit/det_q.sp", "bb_offset": "benches/fit/det_q.sp",
                       "t_div": "not measured here (the loop's comparison does not use it)"})
    return b, dict(osc=osc, cp=cp, pfd=pfd, det=det)


def fit_trim(run_dir, header, netlist, corner, vdd, log=print):
    """What the bandwidth alone rests on at one corner, supply and temperature: the oscillator's
    table (Kvp by band and ptrim, the bands' reach), vref, and the pump's currents, R and C. Two
    decks at a time. Returns (Blocks, {figure: value})."""
    from concurrent.futures import ThreadPoolExecutor
    import os
    run = Runner(run_dir, header, netlist, log)
    _NETLIST["text"] = run.netlist_text
    run.tail = held_tail(corner, float(os.environ.get("SIGNOFF_TEMP", "27")))

    def side_b():
        fit_noise(run)                  # its operating point prints vref
        vref = _vref(run)
        return vref, fit_cp(run, vref)

    with ThreadPoolExecutor(2) as ex:
        fa, fb = ex.submit(fit_osc, run, vdd, True), ex.submit(side_b)
        osc = fa.result()
        vref, cp = fb.result()
    b = Blocks(corner=corner, f_bf=osc["f_bf"], shift_ptrim=osc["shift"], kvp8=osc["kvp8"],
               kvp_band=osc["kvp_band"], kappa=osc["kappa"], gamma=osc["gamma"],
               swing_vpp=osc["swing"],
               icp_up=cp["icp_up"], icp_dn=cp["icp_dn"], r_f=cp["r_f"], c_f=cp["c_f"],
               vref=vref, vdd=vdd, t_div=float("nan"), t_rst=float("nan"), bb_offset=0.0,
               tau_dac=osc["tau_dac"],
               source={"osc": "benches/fit/osc_f.sp", "cp": "benches/fit/cp_i.sp",
                       "vref": "benches/fit/cp_noise.sp (its operating point)",
                       "noise": "not fitted here (the bandwidth does not use it)"})
    return b, dict(osc=osc, cp=cp, run=run)
