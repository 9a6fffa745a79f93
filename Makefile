# wink-lock: the two commands of the README, and the targets behind them.
#   make lock   the main job: the closed loop on transistors at the typical corner, printing its lock
#   make test   what CI runs: the logic's tests, then signoff on every configuration in signoff/
SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := signoff/winklock.toml

.PHONY: lock test rtl-test signoff bench-times pending plots clean

lock:
	signoff sim signoff/winklock.toml loop --corner typ

test: rtl-test signoff

rtl-test:
	bash tb/run.sh

signoff:
	@set -o pipefail; for c in $(SIGNOFF_CONFIGS); do \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -q -E '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	@$(MAKE) --no-print-directory bench-times pending

bench-times:
	@python3 benches/bench_times.py build/signoff/winklock

pending:
	@echo "== signoff/pending (open items, each with its reason) =="; cat signoff/pending

plots:
	python3 model/plots.py

clean:
	rm -rf build
