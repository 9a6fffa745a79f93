"""The fitted loop blocks as the logic's bench reads them (a JSON table)."""
import dataclasses

import numpy as np

from . import linear, noise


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
    sigma = noise.arbiter_sigma(blocks, 8, 3, 250e6, temp_c)
    table = linear.ptrim_table(blocks, 250e6, sigma)
    return {
        "generated_by": generated_by,
        "t_start": t_start,
        "sigma_arb": sigma,
        "ptrim_table": [int(p) for p in table],
        "blocks": fields,
    }
