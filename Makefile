# ------------------------------------------------------------------------------
# Makefile   build rules for windowhold_dac
# ------------------------------------------------------------------------------

COSIM_DIR     := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/wh_sequencer_cosim.so
COSIM_SOURCES := rtl/wh_clock_gate.sv rtl/wh_sequencer.sv rtl/wh_sequencer_cosim.sv
COSIM_JOBS    := 2

CONFIG        := signoff/windowhold_dac.toml
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR       := build/signoff/windowhold_dac.sim
PYTHON        ?= python3
CORNER        ?= tt
CORES         ?= 4

MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS  := wh_hold_core wh_select_core
LAYOUT_GDS    := $(LAYOUT_CELLS:%=build/layout/%.gds)

# Compiler flags from the environment stay out of the Verilator build, so that
# no -march=native reaches gcc 12, which miscompiles under it on some hosts.
unexport CFLAGS CXXFLAGS CPPFLAGS LDFLAGS

.PHONY: all function figures datasheet-figures check test signoff sim headroom crossings offset noise cosim layout \
        layout-figure clean

# ------------------------------------------------------------------------------
# Main job: the whole circuit at typical
# ------------------------------------------------------------------------------

all: function

function: cosim layout
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) scripts/plot_function.py $(SIM_DIR).function/spec/function/tt/function_waves.txt \
	    build/function_tt.png

# The README plot is refreshed from this run after a change
# that moves it.
figures: function
	mkdir -p doc/figures
	cp build/function_tt.png doc/figures/function_tt.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Single benches while designing
# ------------------------------------------------------------------------------

sim: cosim layout
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name [CORNER=tt]" >&2; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Amplifier headroom at the ends of the input range, at the two extremes and at
# the ff, 85 C, 1.6 V crossing. The sink and cascode margins read Vdsat by
# device name, which only the schematic keeps.
headroom:
	signoff sim $(CONFIG) headroom --schematic --corner slow_cold --out build/headroom/slow_cold
	signoff sim $(CONFIG) headroom --schematic --corner fast_hot --out build/headroom/fast_hot
	signoff sim $(CONFIG) headroom --schematic --corner fast_hot --at vdd=1.6 --out build/headroom/ff_85c_1v6

# Range crossings of each block's shortest benches, and the hold core's error
# terms over 30 mismatch seeds at slow_cold. Both are recorded in doc/, and
# neither runs in CI.
crossings: cosim layout
	scripts/crossings.sh $(CORES)

offset: layout
	signoff sim $(CONFIG) offset --corner slow_cold --samples 30 -j $(CORES) --out build/offset
	$(PYTHON) scripts/offset_summary.py build/offset/spec/offset 30

# Noise on HOLD while SAMPLE is high, at tt: the datasheet's estimate of the
# sampled noise.
noise: layout
	signoff sim $(CONFIG) noise --corner tt --out build/noise

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------
# Drawn from the folders of the last `make signoff` run, which must hold the
# linearity, droop, current, function and model runs, together with the
# datasheet's table of electrical characteristics.

datasheet-figures:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/windowhold_dac/spec doc/figures
	$(PYTHON) scripts/datasheet_table.py doc/datasheet_characteristics.rst \
	    signoff/windowhold_dac.toml:build/signoff/windowhold_dac/spec/values.csv \
	    signoff/wh_hold_core.toml:build/signoff/wh_hold_core/spec/values.csv \
	    signoff/wh_select_core.toml:build/signoff/wh_select_core/spec/values.csv
	$(PYTHON) scripts/plot_function.py build/signoff/windowhold_dac/spec/function/tt/function_waves.txt \
	    doc/figures/function_tt.png

# ------------------------------------------------------------------------------
# Core layouts
# ------------------------------------------------------------------------------

layout:
	rm -f $(LAYOUT_GDS)
	@for cell in $(LAYOUT_CELLS); do \
	    echo "magic layout/$$cell.tcl"; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null || exit 1; \
	    test -s build/layout/$$cell.gds || exit 1; \
	done

# $(PYTHON_EXE) is the interpreter that carries the klayout module.
layout-figure: layout
	@for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON_EXE) scripts/plot_layout.py build/layout/$$cell.gds doc/figures/$${cell}_layout.png || exit 1; \
	done

# ------------------------------------------------------------------------------
# Sequencer model for d_cosim
# ------------------------------------------------------------------------------

cosim: $(COSIM_LIBRARY)

# vlnggen names its library after the first .v source and there is none, so
# it writes .so, which is renamed. It exits 0 on failure, so the old library
# is removed first and the rename fails if nothing was built.
$(COSIM_LIBRARY): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module wh_sequencer_cosim \
	    -j $(COSIM_JOBS) $(abspath $(COSIM_SOURCES))
	mv $(COSIM_DIR)/.so $@

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf build
