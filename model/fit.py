"""Fit the model's blocks at one corner from the decks of benches/fit/ on the real cells.

Each deck .includes fit_header.inc (the corner's models and the cells that signoff hands over, the
kit cells the decks use, and the coil) and writes its waveforms or sweeps with wrdata; the figures are
read here. Any ngspice error, missing output or unreadable segment raises FitError: a block that is
not there is never replaced by a default.
"""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .blocks import BANDS, DV, FINES, PTRIMS, Blocks

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "fit"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
KIT_CELLS = ("sg13g2_buf_1",)      # kit cells the fit decks instantiate themselves
NEEDS = {"osc_f": ("osc", "osc_reg", "bias", "div_cml"), "cp_i": ("cp", "bias", "osc"),
         "cp_noise": ("cp", "bias", "osc"), "coil_q": (),
         "div_lat": ("div_cml", "div_buf", "div_tspc", "pfd", "bbpd"),
         "pfd_rst": ("pfd", "cp", "bias")}

# Oscillator schedule. Phase A: fine 512 (the DAC settled by the operating point), every
# band/vp/ptrim point. Phases B and C: the fine code steps to 0, then to 1023; the DAC's output RC
# settles slowly (tau ~ 8 ns), so band 8 is watched in 1 ns windows and fitted as
# f(t) = f_end + B e^{-t/tau} (f_end and tau_dac), and bands 0 and 15, measured next, are corrected
# for the DAC's remaining step (linear in code between 512 and the end code).
T_START = 22e-9      # regulator step (8-15 ns) and start-up from the kick, before the first segment
T_SEG = 3e-9         # each segment: 1 ns settle, the last 2 ns measured
T_MEAS = 2e-9
T_TAIL = 10e-9       # watched after each fine step (several DAC time constants)
T_BAND = 3e-9        # more settling after a band switch (the bank's bias RC and the swing's recovery)


def osc_points():
    """(band, fine, dv, ptrim, kind): kind 'seg' (settled segment) or 'tail' (DAC settling).
    Each fine step is watched on the band the previous phase ended on, so no band switch lands
    inside the settling fit."""
    mid = [(0, 512, 0.0, 3), (0, 512, -DV, 3), (0, 512, DV, 3),
           (15, 512, 0.0, 3), (15, 512, -DV, 3), (15, 512, DV, 3),
           (8, 512, 0.0, 0), (8, 512, -DV, 0), (8, 512, DV, 0),
           (8, 512, 0.0, 7), (8, 512, -DV, 7), (8, 512, DV, 7),
           (8, 512, -DV, 3), (8, 512, DV, 3), (8, 512, 0.0, 3)]
    pts = [p + ("seg",) for p in mid]
    pts += [(8, 0, 0.0, 3, "tail"), (15, 0, 0.0, 3, "seg"), (0, 0, 0.0, 3, "seg")]
    pts += [(0, 1023, 0.0, 3, "tail"), (8, 1023, 0.0, 3, "seg"), (15, 1023, 0.0, 3, "seg")]
    return pts


def osc_schedule(points):
    """Start of each point, its measuring window, and the end of the run."""
    t, rows, band = T_START, [], points[0][0]
    for pt in points:
        d = T_TAIL if pt[4] == "tail" else T_SEG + (T_BAND if pt[0] != band else 0.0)
        band = pt[0]
        rows.append((t, (t + d - T_MEAS, t + d) if pt[4] == "seg" else (t + 1e-9, t + d)))
        t += d
    return rows, t


class FitError(RuntimeError):
    pass


def _pwl(times_values, t_edge=50e-12):
    s, last = ["0", f"{times_values[0][1]:.6g}"], times_values[0][1]
    for t, v in times_values[1:]:
        if v != last:
            s += [f"{t:.6g}", f"{last:.6g}", f"{t + t_edge:.6g}", f"{v:.6g}"]
            last = v
    return "pwl(" + " ".join(s) + ")"


def osc_codes_inc(points, vdd):
    rows, t_end = osc_schedule(points)
    starts = [0.0] + [r[0] for r in rows[1:]]
    lines = ["* written by model/fit.py: the code schedule of osc_f.sp", ""]
    for name, nbits, idx in (("b", 4, 0), ("f", 10, 1), ("p", 3, 3)):
        for bit in range(nbits):
            tv = [(t, vdd * ((pt[idx] >> bit) & 1)) for t, pt in zip(starts, points)]
            lines.append(f"V{name}{bit}s {name}{bit}s 0 {_pwl(tv)}")
            lines.append(f"X{name}{bit}buf {name}{bit} {name}{bit}s vdd 0 sg13g2_buf_1")
    lines.append(f"Vdv vp vrb {_pwl([(t, pt[2]) for t, pt in zip(starts, points)])}")
    lines.append(f".ic v(tp)={vdd + 5e-5:.6g} v(tn)={vdd - 5e-5:.6g}   $ 0.1 mV differential kick")
    lines.append(f".tran 2.5p {t_end * 1e9:.3f}n 0 2.5p")
    return "\n".join(lines) + "\n", rows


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

    def run(self, deck, incs=None, outputs=()):
        missing = [c for c in NEEDS[deck] if not self.has_cell(c)]
        if missing:
            raise FitError(f"{deck}: cell(s) {', '.join(missing)} not in the netlist "
                           f"(not built yet, or not listed in [library] cells)")
        shutil.copy(DECKS / f"{deck}.sp", self.dir / f"{deck}.sp")
        for name, text in (incs or {}).items():
            (self.dir / name).write_text(text)
        for o in outputs:
            (self.dir / o).unlink(missing_ok=True)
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


def fit_osc(run, vdd):
    pts = osc_points()
    inc, rows = osc_codes_inc(pts, vdd)
    wall = run.run("osc_f", {"osc_f_codes.inc": inc}, ["osc_f.dat"])
    d = np.loadtxt(run.dir / "osc_f.dat")
    t, x = d[:, 0], d[:, 1]
    tc = _crossings(t, x)
    for n, (pt, (_, (w0, w1))) in enumerate(zip(pts, rows)):
        amp = np.abs(x[(t >= w0) & (t <= w1)]).max(initial=0.0)
        if amp < MIN_SWING:
            late = t >= w0
            big = np.nonzero(np.abs(x[late]) >= MIN_SWING)[0]
            why = (f"the core started late: its swing first reached {MIN_SWING * 1e3:.0f} mV at "
                   f"{t[late][big[0]] * 1e9:.1f} ns, after the {T_START * 1e9:.0f} ns that this "
                   f"deck allows for start-up" if n == 0 and len(big) else
                   "the core did not start from the regulator at this corner" if n == 0 else
                   f"the core stopped at band {pt[0]} fine {pt[1]} vp = vref {pt[2]:+.2f} V "
                   f"ptrim {pt[3]}")
            i = np.argmax(np.abs(x[late]))
            raise FitError(
                f"osc_f: the oscillator is not oscillating at {w0 * 1e9:.0f} ns after enable "
                f"(differential peak {amp * 1e3:.2f} mV < "
                f"{MIN_SWING * 1e3:.0f} mV; the largest from there to the run's end "
                f"{abs(x[late][i]) * 1e3:.2f} mV at {t[late][i] * 1e9:.0f} ns; the kick was "
                f"0.1 mV): {why}")
    f = {}
    k_now, tau = 512.0, None
    for i, (pt, (t0, (w0, w1))) in enumerate(zip(pts, rows)):
        band, k, dv, p, kind = pt
        if kind == "tail":              # the DAC settles from k_now towards k
            tw = np.arange(w0, w1 - 0.99e-9, 1e-9)
            fw = np.array([_freq(tc, a, a + 1e-9, 6) for a in tw])
            f_end, tau = _settling(tw + 0.5e-9 - t0, fw)
            f[(band, k, dv, p)] = f_end
            k_start, t_step = k_now, t0
            k_now = k + (k_start - k) * np.exp(-(t0 + T_TAIL - t_step) / tau)
            continue
        fm = _freq(tc, w0, w1)
        if k != 512:                    # correct for the DAC's remaining step (linear in code)
            k_mid = k + (k_start - k) * np.exp(-((w0 + w1) / 2 - t_step) / tau)
            f512 = f[(band, 512, 0.0, 3)]
            fm = f512 + (fm - f512) * (k - 512) / (k_mid - 512)
            k_now = k + (k_start - k) * np.exp(-(t0 + T_SEG - t_step) / tau)
        f[(band, k, dv, p)] = fm
    w0 = rows[0][1]
    sel = (t >= w0[0]) & (t <= w0[1])
    swing = x[sel].max() - x[sel].min()
    f_bf = np.array([[f[(b, k, 0.0, 3)] for k in FINES] for b in BANDS])
    kvp8 = np.array([(f[(8, 512, DV, p)] - f[(8, 512, -DV, p)]) / (2 * DV) for p in PTRIMS])
    kvp_band = np.array([(f[(b, 512, DV, 3)] - f[(b, 512, -DV, 3)]) / (2 * DV) for b in BANDS])
    curv = (f[(8, 512, DV, 3)] + f[(8, 512, -DV, 3)] - 2 * f[(8, 512, 0.0, 3)]) / (2 * DV ** 2)
    shift = np.array([f[(8, 512, 0.0, p)] - f[(8, 512, 0.0, 3)] for p in PTRIMS])
    # start-up: from enable (t = 0) until the swing stays above 90 % of the first segment's
    win = 0.25e-9
    nb = int(w0[0] / win)
    env = np.array([np.abs(x[(t >= i * win) & (t < (i + 1) * win)]).max(initial=0.0)
                    for i in range(nb)])
    low = np.nonzero(env < 0.9 * swing / 2)[0]
    t_start = (low[-1] + 1) * win if len(low) else 0.0
    n_sim = osc_schedule(pts)[1] * 1e9
    return dict(f=f, f_bf=f_bf, kvp8=kvp8, kvp_band=kvp_band, kappa=curv / kvp8[1],
                shift=shift, swing=swing, tau_dac=tau, t_start=t_start, wall=wall,
                sim_ns=n_sim)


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
    z = np.interp(f0, d[:, 0], d[:, 1]) + 1j * np.interp(f0, d[:, 0], d[:, 2])
    return dict(rp_tank=abs(z) ** 2 / z.real, q_tank=z.imag / z.real)


F_CARRIER = 8.0e9     # the divider's latency is measured at the loop's carrier


def fit_div(run, f0, swing_vpp, vdd):
    a = swing_vpp / 4      # peak a side
    inc = (f"Vsp sp 0 sin({vdd} {a:.4g} {f0:.6g})\n"
           f"Vsn sn 0 sin({vdd} {a:.4g} {f0:.6g} 0 0 180)\n")
    run.run("div_lat", {"div_lat_drive.inc": inc}, ["div_lat.dat"])
    d = np.loadtxt(run.dir / "div_lat.dat")
    t = d[:, 0]
    vin, vcml = d[:, 1], d[:, 3]
    cmos = [d[:, 5 + 2 * i] - vdd / 2 for i in range(5)]       # o q1 q2 q3 fdiv
    edges = lambda x: np.sort(np.concatenate([_crossings(t, x, True), _crossings(t, x, False)]))
    f_r = _crossings(t, cmos[-1], True)
    f_r = f_r[f_r > 2.5e-9]
    if len(f_r) < 2 or abs(np.diff(f_r).mean() * f0 - 32) > 0.1:
        raise FitError(f"div_lat: fdiv does not divide by 32 at {f0 / 1e9:.3f} GHz")
    # stage by stage back from the last fdiv rising edge: each output edge's cause is the last
    # input crossing before it
    chain = [edges(vin), edges(vcml)] + [edges(x) for x in cmos]
    t_out, lat = f_r[-1], 0.0
    for inp in reversed(chain[:-1]):
        t_in = inp[inp < t_out][-1]
        lat += t_out - t_in
        t_out = t_in
    return dict(t_div=lat)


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


def fit_all(run_dir, header, netlist, corner, vdd, log=print):
    """Every block at this corner: returns (Blocks, {figure: value}, {deck: wall s})."""
    run = Runner(run_dir, header, netlist, log)
    osc = fit_osc(run, vdd)
    nz = fit_noise(run)
    vref = _vref(run)
    cp = fit_cp(run, vref)
    f0 = osc["f_bf"][1, 1]
    coil = fit_coil(run, f0)
    div = fit_div(run, F_CARRIER, osc["swing"], vdd)
    pfd = fit_pfd(run, vdd)
    b = Blocks(corner=corner, f_bf=osc["f_bf"], shift_ptrim=osc["shift"], kvp8=osc["kvp8"],
               kvp_band=osc["kvp_band"], kappa=osc["kappa"], swing_vpp=osc["swing"],
               icp_up=cp["icp_up"], icp_dn=cp["icp_dn"], r_f=cp["r_f"], c_f=cp["c_f"],
               vref=vref, vdd=vdd, t_div=div["t_div"], t_rst=pfd["t_rst"], bb_offset=0.0,
               rp_tank=coil["rp_tank"], q_tank=coil["q_tank"], f_noise=nz["f_noise"],
               svp_on=nz["svp_on"], svp_off=nz["svp_off"], tau_dac=osc["tau_dac"],
               source={"osc": "benches/fit/osc_f.sp", "cp": "benches/fit/cp_i.sp",
                       "noise": "benches/fit/cp_noise.sp", "coil": "benches/fit/coil_q.sp",
                       "div": "benches/fit/div_lat.sp", "pfd": "benches/fit/pfd_rst.sp",
                       "bb_offset": "0 by the arbiter's symmetry (budget; no bbpd deck here)"})
    return b, dict(osc=osc, cp=cp, coil=coil, div=div, pfd=pfd)


def _vref(run):
    """vref at this corner: the bias cell's output with vp free, printed by the noise deck's op."""
    deck = "cp_noise"
    log = (run.dir / f"{deck}.log").read_text(errors="replace")
    m = re.search(r"^\s*v\(vref\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        raise FitError("cp_i: vref not printed")
    return float(m.group(1))
