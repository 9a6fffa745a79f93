#!/usr/bin/env python3
"""Writes tests/cases/model_typ.json, the fitted loop blocks at the typical corner that the logic's
bench (bench rtl) closes its loops around, from a model run's fit output.

    python3 tests/cases/gen_model_typ.py RUN_DIR [OUT]

RUN_DIR is the `model` bench's run folder at typ (it holds blocks.pkl), e.g.
build/signoff/winklock/spec/model/typ. The table is generated: edit this script, not the JSON.
"""
import json
import pickle
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.case_table import case_table  # noqa: E402


def main():
    run_dir = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).with_name("model_typ.json")
    with open(run_dir / "blocks.pkl", "rb") as fh:
        blocks, t_start = pickle.load(fh)[:2]
    if blocks.corner != "typ":
        sys.exit(f"{run_dir}: corner {blocks.corner}, not typ")
    data = case_table(blocks, t_start, 27.0, "tests/cases/gen_model_typ.py from the model bench's "
                      "fit at typ (schematic block decks)")
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
