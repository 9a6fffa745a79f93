"""Small PNG plots for doc/: the tuning curves, a lock transient, phase noise by source.

    python3 -m model.plots OUTDIR [RUN_DIR [LOOP_DIR]]

RUN_DIR is a `model` bench run folder (it holds blocks.pkl and wake.pkl); without it the plots use
the first-cut numbers and say so in their titles. LOOP_DIR is a `loop` bench run folder: its
transistor step response (run C, loop_errors.txt, with the model's from the same state) and its
settling run (run S, loop_S_errors.txt) make loop_lock.png.
"""
import pickle
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import blocks as blk, linear, noise  # noqa: E402


def tuning_curve(b, path, label):
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    k = np.arange(0, 1024, 8)
    for band in range(16):
        ax.plot(k, b.f(band, k, b.vref, 3) / 1e9, lw=0.8, color=plt.cm.viridis(band / 15))
    ax.axhspan(7.62, 8.0, color="0.9", zorder=0)
    ax.set_xlabel("fine code (vp = vref, ptrim 3)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"Oscillator tuning, bands 0-15 ({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def wake_transient(result, fref, path, label, t0=0.0):
    e = np.asarray(result["e_ps"])
    t = (t0 + np.arange(len(e)) / fref) * 1e9
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    a1.plot(t, e, lw=0.8)
    a1.axhspan(-5, 5, color="0.9", zorder=0)
    a1.set_ylabel("phase error (ps)")
    a1.set_title(f"Wake transient ({label})", fontsize=9)
    a2.step(t, result["fine"], where="post", lw=0.8)
    a2.set_ylabel("fine code")
    a2.set_xlabel("time from enable (ns)")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def phase_noise(b, path, label, band=8, ptrim=3, fref=250e6, temp_c=27.0):
    sig = noise.arbiter_sigma(b, band, ptrim, fref, temp_c)
    f = linear.F_GRID
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    total = 0
    for name, s in noise.phase_noise_by_source(b, band, ptrim, fref, sig, temp_c).items():
        ax.semilogx(f, 10 * np.log10(s / 2), lw=0.8, label=name)
        total = total + s
    ax.semilogx(f, 10 * np.log10(total / 2), "k", lw=1, label="sum (estimate)")
    ax.set_xlim(1e4, 1e8)
    ax.set_ylim(-170, -80)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Phase noise by source, estimate ({label})", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def loop_lock(loop_dir, path):
    """Phase error per reference edge after the +30 ps step: transistors (run C), the model from the
    same measured state, and the two-run form's settling run (run S)."""
    c = np.loadtxt(Path(loop_dir) / "loop_errors.txt")
    s = np.loadtxt(Path(loop_dir) / "loop_S_errors.txt")
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    ax.axhspan(-5, 5, color="0.9", zorder=0)
    ax.plot(s[:, 0], s[:, 1], lw=0.8, color="0.5",
            label="run S: phase-accumulator osc and divider, measured curve")
    ax.plot(c[:, 0], c[:, 1], "o-", ms=2.5, lw=0.8, label="run C: transistors")
    ax.plot(c[:, 0], c[:, 2], "x--", ms=3, lw=0.8, label="model, same initial state")
    ax.set_xlabel("time from the closing edge (ns)")
    ax.set_ylabel("phase error at the detectors (ps)")
    ax.set_title("Phase error after closing the loop (typical, schematic, noiseless)", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    if len(sys.argv) > 2:
        run = Path(sys.argv[2])
        with open(run / "blocks.pkl", "rb") as fh:
            b, _ = pickle.load(fh)
        label = f"model, {b.corner}, schematic block decks"
        with open(run / "wake.pkl", "rb") as fh:
            jobs, res = pickle.load(fh)
        j = jobs[0]
        wake_transient(res[j["name"]], j["fref"], out / "wake_transient.png",
                       f"{label}\n{j['name']}", t0=j["t0"])
    else:
        b, label = blk.first_cut(), "first-cut numbers, not simulated"
    if len(sys.argv) > 3:
        loop_lock(sys.argv[3], out / "loop_lock.png")
    tuning_curve(b, out / "tuning_curves.png", label)
    phase_noise(b, out / "phase_noise.png", label)


if __name__ == "__main__":
    main()
