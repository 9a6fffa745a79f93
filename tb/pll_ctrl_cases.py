"""The logic's self-checking bench (bench rtl): rtl/files.f in tb/pll_ctrl_harness.sv, its loops
closed around the loop model (model/loop.py's PhaseLoop) with the typical fit of
tests/cases/model_typ.json. Run by benches/rtl.py, which reads $WINKLOCK_RTL_RESULTS.

The oscillator as the logic sees it: it runs t_start after osc_en (unless dead); swing_ok while it
runs; swing_hi while it runs with tail_trim above the case's threshold at the band it runs in; fdiv
at f/32 while the divider is out of reset, or at the CML divider's self-oscillation (4.1 GHz / 16)
when the oscillator is dead.
A case may hold the oscillator's codes whatever the logic asks (a stuck DAC), or scale f at fixed
codes (temperature: the model bench's drift cases, with the table's "drift" entry).
"""
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.blocks import Blocks
from model.case_table import Tabled
from model.linear import logic_table
from model.loop import PhaseLoop

ROOT = Path(__file__).resolve().parents[1]
N = 32
T_CLK = 8e-9                        # clk_dig at 125 MHz; each case sets its own reference
F_SELF = 4.1e9                      # the CML divide-by-2's self-oscillation, input at DC
WITHIN_PS = 5.0
PPM = 500e-6
T_PHASE0 = 0.5e-9                   # first divided edge within +-0.5 ns of a reference edge

S_OFF, S_START, S_AMP, S_SEARCH, S_CLOSE, S_LOCK, S_STBY, S_WAKE, S_WCLOSE, S_REARM, \
    S_REFLOST, S_FAIL, S_MANUAL, S_RECAL = range(14)

A_MODE, A_MAN, A_KISEG_LO, A_KISEG_HI, A_KI123, A_PTRIM_LO, A_PTRIM_HI, A_SEARCH, A_SEARCH2, \
    A_STATUS, A_FINE, A_HOPSTEP, A_HOPS = (4 * i for i in range(13))
HOP_LO, HOP_HI = 512, 772           # SEARCH's reset values: 0.5 band step about the centre
T_RELOCK = 125                      # clk_dig cycles: 1 us
T_FST = 375                         # clk_dig cycles: first osc_en after reset's release (3 us)
N_WAKE = 8                          # clk_dig cycles: osc_en after a standby request falls


def swing_thr_bands(band):
    """Highest tail_trim whose swing stays below swing_hi's level: the tank's Rp rises with f, and
    so with the band code (about 1.19x across the bands, AR-7, some 2-3 codes at 8 % a code)."""
    return 7 - (band - 8) // 4


def clip_code(c):
    return min(max(c, 0), 15)


def load_case_data():
    # another corner's table (the model bench's cold start) or the committed typical one
    path = os.environ.get("WINKLOCK_RTL_DATA") or ROOT / "tests" / "cases" / "model_typ.json"
    d = json.loads(Path(path).read_text())
    kw = {k: (np.array(v) if isinstance(v, list) else v) for k, v in d["blocks"].items()}
    return Tabled(Blocks(**kw)), d


class Bench:
    def __init__(self, dut, blocks, data):
        self.dut, self.b, self.data = dut, blocks, data
        self.hist_any = False
        self.extra = {}

    # ---- APB on pclk ----------------------------------------------------------------------------
    async def apb(self, addr, data=None):
        d = self.dut
        await FallingEdge(d.pclk)
        d.psel.value, d.paddr.value = 1, addr
        d.pwrite.value = 0 if data is None else 1
        d.pwdata.value = 0 if data is None else data
        await FallingEdge(d.pclk)
        d.penable.value = 1
        await FallingEdge(d.pclk)
        value = int(d.prdata.value)
        d.psel.value, d.penable.value, d.pwrite.value = 0, 0, 0
        return value

    # ---- a case from reset ----------------------------------------------------------------------
    async def reset(self, fref, f_offset=0.0, swing_thr=swing_thr_bands, dead=False, regs=(),
                    scale=1.0):
        d = self.dut
        self.fref, self.f_offset, self.swing_thr, self.dead = fref, f_offset, swing_thr, dead
        self.stuck = None             # (band, fine): the oscillator's codes, whatever the logic asks
        self.b.scale = scale
        self.extra = {}
        self.loop = PhaseLoop(self.b, fref, f_offset, 0.0, 0.0, self.data["sigma_arb"], seed=1)
        self.on_cycles = 0
        self.cp_prev = 0
        self.e0_next = None           # phase at the next close (wake); None: wrap (cold)
        self.cycle = 0
        self.t_within_us = None       # cold start: time to stay within 5 ps
        self.hist = []
        self.e_hist = []              # (cycle, e_ps) at each reference edge of a closed loop
        d.ref_on.value = 1
        d.tref_fs.value = int(round(1e15 / fref))
        d.fdiv_run.value = 0
        if self.hist_any:
            d.rst_n.value, d.presetn.value = 0, 0
        self.hist_any = True
        d.stby.value, d.bb.value, d.swing_ok.value, d.swing_hi.value = 0, 0, 0, 0
        await Timer(30, unit="ns")
        d.presetn.value = 1
        table = logic_table()           # the logic's own reset table: the trim the chip runs
        for a, bands in ((A_PTRIM_LO, range(8)), (A_PTRIM_HI, range(8, 16))):
            await self.apb(a, sum(table[b] << (4 * (b % 8)) for b in bands))
        for a, v in regs:
            await self.apb(a, v)
        back = [await self.apb(A_PTRIM_LO), await self.apb(A_PTRIM_HI)]
        self.regs_ok = back == [sum(table[b] << (4 * (b % 8)) for b in bands)
                                for bands in (range(8), range(8, 16))]
        await FallingEdge(d.clk_dig)
        d.rst_n.value = 1

    def _f(self, band, fine, ptrim):
        lp = self.loop
        k = lp.k if lp.k is not None else float(fine)
        return float(self.b.f(band, k, self.b.vref + lp.v, ptrim)) + self.f_offset

    async def step(self):
        """One clk_dig cycle: the codes set at its rising edge act for two reference cycles."""
        d = self.dut
        await FallingEdge(d.clk_dig)
        self.cycle += 1
        osc_en, div_rst = int(d.osc_en.value), int(d.div_rst_n.value)
        band, fine, ptrim = int(d.band.value), int(d.fine.value), int(d.ptrim.value)
        hold, cp_en = int(d.hold.value), int(d.cp_en.value)
        self.on_cycles = self.on_cycles + 1 if osc_en else 0
        running = osc_en and not self.dead and self.on_cycles * T_CLK >= self.data["t_start"]
        m_band, m_fine = (band, fine) if self.stuck is None else self.stuck
        tail = int(d.tail_trim.value)
        d.swing_ok.value = int(running)
        d.swing_hi.value = int(running and tail > self.swing_thr(m_band))
        lp = self.loop
        bb = [0, 0]
        if running:
            if cp_en and not self.cp_prev:
                if self.e0_next is not None:          # wake: the first divided edge's phase
                    lp.e, lp.v = self.e0_next, 0.0
                    self.e0_next = None
                else:                                 # the detectors take the nearest edges
                    t = 1.0 / self.fref
                    lp.e = (lp.e + t / 2) % t - t / 2
            for i in range(2):
                if cp_en:
                    self.e_hist.append((self.cycle, lp.e * 1e12))
                bb[i] = lp.cycle(m_band, m_fine, ptrim, hold, cp_en)
        else:
            lp.v = 0.0
        self.cp_prev = cp_en if running else 0
        d.bb.value = (bb[1] << 1) | bb[0]
        if div_rst and (running or self.dead):
            f_div = (F_SELF / 16) if self.dead else self._f(m_band, m_fine, ptrim) / N
            d.tdiv_fs.value = int(round(0.5e15 / f_div))
            d.fdiv_run.value = 1
        else:
            d.fdiv_run.value = 0
        self.hist.append(dict(c=self.cycle, st=int(d.state.value), lock=int(d.lock.value),
                              lol=int(d.lol.value), fail=int(d.fail.value), osc_en=osc_en,
                              band=band, fine=fine, fine_edge=int(d.fine_edge.value),
                              tail=tail, hold=hold, gear=int(d.gear.value)))

    async def run(self, n, until=None):
        for _ in range(n):
            await self.step()
            if until is not None and until(self.hist[-1]):
                return True
        return until is None

    def last(self):
        return self.hist[-1]

    def settled(self, n_edges=64):
        e = [x for _, x in self.e_hist[-n_edges:]]
        return len(e) == n_edges and max(abs(x) for x in e) <= WITHIN_PS


# ---- cases: each returns (ok, words) -------------------------------------------------------------
def amp_codes(bn):
    """The two calibrations of a cold start, from its history: (band and tail_trim after the one at
    band 8, band and tail_trim after the re-calibration at the searched band, cycles the
    re-calibration took, tail_trim held from the close to the end); None before the loop closed."""
    sts = [h["st"] for h in bn.hist]
    if S_RECAL not in sts:
        return None
    i_r = sts.index(S_RECAL)
    i_c = next((i for i in range(i_r, len(sts)) if sts[i] == S_CLOSE), None)
    if i_c is None or i_c + 1 >= len(sts) or S_SEARCH not in sts[:i_r]:
        return None
    a8 = bn.hist[sts.index(S_SEARCH) - 1]            # the last band-8 trial's cycle
    code8 = bn.hist[i_r - 1]["tail"]                 # through the search
    code_r = bn.hist[i_c + 1]["tail"]                # output one cycle after its choice
    held = all(h["tail"] == code_r for h in bn.hist[i_c + 1:])
    return dict(band8=a8["band"], code8=code8, band_r=bn.hist[i_c - 1]["band"], code_r=code_r,
                recal_cycles=i_c - i_r, held=held)


def amp_ok(bn, a):
    return (a is not None and a["band8"] == 8 and a["code8"] == clip_code(bn.swing_thr(8))
            and a["code_r"] == clip_code(bn.swing_thr(a["band_r"])) and a["held"])


def amp_words(a):
    if a is None:
        return "no re-calibration before the close"
    return (f"tail_trim {a['code8']} at band 8, {a['code_r']} at band {a['band_r']} "
            f"({a['recal_cycles']} cycles), kept to the end {a['held']}")


async def cold(bn, fref, f_offset=0.0, swing_thr=swing_thr_bands):
    await bn.reset(fref, f_offset, swing_thr)
    got = await bn.run(4000, until=lambda h: h["lock"] or h["fail"])
    t_lock = bn.cycle * T_CLK * 1e6
    if not got or bn.last()["fail"]:
        h = bn.last()
        return False, f"no lock in 32 us (state {h['st']}, band {h['band']}, fine {h['fine']}, fail {h['fail']})"
    await bn.run(300)
    held = all(h["lock"] for h in bn.hist[-300:])
    h = bn.last()
    a = amp_codes(bn)
    c_on = next(x["c"] for x in bn.hist if x["osc_en"])
    waited = T_FST <= c_on <= T_FST + 4                # the bias's fast start
    ok = held and bn.settled() and not h["fail"] and amp_ok(bn, a) and bn.regs_ok and waited
    # from reset's release to |e| staying within 5 ps up to the run's end (the cold_lock figure)
    bad = [c for c, x in bn.e_hist if abs(x) > WITHIN_PS]
    if bn.settled():
        bn.t_within_us = ((bad[-1] + 1) if bad else bn.e_hist[0][0]) * T_CLK * 1e6
    if a is not None:
        bn.extra = dict(recal_cycles=a["recal_cycles"])
    return ok, (f"osc_en from cycle {c_on}, lock at {t_lock:.2f} us, band {h['band']} fine "
                f"{h['fine']}, {amp_words(a)}, "
                f"lock held {held}, |e| <= 5 ps over 64 edges {bn.settled()}"
                + (f", within 5 ps from {bn.t_within_us:.2f} us" if bn.settled() else ""))


async def lock_first(bn, fref=250e6, f_offset=0.0):
    await bn.reset(fref, f_offset)
    got = await bn.run(4000, until=lambda h: h["lock"] or h["fail"])
    if not got or bn.last()["fail"]:
        return False
    await bn.run(300)
    return bool(bn.last()["lock"])


async def standby(bn, cycles_max=2000):
    """Requests standby and waits until the oscillator is off; returns the cycle it went off."""
    bn.dut.stby.value = 1
    await bn.run(cycles_max, until=lambda h: not h["osc_en"])
    return bn.cycle


async def wake(bn, sign, phase, fref=250e6):
    if not await lock_first(bn, fref):
        return False, "no lock before standby"
    n_lock, tail0 = len(bn.hist), bn.last()["tail"]
    await standby(bn)
    bn.f_offset += sign * PPM * N * fref      # held codes now 500 ppm off
    bn.loop.f_offset = bn.f_offset
    await bn.run(10)
    bn.e0_next = phase * T_PHASE0
    bn.dut.stby.value = 0
    c_rel = bn.cycle
    await bn.run(20, until=lambda h: h["osc_en"])
    c_en = bn.cycle
    no_wait = bn.last()["osc_en"] and c_en - c_rel <= N_WAKE
    n_e0 = len(bn.e_hist)
    await bn.run(400, until=lambda h: h["lock"] or h["fail"])
    await bn.run(200)
    e = bn.e_hist[n_e0:]
    bad = [c for c, x in e if abs(x) > WITHIN_PS]
    t_settle = ((bad[-1] if bad else e[0][0]) - c_en + 1) * T_CLK * 1e9 if e else None
    h = bn.last()
    held = all(x["tail"] == tail0 for x in bn.hist[n_lock:])
    ok = (e and bn.settled() and t_settle is not None and t_settle <= 1000 and h["lock"]
          and not h["lol"] and not h["fail"] and held and no_wait)
    ts = "never" if t_settle is None else f"{t_settle:.0f} ns"
    return ok, (f"osc_en {c_en - c_rel} cycles after the request fell, "
                f"within 5 ps {ts} after osc_en, lock {h['lock']}, band {h['band']} fine {h['fine']}, "
                f"tail_trim {tail0} held through standby and wake {held}")


async def no_band(bn, f_offset):
    await bn.reset(250e6, f_offset)
    await bn.run(6000, until=lambda h: h["fail"])
    h = bn.last()
    edge_band = h["band"] in (0, 15)
    return bool(h["fail"]) and h["st"] == S_FAIL and edge_band, \
        f"fail {h['fail']} at {bn.cycle * T_CLK * 1e6:.2f} us, band {h['band']} fine {h['fine']}"


async def ref_loss(bn):
    if not await lock_first(bn):
        return False, "no lock first"
    d = bn.dut
    await RisingEdge(d.clk_dig)
    d.ref_on.value = 0
    await Timer(400, unit="ns")
    seen = dict(ref_lost=int(d.ref_lost.value), hold=int(d.hold.value), lock=int(d.lock.value),
                lol=int(d.lol.value))
    st_r = await bn.apb(A_STATUS)
    await Timer(100, unit="ns")
    d.ref_on.value = 1
    got = await bn.run(6000, until=lambda h: h["lock"])
    ok = (seen == dict(ref_lost=1, hold=1, lock=0, lol=1) and (st_r >> 20) & 1 == 1 and got
          and S_REFLOST in [h["st"] for h in bn.hist])
    return ok, f"during the loss {seen}, status ref_lost {(st_r >> 20) & 1}; lock again {got}"


async def one_cycle_standby(bn):
    if not await lock_first(bn):
        return False, "no lock first"
    d = bn.dut
    d.stby.value = 1
    await bn.step()
    d.stby.value = 0
    await bn.run(40, until=lambda h: not h["osc_en"])
    c0 = bn.cycle
    await bn.run(40, until=lambda h: h["osc_en"])
    low = bn.cycle - c0
    got = await bn.run(600, until=lambda h: h["lock"])
    return low >= 4 and got, f"oscillator off {low} cycles, lock again {got}"


async def dead_osc(bn):
    await bn.reset(250e6, dead=True)
    await bn.run(800, until=lambda h: h["fail"])
    en = [h["osc_en"] for h in bn.hist]
    rises = sum(1 for a, b in zip([0] + en, en) if b and not a)
    sts = {h["st"] for h in bn.hist}
    ok = bn.last()["fail"] and rises == 2 and S_SEARCH not in sts
    return ok, f"fail {bn.last()['fail']}, osc_en raised {rises} times, search reached {S_SEARCH in sts}"


async def dead_osc_wake(bn):
    if not await lock_first(bn):
        return False, "no lock first"
    await standby(bn)
    bn.dead = True
    bn.dut.stby.value = 0
    n0 = len(bn.hist)
    await bn.run(400, until=lambda h: h["fail"])
    en = [h["osc_en"] for h in bn.hist[n0 - 1:]]
    rises = sum(1 for a, b in zip(en, en[1:]) if b and not a)
    ok = bn.last()["fail"] and rises == 2
    return ok, f"fail {bn.last()['fail']}, osc_en raised {rises} times after standby"


async def step_in_lock(bn, df):
    if not await lock_first(bn):
        return False, "no lock first"
    bn.f_offset += df
    bn.loop.f_offset = bn.f_offset
    n0 = len(bn.hist)
    await bn.run(700)
    held = all(h["lock"] and not h["lol"] for h in bn.hist[n0:])
    return held and bn.settled(), f"lock held {held}, settled {bn.settled()}"


async def clamp(bn, high):
    # Manual mode through the registers: the loop closed at a code near one end, pushed past it.
    band, fine0 = (12, 1015) if high else (3, 8)
    man = (3 << 28) | (4 << 24) | (band << 20) | (fine0 << 10) | 0x155
    # The target 100 MHz beyond that end of the band's range.
    f_end = float(bn.b.f(band, 1023 if high else 0, bn.b.vref, 4))
    f_offset = N * 250e6 - f_end + (-100e6 if high else 100e6)
    await bn.reset(250e6, f_offset, regs=((A_MAN, man), (A_MODE, 1)))
    await bn.run(T_FST + 30)
    await bn.apb(A_MODE, 1 | 4)
    n0 = len(bn.hist)
    await bn.run(400)
    fines = [h["fine"] for h in bn.hist[n0:]]
    end = 1023 if high else 0
    reached = [i for i, f in enumerate(fines) if f == end]
    if not reached:
        return False, f"never reached {end}: last {fines[-1]}"
    after = fines[reached[0]:]
    no_wrap = all(f >= 1000 for f in after) if high else all(f <= 23 for f in after)
    edge = bn.last()["fine_edge"]
    return no_wrap and edge and after[-1] == end, \
        f"reached {end} after {reached[0]} cycles, no wrap {no_wrap}, fine_edge {edge}"


async def standby_far(bn):
    if not await lock_first(bn):
        return False, "no lock first"
    b0 = bn.last()["band"]
    hop_hi = HOP_HI
    # Drift in lock (oscillator slower, 4 MHz/us) until the code lies beyond hop_hi.
    for _ in range(3000):
        bn.f_offset -= 4e6 * (T_CLK * 1e6)            # 4 MHz/us
        bn.loop.f_offset = bn.f_offset
        await bn.step()
        if bn.last()["fine"] > hop_hi + 20:
            break
    far_code = bn.last()["fine"]
    await bn.run(100)
    c0 = len(bn.hist)
    await standby(bn)
    seg = bn.hist[c0:]
    hopped = any(h["band"] != b0 for h in seg)
    # Re-locked in the new band (track gear, phase within 5 ps) before the codes are stored.
    relocked = (any(h["gear"] == 3 and h["band"] != b0 for h in seg)
                and max(abs(x) for _, x in bn.e_hist[-16:]) <= WITHIN_PS)
    stored = bn.hist[-1]["fine"]
    bn.dut.stby.value = 0
    got = await bn.run(600, until=lambda h: h["lock"])
    ok = hopped and relocked and HOP_LO <= stored <= hop_hi and got and bn.last()["band"] == b0 + 1
    return ok, (f"far code {far_code} in band {b0}: hop {hopped}, re-lock {relocked}, stored code "
                f"{stored} in band {bn.hist[-1]['band']}, lock after wake {got}")


async def run_in_lock(bn):
    """RR-4: the oscillator held 1 MHz fast whatever the codes (a stuck DAC): the arbiter's
    decisions keep one sign, which the counter (+-2 in 512) cannot see."""
    if not await lock_first(bn):
        return False, "no lock first"
    h = bn.last()
    bn.stuck = (h["band"], h["fine"])
    bn.f_offset += 1e6
    bn.loop.f_offset = bn.f_offset
    c0 = bn.cycle
    got = await bn.run(1000, until=lambda h: h["lol"])
    t_us = (bn.cycle - c0) * T_CLK * 1e6
    await bn.run(4)
    h = bn.last()
    ok = got and not h["lock"] and h["st"] == S_SEARCH and t_us <= 2.0
    return ok, (f"lol {int(got)} {t_us:.2f} us after the oscillator stuck, lock {h['lock']}, "
                f"state {h['st']}")


async def wake_held_off(bn):
    """RR-4: a wake whose oscillator stays 1 MHz off whatever the codes returns to search on the
    same-sign run, not at the 8 us acquisition limit."""
    if not await lock_first(bn):
        return False, "no lock before standby"
    await standby(bn)
    h = bn.last()
    bn.stuck = (h["band"], h["fine"])
    bn.f_offset += 1e6
    bn.loop.f_offset = bn.f_offset
    await bn.run(10)
    bn.e0_next = 0.0
    bn.dut.stby.value = 0
    await bn.run(20, until=lambda h: h["osc_en"])
    c_en = bn.cycle
    got = await bn.run(1200, until=lambda h: h["st"] == S_SEARCH)
    t_us = (bn.cycle - c_en) * T_CLK * 1e6
    h = bn.last()
    ok = got and h["lol"] and not h["lock"] and t_us <= 2.0
    return ok, f"search again {t_us:.2f} us after osc_en (reached {got}), lol {h['lol']}"


async def clamp_in_lock(bn, up):
    """RR-3: the oscillator drifts in lock (4 MHz/us) until the fine code clamps; the logic hops
    one band with the pre-corrected code, keeps lock, re-locks within 1 us and counts the hop."""
    if not await lock_first(bn):
        return False, "no lock first"
    b0, tail0 = bn.last()["band"], bn.last()["tail"]
    n0 = len(bn.hist)
    rate = (-4e6 if up else 4e6) * (T_CLK * 1e6)
    for _ in range(4000):
        bn.f_offset += rate
        bn.loop.f_offset = bn.f_offset
        await bn.step()
        if bn.last()["band"] != b0:
            break
    i_hop = len(bn.hist) - 1
    if bn.last()["band"] == b0:
        return False, f"no hop: fine {bn.last()['fine']}, fine_edge {bn.last()['fine_edge']}"
    land = bn.last()["fine"]
    c_hop = bn.cycle
    await bn.run(300)
    # the model's own view: |e| within 5 ps from here to the end
    bad = [c for c, x in bn.e_hist if c >= c_hop and abs(x) > WITHIN_PS]
    t_relock = ((bad[-1] + 1) if bad else c_hop) - c_hop
    lock_low = [i for i, h in enumerate(bn.hist[n0:]) if not h["lock"]]
    kept = not lock_low
    regained = kept or (lock_low[-1] + n0 - i_hop < T_RELOCK)
    hops = await bn.apb(A_HOPS)
    n_hops, n_late = hops & 0xFF, (hops >> 8) & 0xFF
    h = bn.last()
    held = all(x["tail"] == tail0 for x in bn.hist[n0:])
    ok = (t_relock <= T_RELOCK and regained and n_hops == 1 and n_late == 0
          and h["band"] == b0 + (1 if up else -1) and h["lock"] and bn.settled() and held)
    return ok, (f"band {b0} to {h['band']}, landed at fine {land}, |e| within 5 ps from "
                f"{t_relock * T_CLK * 1e9:.0f} ns after the hop, lock kept {kept}, hops counted "
                f"{n_hops} (late {n_late}), settled {bn.settled()}, fine {h['fine']}, tail_trim "
                f"{tail0} kept {held}")


async def drift(bn, t_from):
    """The model bench's drift case (model/drift.py): lock at one end of the temperature range,
    ramp to the other end and back, f at fixed codes scaled by the table's measured ratio."""
    dr = bn.data["drift"]
    temps, ratios = np.array(dr["temps"]), np.array(dr["ratios"])
    t_to = temps[-1] if t_from == temps[0] else temps[0]
    step_c = dr["rate_c_per_us"] * T_CLK * 1e6
    await bn.reset(dr["fref"], scale=float(np.interp(t_from, temps, ratios)))
    got = await bn.run(4000, until=lambda h: h["lock"] or h["fail"])
    if not got or bn.last()["fail"]:
        return False, "no lock at the start"
    await bn.run(100)
    c0, n0 = bn.cycle, len(bn.hist)
    b0 = bn.last()["band"]
    temp = t_from
    for target in (t_to, t_from):
        sgn = 1.0 if target > temp else -1.0
        for _ in range(int(abs(target - temp) / step_c) + 2):
            temp = temp + sgn * step_c
            if (temp - target) * sgn >= 0:
                temp = target
            bn.b.scale = float(np.interp(temp, temps, ratios))
            await bn.step()
            if temp == target:
                break
    c1 = bn.cycle
    await bn.run(250)
    seg = bn.hist[n0:]
    drops = sum(1 for a, b in zip(seg, seg[1:]) if a["lock"] and not b["lock"])
    drops += int(not seg[0]["lock"])
    lols = sum(1 for a, b in zip(seg, seg[1:]) if b["lol"] and not a["lol"])
    e_ramp = [abs(x) for c, x in bn.e_hist if c0 < c <= c1]
    bands = [h["band"] for h in seg]
    moves = sum(1 for a, b in zip(bands, bands[1:]) if a != b)
    hops = await bn.apb(A_HOPS)
    n_hops, n_late = hops & 0xFF, (hops >> 8) & 0xFF
    h = bn.last()
    bn.extra = dict(drops=drops, lols=lols, e_max_ps=max(e_ramp) if e_ramp else None,
                    hops=n_hops, late=n_late, band_moves=moves, ramp_us=(c1 - c0) * T_CLK * 1e6)
    ok = drops == 0 and lols == 0 and h["lock"] and bn.settled() and not h["fail"]
    return ok, (f"lock at {t_from:.0f} C in band {b0}, to {t_to:.0f} C and back in "
                f"{(c1 - c0) * T_CLK * 1e6:.1f} us: lock drops {drops}, lol {lols}, hops {n_hops} "
                f"(late {n_late}, band changes {moves}), worst |e| in the ramps "
                f"{max(e_ramp) if e_ramp else float('nan'):.1f} ps; at the end band {h['band']} fine "
                f"{h['fine']}, lock {h['lock']}, settled {bn.settled()}")


async def amp(bn, thr):
    """A cold start at 250 MHz with the case's swing_hi level by band, up to the close: both
    calibrations' codes (the cold cases follow the code on through lock)."""
    await bn.reset(250e6, swing_thr=thr)
    got = await bn.run(1500, until=lambda h: h["st"] == S_CLOSE)
    await bn.run(4)
    a = amp_codes(bn)
    return got and amp_ok(bn, a), amp_words(a)


@cocotb.test()
async def cases(dut):
    blocks, data = load_case_data()
    bn = Bench(dut, blocks, data)
    b = blocks
    # The largest offsets of each sign: the target half a band step above or below a band's mid.
    step = float(b.f(9, 512, b.vref, 4) - b.f(8, 512, b.vref, 4))
    f_mid = float(b.f(11, 512, b.vref, 4))
    off = N * 250e6 - f_mid
    plan = [
        ("cold_238MHz", lambda: cold(bn, 238.125e6)),
        ("cold_250MHz", lambda: cold(bn, 250e6)),
        ("cold_offset_plus", lambda: cold(bn, 250e6, off + 0.45 * step)),
        ("cold_offset_minus", lambda: cold(bn, 250e6, off - 0.45 * step)),
        # DR-4: a target between band 0's fine 0 and its fine mid locks there, with no fail.
        ("cold_band0_below_mid", lambda: cold(bn, 250e6, N * 250e6 - float(b.f(0, 320, b.vref, 5)))),
        ("wake_+500ppm_+phase", lambda: wake(bn, +1, +1)),
        ("wake_+500ppm_-phase", lambda: wake(bn, +1, -1)),
        ("wake_-500ppm_+phase", lambda: wake(bn, -1, +1)),
        ("wake_-500ppm_-phase", lambda: wake(bn, -1, -1)),
        ("no_band_low", lambda: no_band(bn, +0.8e9)),
        ("no_band_high", lambda: no_band(bn, -0.8e9)),
        ("reference_loss", lambda: ref_loss(bn)),
        ("one_cycle_standby", lambda: one_cycle_standby(bn)),
        ("dead_oscillator", lambda: dead_osc(bn)),
        ("dead_oscillator_wake", lambda: dead_osc_wake(bn)),
        ("step_1MHz_in_lock", lambda: step_in_lock(bn, 1e6)),
        ("step_-1MHz_in_lock", lambda: step_in_lock(bn, -1e6)),
        ("fine_clamp_high", lambda: clamp(bn, True)),
        ("fine_clamp_low", lambda: clamp(bn, False)),
        ("standby_far_from_mid", lambda: standby_far(bn)),
        ("same_sign_run_in_lock", lambda: run_in_lock(bn)),
        ("wake_held_1MHz_off", lambda: wake_held_off(bn)),
        ("fine_clamp_in_lock_up", lambda: clamp_in_lock(bn, True)),
        ("fine_clamp_in_lock_down", lambda: clamp_in_lock(bn, False)),
        # AR-7: the re-calibration at the searched band (11 at 250 MHz) moves the code each way.
        ("amplitude_recal_up", lambda: amp(bn, lambda band: band - 4)),
        ("amplitude_recal_down", lambda: amp(bn, lambda band: 20 - band)),
        # the ends: every trial high keeps code 0; none high gives 15
        ("amplitude_tail_0", lambda: amp(bn, lambda band: -1)),
        ("amplitude_tail_15", lambda: amp(bn, lambda band: 15)),
    ]
    if "drift" in data:                                 # the model bench's table only
        t_ends = data["drift"]["temps"][0], data["drift"]["temps"][-1]
        plan += [(f"drift_from_{t:+.0f}C", lambda t=t: drift(bn, t)) for t in t_ends]
    only = os.environ.get("WINKLOCK_RTL_ONLY")
    results = {}
    for name, fn in plan:
        if only and name not in only.split(","):
            continue
        bn.extra = {}
        try:
            ok, words = await fn()
        except Exception as exc:                       # a case that crashes is a miss
            dut._log.exception("case %s crashed", name)
            ok, words = False, f"crashed: {exc!r}"
        results[name] = dict(ok=bool(ok), words=words,
                             fail_flag=int(bn.last()["fail"]) if bn.hist else 0,
                             t_within_us=bn.t_within_us if name.startswith("cold") else None,
                             t_end_us=bn.cycle * T_CLK * 1e6 if bn.hist else None, **bn.extra)
        dut._log.info("%s %s: %s", name, "pass" if ok else "MISS", words)
        if os.environ.get("WINKLOCK_RTL_TRACE"):         # per-cycle trace, while designing
            Path(os.environ["WINKLOCK_RTL_RESULTS"]).with_name(f"trace_{name}.json").write_text(
                json.dumps(dict(hist=bn.hist, e=bn.e_hist)))
    Path(os.environ["WINKLOCK_RTL_RESULTS"]).write_text(json.dumps(results, indent=1))
