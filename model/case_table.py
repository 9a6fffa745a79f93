"""The fitted loop blocks as the logic's bench reads them (a JSON table)."""
import dataclasses

import numpy as np

from . import linear, noise
from .blocks import PTRIMS, Blocks


def _plain(v):
    if isinstance(v, np.ndarray):
        return v.tolist()
    if isinstance(v, (list, tuple)):
        return [_plain(x) for x in v]
    if isinstance(v, dict):
        return {k: _plain(x) for k, x in v.items()}
    return v.item() if isinstance(v, np.generic) else v


def case_table(blocks, t_start, temp_c, generated_by):
    fields = {f.name: _plain(getattr(blocks, f.name)) for f in dataclasses.fields(blocks)}
    sigma = noise.arbiter_sigma(blocks, 8, linear.logic_table()[8], 250e6, temp_c)
    return {
        "generated_by": generated_by,
        "t_start": t_start,
        "sigma_arb": sigma,
        "blocks": fields,
    }


class Tabled:
    """The fitted blocks with f(band, fine, vp, ptrim) read from each band's curve at the integer
    codes (linear between them), times `scale`: the logic's runs call f a few times a reference
    cycle, and the fit's monotone cubic costs milliseconds a call. Between two codes the cubic
    moves its slope by under 1 %, so the table is the fit to well under a kHz. Codes outside
    0..1023 fall back to the fit itself."""
    CODES = np.arange(1024, dtype=float)

    def __init__(self, blocks):
        self.b = blocks
        self.scale = 1.0               # f at fixed codes over the fit's (temperature drift)
        self.fv = np.array([blocks.f_vref(band, self.CODES) for band in range(16)])
        self.kvp_t = np.array([[blocks.kvp(band, p) for p in range(8)] for band in range(16)])
        self.shift = np.interp(np.arange(8), PTRIMS, blocks.shift_ptrim)

    def __getattr__(self, name):
        if name == "b":
            raise AttributeError(name)
        return getattr(self.b, name)

    def f(self, band, fine, vp, ptrim):
        k = np.asarray(fine, dtype=float)
        if k.min() < 0.0 or k.max() > 1023.0:
            return self.scale * self.b.f(band, fine, vp, ptrim)
        dv = np.asarray(vp) - self.b.vref
        return self.scale * (np.interp(k, self.CODES, self.fv[band]) + self.shift[ptrim]
                             + self.kvp_t[band, ptrim] * dv
                             * (1.0 + self.b.kappa * dv + self.b.gamma * dv ** 2))


def tabled(blocks):
    """Tabled(blocks) for the fit itself; any other oscillator (a measured one) as it is."""
    return Tabled(blocks) if type(blocks) is Blocks else blocks
