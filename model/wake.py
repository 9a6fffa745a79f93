"""Wake from standby (specification row 7), on the model with the real logic.

The held codes put the oscillator 500 ppm off N fref (both signs); enable at a reference edge; the
oscillator starts (t_start, from the fit deck's start-up) while the logic waits 12 reference cycles;
the divider is released on the next reference edge and its first divided edge arrives one reference
cycle later, at +-T_PHASE0 from the reference edge (both signs: the wake block's budget, "first
divided edge within +-0.5 ns of a reference edge"); the detectors close the loop in top gear there.
The arbiter sees Gaussian jitter of the predicted arbiter-input sigma (seeded): a noiseless arbiter
would let the integral's limit cycle set the decision runs, which real jitter breaks up.
wake_ns is the time from enable until |e| stays within 5 ps.
"""
import numpy as np

from . import loop

PPM = 500e-6
T_PHASE0 = 0.5e-9      # budget: the wake block's first-edge window (wink-lock blocks, "First-loop sizing targets")
WAIT_CYCLES = 12
WITHIN_PS = 5.0
RUN = 1.5e-6           # closed-loop time simulated after the first divided edge

# Cold start from bias off (CR-6, AR-13): bias and the logic's reset released together; the
# bias's fast start shorts every filter for at most T_FST_BIAS after its enable, and the logic
# holds its first osc_en T_FST_CYCLES clk_dig cycles after reset. Both numbers are the blocks'
# own (the bias bench, the RTL's T_FST), not the model's.
T_CLK_DIG = 8e-9
T_FST_CYCLES = 375     # 3.0 us
T_FST_BIAS = 2.5e-6    # fst high, at most


def cold_wait():
    """From reset's release to the earliest first osc_en that the fast start allows, s."""
    return max(T_FST_CYCLES * T_CLK_DIG, T_FST_BIAS)


def cold_lock_time(t_within, t_osc_en):
    """Cold start to lock (s, from bias enable and reset's release): the RTL run's own time to stay
    within 5 ps (t_within, from reset's release), plus the part of the wait that its first osc_en
    (t_osc_en, same origin) does not hold yet. An RTL that waits T_FST itself adds nothing."""
    return t_within + max(0.0, cold_wait() - t_osc_en)


def first_edge_cycle(fref, t_start):
    """Reference edge (from enable) at which the first divided edge arrives."""
    wait = max(WAIT_CYCLES, int(np.ceil(t_start * fref)))
    return wait + 1


def cases(blocks, frefs, table, t_start, sigma_arb):
    jobs = []
    for fref in frefs:
        band = min(range(16), key=lambda b: abs(blocks.fine_for(b, blocks.n_div * fref,
                                                                 table[b]) - 512))
        for sgn in (+1, -1):
            k = blocks.fine_for(band, blocks.n_div * fref * (1 + sgn * PPM), table[band])
            for ph in (+1, -1):
                n0 = first_edge_cycle(fref, t_start)
                jobs.append(dict(name=f"wake_{fref / 1e6:.3f}MHz_{sgn * 500:+d}ppm_{ph:+d}phase",
                                 fref=fref, band=band, ptrim=table[band],
                                 acc=loop.preset_acc(k), f_offset=0.0, e0=ph * T_PHASE0, v0=0.0,
                                 open_cycles=int(np.ceil(n0 / 2)),
                                 cycles=int(np.ceil(RUN * fref / 2)), sigma_arb=sigma_arb, seed=1,
                                 t0=n0 / fref, fine_real=k))
    return jobs


def wake_times(jobs, results):
    """{case: wake time in ns, or None when it does not stay within 5 ps in the run}."""
    out = {}
    for job in jobs:
        e = results[job["name"]]["e_ps"]
        ts = loop.settle_time(e, 1 / job["fref"], WITHIN_PS, job["t0"])
        out[job["name"]] = None if ts is None else ts * 1e9
    return out
