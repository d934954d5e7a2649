# ---------------------------------------------------------------
# Makefile   setup, typical benches, tests and sign-off
# ---------------------------------------------------------------

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/dapple_bias.toml
JOBS    ?= $(shell nproc)
BENCHES := trim supply psrr startup noise mismatch quiescent vco compliance loop model pushing \
            powerdown wake range range_mismatch range_vco

.PHONY: setup typical test pytest signoff layout centroids plots lock crossings margins datasheet-runs drift budget records antenna modes clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# every bench at the typical corner, each one's rows as it ends
typical: layout
	@mkdir -p build/typical
	@for bench in $(BENCHES); do \
	  echo "$$bench: running"; \
	  signoff sim $(CONFIG) $$bench --corner tt -j $(JOBS) --out build/typical/$$bench \
	    > build/typical/$$bench.log 2>&1 || { tail -n 3 build/typical/$$bench.log; exit 1; }; \
	  grep '^row ' build/typical/$$bench.log; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

# drawn blocks, never committed
layout:
	$(KLAYOUT_PYTHON) layout/build.py build/gds

# centroid of every matched leg and the trim's gradient errors, for the datasheet
centroids: layout
	$(KLAYOUT_PYTHON) -m measure.centroids build/gds

# every configuration run whole, whatever the verdict of the ones before
CONFIGS := signoff/bias_core.toml signoff/bias_trim.toml signoff/bias_distribution.toml $(CONFIG)

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	exit $$status

test: pytest signoff

plots: layout
	$(PYTHON) doc/plots/make_plots.py
	$(KLAYOUT_PYTHON) doc/plots/layout_plot.py build/gds doc/plots/layout.png

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# once, outside CI: the crossings of the ranges that the corners leave out
crossings: layout
	signoff run benches/crossings.toml -j $(JOBS) --only spec --out build/crossings

# once, outside CI: least Vds - Vdsat of each block on the drawn leaves, at every corner
margins: layout
	@mkdir -p build
	@signoff sim benches/margins.toml margins -j $(JOBS) --out build/margins > build/margins.log 2>&1; status=$$?; \
	for log in build/margins/spec/margins/*/post.log; do \
	  grep -h '^margins: least' $$log | sed "s|^margins:|$$(basename $$(dirname $$log))|"; \
	done; \
	grep '^row ' build/margins.log; exit $$status

# once, outside CI: trim code steps, the ripple sweep and the brown-out on the drawn core
datasheet-runs: layout
	signoff sim benches/datasheet.toml code_step --corner tt,ff_hot -j 2 --out build/code_step
	signoff sim benches/datasheet.toml brownout --corner ff_hot,ss_cold_rlow,tt -j 2 --out build/brownout
	signoff sim benches/datasheet.toml psrr_sweep -j 2 --out build/psrr_sweep
	$(PYTHON) doc/plots/make_plots.py psrr_sweep

# once, outside CI: output current over temperature at the 27 C code, with
# the model beside it, the record written whatever the run's verdict
drift: layout
	@mkdir -p build && rm -rf build/drift
	@signoff sim benches/drift.toml drift drift_model --corner tt,ss_cold,ff_hot -j 2 --out build/drift \
	  > build/drift.log 2>&1; status=$$?; \
	grep '^drift' build/drift.log; \
	$(PYTHON) doc/plots/make_plots.py drift || status=1; exit $$status

# once, outside CI: the model's signed error budget beside the transistor figures, at 27 C
budget: layout
	@mkdir -p build
	@status=0; \
	signoff sim $(CONFIG) model supply compliance mismatch --at temp=27 -j 2 \
	  --out build/budget > build/budget.log 2>&1 || status=1; \
	signoff sim benches/budget.toml budget_devices --schematic --at temp=27 -j 2 \
	  --out build/budget_devices > build/budget_devices.log 2>&1 || status=1; \
	grep -h '^row ' build/budget.log build/budget_devices.log; \
	$(PYTHON) -m model.budget build/budget build/budget_devices || status=1; \
	exit $$status

# once, outside CI: the model's trim linearity and mismatch sample, written to doc/records_model.rst
RECORDS_MODEL    := signoff sim benches/records.toml records -j 2 --out build/records
RECORDS_MISMATCH := signoff sim $(CONFIG) mismatch --corner tt -j 2 --out build/records_mismatch

records: layout
	@rm -rf build/records build/records_mismatch; status=0; \
	$(RECORDS_MODEL) || status=1; \
	$(RECORDS_MISMATCH) || status=1; \
	$(PYTHON) doc/records_model.py --model-command "$(RECORDS_MODEL)" \
	  --mismatch-command "$(RECORDS_MISMATCH)" || status=1; \
	exit $$status

# once, outside CI: Magic's antenna check on each drawn cell. The cut arrays
# are flattened as they are read, because Magic recognises a contact only
# with its layers in one cell. The feedback of the extraction (the dummies'
# missing terminals) is cleared first, so the count is the antenna check's
# alone.
ANTENNA_CELLS := bias_core bias_startup bias_trim bias_distribution

antenna: layout
	@mkdir -p build/antenna
	@for cell in $(ANTENNA_CELLS); do \
	  printf '%s\n' "gds flatglob cut_*" "gds read ../gds/$$cell.gds" "load $$cell" "select top cell" "extract do local" \
	    "extract all" "feedback clear" "antennacheck debug" "antennacheck" \
	    "puts \"$$cell antenna violations: [feedback count]\"" "quit -noprompt" > build/antenna/$$cell.tcl; \
	  (cd build/antenna && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    $$cell.tcl > $$cell.log 2>&1) || exit 1; \
	  grep 'antenna violations' build/antenna/$$cell.log || { echo "$$cell: no antenna result"; exit 1; }; \
	done

# once, outside CI: power-down and range changes, written to doc/records.rst,
# on the drawn core and start-up or with MODES_NETLIST=schematic on every schematic
MODES_NETLIST ?= drawn
MODES_FLAGS   := $(if $(filter schematic,$(MODES_NETLIST)),--schematic)
MODES_RUN     := $(strip signoff sim benches/modes.toml pd_ramp pd_midramp pd_toggle range_step $(MODES_FLAGS) -j 2 --out build/modes)

modes: $(if $(filter drawn,$(MODES_NETLIST)),layout)
	@case "$(MODES_NETLIST)" in drawn|schematic) ;; *) echo "MODES_NETLIST must be drawn or schematic" >&2; exit 2;; esac
	@mkdir -p build && rm -rf build/modes
	@$(MODES_RUN) > build/modes.log 2>&1; status=$$?; \
	grep '^row ' build/modes.log; \
	$(PYTHON) doc/plots/make_plots.py modes --command "$(MODES_RUN)" || status=1; exit $$status
