#!/usr/bin/env python3
"""Writes tests/cases/model_typ.json, the fitted loop blocks at the typical corner that the logic's
bench (bench rtl) closes its loops around, from a model run's fit output.

    python3 tests/cases/gen_model_typ.py RUN_DIR [OUT]

RUN_DIR is the `model` bench's run folder at typ (it holds blocks.pkl), e.g.
build/signoff/winklock/spec/model/typ. The table is generated: edit this script, not the JSON.
"""
import dataclasses
import json
import pickle
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import linear, noise  # noqa: E402


def main():
    run_dir = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).with_name("model_typ.json")
    with open(run_dir / "blocks.pkl", "rb") as fh:
        blocks, t_start = pickle.load(fh)
    if blocks.corner != "typ":
        sys.exit(f"{run_dir}: corner {blocks.corner}, not typ")
    fields = {}
    for f in dataclasses.fields(blocks):
        v = getattr(blocks, f.name)
        fields[f.name] = v.tolist() if isinstance(v, np.ndarray) else v
    sigma = noise.arbiter_sigma(blocks, 8, 3, 250e6, 27.0)
    table = linear.ptrim_table(blocks, 250e6, sigma)
    data = {
        "generated_by": "tests/cases/gen_model_typ.py from the model bench's fit at typ "
                        "(schematic block decks)",
        "t_start": t_start,
        "sigma_arb": sigma,
        "ptrim_table": [int(p) for p in table],
        "blocks": fields,
    }
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
