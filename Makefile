CELLS := $(basename $(notdir $(wildcard cells/*.spice)))
SIM_NETLISTS := $(CELLS:%=build/sim/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists run test pytest signoff clean

all: netlists

netlists: $(SIM_NETLISTS)

build/sim/%.spice: cells/%.spice scripts/sim_netlist.py
	$(PYTHON) scripts/sim_netlist.py $< $@

# whole channel at typical, with its plot
run: netlists
	signoff sim signoff/fangm.toml function --corner typical
	$(PYTHON) scripts/plot_function.py build/signoff/fangm.sim.function/spec/function/typical doc/function_typical.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
