"""One cocotb run on Icarus, shared by the logic's bench and the model's logic runs."""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def sources_of(paths):
    """The sources, each file list (.f: a path a line from the repository's root) expanded."""
    out = []
    for p in map(Path, paths):
        if p.suffix == ".f":
            lines = (x.strip() for x in p.read_text().splitlines())
            out += [ROOT / x for x in lines if x and not x.startswith("//")]
        else:
            out.append(p)
    return out


def cocotb_run(sources, toplevel, module, work, env, results, params=None, timescale=None):
    """Build `sources` with `toplevel`, run the cocotb `module` in `work`; return the JSON that the
    module wrote to `results` (a missing file is a failed run)."""
    from cocotb_tools.runner import get_runner
    work, results = Path(work).resolve(), Path(results)
    work.mkdir(parents=True, exist_ok=True)
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    build = dict(parameters=params or {}, timescale=timescale) if timescale else dict(parameters=params or {})
    runner.build(sources=sources_of(sources), hdl_toplevel=toplevel, build_dir=work / "build",
                 always=True, log_file=work / "build.log", **build)
    for p in (str(ROOT), str(ROOT / "tb")):            # the runner hands sys.path to the simulator
        if p not in sys.path:
            sys.path.insert(0, p)
    runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=work / "build", test_dir=work,
                extra_env=env, results_xml=str(work / "results.xml"), log_file=work / "run.log")
    if not results.exists():
        raise RuntimeError(f"the cocotb run wrote no results: see {work / 'run.log'}")
    return json.loads(results.read_text())
