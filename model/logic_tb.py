"""cocotb test: the logic (rtl/files.f) closes its loops around model/loop.py's PhaseLoop.

Run by model.loop.run_logic (never by hand): reads the jobs from $WINKLOCK_JOBS, writes the
per-reference-cycle results to $WINKLOCK_RESULTS.
"""
import json
import os
import pickle

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from model.case_table import tabled
from model.loop import PhaseLoop

T_CLK_NS = 8      # the simulator's clk_dig period; the loop's own time is 2 Tref of each job


def _u(sig):
    return int(sig.value)


async def _run_job(dut, blocks, job):
    loop = PhaseLoop(blocks, job["fref"], job["f_offset"], job["e0"], job["v0"],
                     job.get("sigma_arb", 0.0), job.get("seed", 1))
    dut.rst_n.value = 0
    dut.presetn.value = 0
    dut.bb.value = 0
    dut.loop_en.value = 0
    dut.preset_load.value = 0
    dut.preset_band.value = job["band"]
    dut.preset_ptrim.value = job["ptrim"]
    dut.preset_acc.value = job["acc"]
    for _ in range(2):
        await RisingEdge(dut.clk_dig)
    await FallingEdge(dut.clk_dig)
    dut.rst_n.value = 1
    dut.presetn.value = 1
    dut.preset_load.value = 1
    await FallingEdge(dut.clk_dig)
    dut.preset_load.value = 0
    for _ in range(job["open_cycles"]):
        await FallingEdge(dut.clk_dig)
    dut.loop_en.value = 1
    # the arbiter's last decisions with the loop open, which the logic samples as it closes
    dut.bb.value = job.get("bb_pre", 0)
    lead = job.get("lead_e")
    out = {"e_ps": [], "v": [], "fine": [], "gear": [], "fine_edge": []}
    for _ in range(job["cycles"]):
        await FallingEdge(dut.clk_dig)          # the codes of this clk_dig cycle
        band, fine, ptrim = _u(dut.band), _u(dut.fine), _u(dut.ptrim)
        hold, cp_en = _u(dut.hold), _u(dut.cp_en)
        bb = []
        for _ in range(2):                      # the two reference edges of this clk_dig cycle
            if lead is not None:
                # the closing edge itself: the pump still off, its decision in this cycle's pair;
                # the first closed edge follows at the measured e0
                loop.e = lead
                bb.append(loop.cycle(band, fine, ptrim, hold, 0))
                loop.e, lead = job["e0"], None
                continue
            out["e_ps"].append(loop.e * 1e12)
            out["v"].append(loop.v)
            out["fine"].append(fine)
            out["gear"].append(_u(dut.gear))
            out["fine_edge"].append(_u(dut.fine_edge))
            bb.append(loop.cycle(band, fine, ptrim, hold, cp_en))
        dut.bb.value = (bb[1] << 1) | bb[0]     # sampled at the next rising edge
    return out


def _preset_port(dut):
    """The logic's preset port (tm_preset strap): the loop alone, from the pins; the rest at rest."""
    dut.tm_preset.value = 1
    dut.preset_tail.value = 8
    for name in ("fdiv", "swing_hi", "stby", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    dut.swing_ok.value = 1
    dut.en_det.value = 1


@cocotb.test()
async def closed_loop(dut):
    with open(os.environ["WINKLOCK_JOBS"], "rb") as fh:
        blocks, jobs = pickle.load(fh)
    blocks = tabled(blocks)
    _preset_port(dut)
    cocotb.start_soon(Clock(dut.clk_dig, T_CLK_NS, unit="ns").start())
    cocotb.start_soon(Clock(dut.pclk, T_CLK_NS, unit="ns").start())
    results = {}
    for job in jobs:
        results[job["name"]] = await _run_job(dut, blocks, job)
    with open(os.environ["WINKLOCK_RESULTS"], "w") as fh:
        json.dump(results, fh)
