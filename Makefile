# wink-lock: the two commands of the README, and the targets behind them.
#   make lock   the main job: the closed loop on transistors at the typical corner, printing its lock
#   make test   what CI runs: the logic's tests, then signoff on every configuration in signoff/
SHELL := /bin/bash
# Every configuration in signoff/ (the bench entries and the locked limits are included by them).
SIGNOFF_CONFIGS := signoff/winklock.toml

.PHONY: lock loop-full test rtl-test signoff bench-times pending plots clean

lock:
	signoff sim signoff/winklock.toml loop --corner typ

# The whole settling run on transistors (about an hour at typical): a recorded target, not in CI.
loop-full:
	WINKLOCK_LOOP_FULL=1 signoff sim signoff/winklock.toml loop --corner typ --out build/loop-full

test: rtl-test signoff

rtl-test:
	bash tb/run.sh

signoff:
	@mkdir -p build; set -o pipefail; for c in $(SIGNOFF_CONFIGS); do \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -q -E '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	@$(MAKE) --no-print-directory bench-times pending

bench-times:
	@python3 benches/bench_times.py build/signoff/winklock

pending:
	@echo "== signoff/pending (open items, each with its reason) =="; cat signoff/pending

plots:
	python3 -m model.plots doc build/signoff/winklock/spec/model/typ build/signoff/winklock/spec/loop/typ

clean:
	rm -rf build
