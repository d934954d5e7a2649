# ---------------------------------------------------------------
# Makefile   setup, typical benches, tests and sign-off
# ---------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/dapple_bias.toml
JOBS    ?= $(shell nproc)
BENCHES := trim supply psrr startup noise mismatch quiescent vco compliance loop pushing

.PHONY: setup typical test pytest signoff plots lock crossings margins clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# every bench at the typical corner, then one table of the rows
typical:
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt -j $(JOBS) > build/typical.$$bench.log 2>&1 || exit 1; \
	done
	@head -2 build/signoff/dapple_bias.sim.trim/spec/table.md
	@for bench in $(BENCHES); do \
	  tail -n +3 build/signoff/dapple_bias.sim.$$bench/spec/table.md; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

test: pytest signoff

plots:
	$(PYTHON) doc/plots/make_plots.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# once, outside CI: the crossings of the ranges that the corners leave out
crossings:
	signoff run benches/crossings.toml -j $(JOBS) --only spec --out build/crossings

# once, outside CI: least Vds - Vdsat of each block on the schematic
margins:
	@mkdir -p build
	@signoff sim benches/margins.toml margins --schematic --corner ss_cold_rlow,ff_hot_rhigh \
	  -j $(JOBS) --out build/margins > build/margins.log 2>&1; status=$$?; \
	for log in build/margins/spec/margins/*/run.log; do \
	  grep -h '^margins: least' $$log | sed "s|^margins:|$$(basename $$(dirname $$log))|"; \
	done; \
	grep '^row ' build/margins.log; exit $$status
