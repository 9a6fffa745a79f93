# wink-lock: the two commands of the README, and the targets behind them.
#   make lock   the main job: the closed loop on transistors at the typical corner, printing its lock
#   make test   what CI runs: the logic's tests, then signoff on every configuration in signoff/
SHELL := /bin/bash
# Every configuration in signoff/ (the bench entries and the locked limits are included by them).
SIGNOFF_CONFIGS := signoff/winklock.toml
# Bench runs at once: one a core (at least two). The loop bench runs up to three ngspice processes
# and the model bench two, so the machine holds a few more processes than cores for a while; six
# copies of one start deck beside the loop bench's two runs (8 cores) took 1.01-1.09 times the CPU
# of one alone; on 2 cores, two loop runs' six processes cost each 1.3-1.5 times its CPU.
JOBS ?= $(shell n=$$(nproc); [ $$n -ge 2 ] && echo $$n || echo 2)

.PHONY: lock loop-full test rtl-test signoff bench-times pending plots crossings clean

lock:
	signoff sim signoff/winklock.toml loop --corner typ

# The whole settling run on transistors (about an hour at typical): a recorded target, not in CI.
loop-full:
	WINKLOCK_LOOP_FULL=1 signoff sim signoff/winklock.toml loop --corner typ --out build/loop-full

test: rtl-test
	python3 -m unittest -v benches/test_osc_post.py
	@$(MAKE) --no-print-directory signoff

rtl-test:
	bash tb/run.sh

signoff:
	@mkdir -p build; set -o pipefail; for c in $(SIGNOFF_CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  /usr/bin/time -f "%U %S %e" -o build/signoff-$$n.cpu signoff run -j $(JOBS) $$c | tee build/signoff-$$n.log; rc=$$?; \
	  awk -v c=$$c '{printf "CI: signoff run %s took %.1f CPU-minutes (user and system of every bench and fault run, summed) in %.1f minutes wall\n", c, ($$1 + $$2) / 60, $$3 / 60}' <(tail -n 1 build/signoff-$$n.cpu); \
	  [ $$rc -eq 0 ] || exit 1; \
	  tail -n 1 build/signoff-$$n.log | grep -q -E '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	@$(MAKE) --no-print-directory bench-times pending

bench-times:
	@python3 benches/bench_times.py build/signoff/winklock

pending:
	@echo "== signoff/pending (open items, each with its reason) =="; cat signoff/pending

# The blocks' shortest benches at the corner crossings (design runs, outside CI; doc/crossings.md).
CROSSINGS := slow_cold fast_hot_low ss_bcs ff_wcs
crossings:
	@mkdir -p build/cross; for c in $(CROSSINGS); do \
	  t=$$(python3 -c "import tomllib; print(next(x['temp'] for x in tomllib.load(open('benches/crossings.toml', 'rb'))['corner'] if x['name'] == '$$c'))"); \
	  for b in div start osc; do \
	    signoff sim benches/crossings.toml $$b --corner $$c --at temp=$$t -j 1 --out build/cross/$${b}_$$c | tee build/cross/$${b}_$$c.log | grep -E '^row ' ; \
	  done; \
	  signoff sim benches/crossings.toml pfd --corner $$c --samples 0 -j 1 --out build/cross/pfd_$$c | tee build/cross/pfd_$$c.log | grep -E '^row '; \
	done

plots:
	python3 -m model.plots doc build/signoff/winklock/spec/model/typ build/signoff/winklock/spec/loop/typ

clean:
	rm -rf build
