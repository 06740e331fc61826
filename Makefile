CELLS := $(basename $(notdir $(wildcard cells/*.spice)))
DRAWN := ota_bd
SIM_NETLISTS := $(CELLS:%=build/sim/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all deps netlists layout plots run test pytest signoff block clean gmin-record thd-record model-records

all: netlists

netlists: deps $(SIM_NETLISTS) build/joined/ota_bd.spice

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy matplotlib pytest klayout

build/sim/%.spice: cells/%.spice scripts/sim_netlist.py
	$(PYTHON) scripts/sim_netlist.py $< $@

# drawn cells are simulated from their extraction, with each serpentine joined into one resistor and
# the res_xhigh_po coefficient restored
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/ota_bd.gds: layout/ota_bd.py
	$(PYTHON) layout/ota_bd.py $@

# signoff/fangm.toml gives ota_bd's layout; signoff/ota_bd.toml reads the joined copy below
build/extracted/ota_bd.spice: build/gds/ota_bd.gds cells/ota_bd.spice signoff/fangm.toml
	signoff extract signoff/fangm.toml ota_bd

build/sim/ota_bd.spice: build/extracted/ota_bd.spice scripts/sim_netlist.py
	$(PYTHON) scripts/sim_netlist.py --merge-series $< $@

# the analog configuration simulates the extraction with its serpentine joined, as LVS merges it
build/joined/ota_bd.spice: build/extracted/ota_bd.spice scripts/sim_netlist.py
	$(PYTHON) scripts/sim_netlist.py --merge-only $< $@

# datasheet plots from the spec folder of a run, e.g.
#   make plots RUN=build/signoff/fangm/spec LABEL="signoff run at 52dd41a"
# and the THD curve from the thd_sweep record, which names its own run; a plot is one more line
PLOT_CORNERS := typical slow_cold fast_hot
THD_RECORD ?= build/records/thd
THD_CASES := typical_temp_0.0_vdd_2.0 typical_temp_27.0_vdd_2.0 typical_temp_70.0_vdd_2.0
THD_FOLDERS = $(THD_CASES:%=$(THD_RECORD)/spec/thd_sweep/%)

plots: build/gds/ota_bd.gds
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo 'plots: give RUN=<spec folder of a run> LABEL="<run name>"' >&2; exit 1; }
	$(PYTHON) scripts/plot_layout.py build/gds/ota_bd.gds doc/ota_bd_layout.png
	$(PYTHON) scripts/plot_band.py $(PLOT_CORNERS:%=$(RUN)/band/%) --run "$(LABEL)" --png doc/band.png
	$(PYTHON) scripts/plot_wakeup.py $(PLOT_CORNERS:%=$(RUN)/wakeup/%) --run "$(LABEL)" --png doc/wakeup.png
	$(PYTHON) scripts/plot_function.py $(RUN)/function/typical doc/function_typical.png --run "$(LABEL)"
	label="$$(cat $(THD_RECORD)/label)" && $(PYTHON) scripts/plot_thd.py $(THD_FOLDERS) --run "$$label" --png doc/thd_2v0.png
	$(PYTHON) scripts/model_records.py $(RUN)/model --label "$(LABEL)"
	$(PYTHON) scripts/datasheet_table.py $(RUN)/values.csv --label "$(LABEL)"

# whole channel at typical, with its plot
run: deps netlists
	@echo "make run: two 25 s transients of the whole channel at typical (0.3 mVp at 10 Hz and zero input),"
	@echo "  about 7 minutes, in build/signoff/fangm.sim.function/spec/function/typical"
	signoff sim signoff/fangm.toml function --corner typical
	@echo "make run: plot of the run in doc/function_typical.png"
	$(PYTHON) scripts/plot_function.py build/signoff/fangm.sim.function/spec/function/typical doc/function_typical.png \
		--run "make run at $$(git rev-parse --short HEAD 2>/dev/null || echo an unknown commit)"

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build

# one block deck while designing, e.g. make block BENCH=filter_ac CORNER=slow_cold
CORNER ?= typical
block: netlists
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER)

# model records over amplitude, frequency and an amplitude step, from the model bench's folder of a
# run (doc/model_records.rst, doc/model_transfer.png); make plots redraws them too
model-records: deps
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo 'model-records: give RUN=<spec folder of a run> LABEL="<run name>"' >&2; exit 1; }
	$(PYTHON) scripts/model_records.py $(RUN)/model --label "$(LABEL)"

# the channel bench at typical with gmin and abstol ten times lower than configured (doc/gmin_record.rst)
gmin-record: netlists
	mkdir -p build/gmin
	sed 's/^options = "gmin=1e-17 abstol=1e-16"$$/options = "gmin=1e-18 abstol=1e-17"/' signoff/fangm.toml > build/gmin/fangm.toml
	grep -q 'gmin=1e-18 abstol=1e-17' build/gmin/fangm.toml
	signoff sim build/gmin/fangm.toml channel --corner typical --out build/gmin/run

# THD against amplitude at 2.0 V, typical process at 0, 27 and 70 C (doc/records.rst); the folder
# keeps the commit it ran at for the plot's caption
thd-record: netlists
	commit=$$(git describe --always --dirty) && \
	signoff sim benches/records.toml thd_sweep --corner typical --at vdd=2.0 --at temp=0,27,70 -j 2 --out $(THD_RECORD) && \
	echo "thd_sweep record at $$commit (make thd-record)" > $(THD_RECORD)/label
	label="$$(cat $(THD_RECORD)/label)" && $(PYTHON) scripts/plot_thd.py $(THD_FOLDERS) --run "$$label" --png doc/thd_2v0.png
	$(PYTHON) scripts/model_records.py $(RUN)/model --label "$(LABEL)"
	$(PYTHON) scripts/datasheet_table.py $(RUN)/values.csv --label "$(LABEL)"
