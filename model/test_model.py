"""The model's own unit test, on the first-cut numbers (no simulation): python3 -m model.test_model

Checks the equations against hand figures of the wink-lock architecture ("Loop budget"):
omega_c / 2 pi = Kvp Icp R / (2 pi N) = 3.22 MHz and a -3 dB point near 1.3 of it; the proportional
path's static phase for a held offset, 6 ps per MHz; the real logic (rtl/files.f, cocotb on
Icarus) settling a +30 ps step and a 500 ppm wake inside the row.
"""
import sys
import tempfile

import numpy as np

from . import blocks, linear, loop, noise, wake

FAILS = []


def check(name, ok, detail):
    print(f"{'pass' if ok else 'FAIL'}  {name}: {detail}")
    if not ok:
        FAILS.append(name)


def main():
    b = blocks.first_cut()
    kvp = b.kvp(8, 3.5)
    wc = kvp * 300e-6 * 8e3 / 32 / (2 * np.pi)
    check("crossover", abs(wc - 3.22e6) < 0.05e6, f"{wc / 1e6:.2f} MHz")
    sig = noise.arbiter_sigma(b, 8, 3, 250e6, 27)
    bw, pk = linear.bw_peaking(linear.loop_gain(b, 8, 3, 250e6, sig))
    check("bandwidth near 1.3 wc", 1.1 < bw / wc < 1.45, f"bw {bw / 1e6:.2f} MHz, {bw / wc:.2f} wc")
    check("peaking", pk < 1.0, f"{pk:.2f} dB at sigma {sig * 1e15:.0f} fs")
    rj, terms = noise.jitter(b, 8, 3, 250e6, sig, 27)
    check("jitter estimate", 50 < rj < 400, f"{rj:.0f} fs: {terms}")
    # a latch's edge entry (its ISF's white variance an edge): white timing PSD 2 sigma^2 / fref
    lat = dict(group="divider", var_w=(50e-15) ** 2, f=np.array([1e3, 1e10]), s_t=np.zeros(2))
    s_t = noise.edge_timing(blocks.with_(b, edges={"latch": lat}), "divider", 250e6,
                            np.array([1e6]))[0]
    check("latch edge term", abs(s_t / (2 * (50e-15) ** 2 / 250e6) - 1) < 1e-9
          and abs(noise.stage_rms(lat) - 50e-15) < 1e-20,
          f"{s_t:.3e} s^2/Hz, {noise.stage_rms(lat) * 1e15:.1f} fs an edge")
    # the proportional path alone holding 1 MHz: e = df Tref / (Kvp Icp R)
    pl = loop.PhaseLoop(b, 250e6, f_offset=1e6)
    for _ in range(400):
        pl.cycle(8, 512, 3, 0, 1)
    hand = 1e6 * 4e-9 / (b.kvp(8, 3) * 300e-6 * 8e3) * 1e12
    check("static phase per MHz", abs(-pl.e * 1e12 - hand) < 0.3, f"{-pl.e * 1e12:.2f} ps, hand {hand:.2f} ps")
    with tempfile.TemporaryDirectory() as tmp:
        st = dict(band=8, ptrim=3, fine=512, frac=0, vp=0.6, fref=250e6, preset_err_hz=0.0,
                  e0_ps=30.0)
        e = loop.step_response(b, st, cycles=300, workdir=tmp)
        check("step settles", max(abs(x) for x in e[-32:]) < 5, f"last 32 within "
              f"{max(abs(x) for x in e[-32:]):.2f} ps, e[0..4] {np.round(e[:5], 1)}")
        table = linear.ptrim_table(b, 250e6, sig)
        jobs = wake.cases(b, [238.125e6, 250e6], table, 30e-9, sig)
        res = loop.run_logic(b, jobs, tmp)
        times = wake.wake_times(jobs, res)
        worst = max(1e9 if t is None else t for t in times.values())
        check("wake", worst < 1000, f"worst {worst:.0f} ns over {len(jobs)} cases")
    print(f"{len(FAILS)} failed")
    sys.exit(1 if FAILS else 0)


if __name__ == "__main__":
    main()
