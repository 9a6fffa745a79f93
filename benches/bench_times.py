#!/usr/bin/env python3
"""Prints the wall minutes of each bench run of the last `signoff run` (for the CI log).

A run's minutes are read from its run folder: from the command file that signoff writes as the run
starts (*.log.cmd) to the last change of the run's log. Usage: bench_times.py [build/signoff/NAME]
"""
import sys
from pathlib import Path

top = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/winklock")
runs = sorted(top.glob("spec/*/*/*.log.cmd"))
if not runs:
    sys.exit(f"bench_times: no bench run folders under {top}/spec (did signoff run?)")
print(f"== wall minutes of each bench run ({top}, from its run folders' file times) ==")
total = 0.0
for cmd in runs:
    log = cmd.with_suffix("")                      # run.log or command.log
    bench, corner = cmd.parent.parent.name, cmd.parent.name
    if not log.exists():
        print(f"  {bench:8s} {corner:28s}  no log: the run did not finish")
        continue
    minutes = (log.stat().st_mtime - cmd.stat().st_mtime) / 60
    total += minutes
    print(f"  {bench:8s} {corner:28s} {minutes:6.2f} min")
print(f"  {'all':8s} {'(sum; the runs overlap)':28s} {total:6.2f} min")
