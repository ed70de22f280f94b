PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all rtl layout test signoff plot trim-constants trim-integrated trim-settle crossings clean

all: rtl

# LOGIC
# d_cosim loads the compiled Icarus image of the co-simulation shell
rtl: build/rtl/column_ctrl.vvp

build/rtl/column_ctrl.vvp: rtl/column_ctrl.sv rtl/column_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# LAYOUT
# Each script places the kit's device generators in Magic and writes CELL.gds into the folder it runs in.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

CORRECTED := $(patsubst layout/%.tcl,build/corrected/%.spice,$(wildcard layout/*.tcl))

layout: $(LAYOUTS) $(CORRECTED)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null

# Magic counts metal4 over metal3 across every MIM top plate, which the kit model already holds, so the
# configurations sign off on build/corrected through their extracted key.
.PRECIOUS: build/extracted/%.spice
build/extracted/%.spice: build/layout/%.gds cells/%.spice layout/extract.toml
	signoff extract layout/extract.toml $*

build/corrected/%.spice: build/extracted/%.spice scripts/mim_coupling.py
	$(PYTHON) scripts/mim_coupling.py $< $@

# TESTS
# the drawn capacitors' test reads the extracted netlists
test: layout
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: rtl layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

# THREE ROWS AT TYPICAL
plot: rtl layout
	signoff sim signoff/column.toml step --corner tt
	$(PYTHON) scripts/plot_rows.py build/signoff/column.sim.step/spec/step/tt/step_wave.txt doc/column_rows.png

# TRIM CONSTANTS
# Full search on integrated dark levels, nominal sample at tt; rewrites trim/constants.toml.
trim-constants: rtl layout
	signoff sim trim/measure.toml trim_constants --corner tt

# Full search on integrated dark levels against the DC search with the committed constants, at tt on the
# nominal sample and on mismatch samples 1 and 2; each signoff sim empties its folder, so build/trim-integrated
# keeps both runs.
INTEGRATED_RUNS := build/signoff/measure.sim.trim_integrated/spec/trim_integrated
trim-integrated: rtl layout
	rm -rf build/trim-integrated && mkdir -p build/trim-integrated
	status=0; for samples in 0 2; do \
	    signoff sim trim/measure.toml trim_integrated --corner tt --samples $$samples || status=1; \
	    cp -r $(INTEGRATED_RUNS)/* build/trim-integrated/; \
	done; exit $$status

# Net current into int after trim loads and after power-up, at the three corners; the procedure's waits
# in scripts/trim_search.py come from this run.
trim-settle: rtl layout
	signoff sim trim/measure.toml trim_settle --corner tt,slow_cold,fast_hot

# CROSSINGS
# Each block's shortest bench at the crossings of process, supply, temperature and passives, outside CI.
crossings: rtl layout
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
