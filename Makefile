PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8
CONFIG = signoff/farspan.toml
export PYTHONPATH := $(CURDIR)/python

RTL = rtl/farspan_sequencer.sv

.PHONY: all setup rtl model tables layout picture whole test pytest signoff crossings plots
.PHONY: plot-linearity plot-calibration plot-noise plot-step datasheet clean

all: rtl model tables layout

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

rtl: build/rtl/whole.vvp

build/rtl/whole.vvp: benches/whole_stimulus.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ benches/whole_stimulus.sv $(RTL)

# real-number model around the sequencer
model: build/model/farspan_model.vvp

build/model/farspan_model.vvp: model/farspan_model.sv model/farspan_analog.sv $(RTL)
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ model/farspan_model.sv model/farspan_analog.sv $(RTL)

tables: build/tables/gmid.csv

build/tables/gmid.csv: python/farspan/tables.py | build/.setup
	$(PYTHON) -m farspan.tables --out build/tables --jobs $(JOBS)

# every drawn cell; the benches simulate each one extracted
DRAWN = farspan_ladder farspan_driver farspan_bias farspan_trim
LAYOUTS = $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

# each script prints what it checks in its drawing and fails when a check fails
build/layout/%.gds: layout/%.py layout/primitives.py | build/.setup
	@mkdir -p build/layout
	$(PYTHON) layout/$*.py $@

picture: $(DRAWN:%=doc/%.png)

doc/%.png: layout/picture.py build/layout/%.gds
	$(PYTHON) layout/picture.py build/layout/$*.gds $@ --cell $*

# whole circuit at the typical corner: calibration, then the sampled codes
whole: build/.setup rtl layout
	$(SIGNOFF) sim $(CONFIG) whole --corner tt --samples 0 | tee build/whole_tt.log
	@grep -h -E '^(trim_bit[0-9]+_steps|done_cycles|dnl_bit[0-9]+_lsb|dnl_msb_lsb|inl_pts_lsb|inl_0v5_lsb|idd_ua) = ' \
		build/signoff/farspan.sim.whole/spec/whole/tt/run.log

# crossings of the specification's ranges, outside CI; the figures go to doc/crossings_figures.rst
CROSSING_BENCHES = ladder,trim,bias,loop,comparator,step,noise
CROSSING_CORNERS = ss_cold_1v62,ss_cold_1v98,ss_hot_1v62,ss_hot_1v98,ff_cold_1v62,ff_cold_1v98,ff_hot_1v62,ff_hot_1v98
CROSSING_COMMAND = $(SIGNOFF) sim crossings/farspan_crossings.toml $(subst $(comma), ,$(CROSSING_BENCHES)) --corner $(CROSSING_CORNERS) --samples 0
comma := ,

crossings: build/.setup all
	@# a missed row makes signoff sim exit non-zero; the tables still need every run's log
	-$(CROSSING_COMMAND) -j $(JOBS) --out build/crossings
	$(PYTHON) -m farspan.crossings --runs build/crossings --benches $(CROSSING_BENCHES) \
		--corners $(CROSSING_CORNERS) --command "$(CROSSING_COMMAND)" --out doc/crossings_figures.rst

# datasheet curves, outside CI: each bench once at tt, then its plot from the run's own files
PLOT_MODEL = $(SIGNOFF) sim $(CONFIG) model --corner tt --samples 200 -j $(JOBS) --out build/plots/model
PLOT_WHOLE = $(SIGNOFF) sim $(CONFIG) whole --corner tt --samples 0 --out build/plots/whole
PLOT_NOISE = $(SIGNOFF) sim $(CONFIG) noise --corner tt --samples 0 --out build/plots/noise
PLOT_STEP = $(SIGNOFF) sim $(CONFIG) step --corner tt --samples 0 --out build/plots/step
PLOT = $(PYTHON) -m farspan.plots

plots: picture plot-linearity plot-calibration plot-noise plot-step

# a missed row makes signoff sim exit non-zero; the plot still needs the run's files, and fails
# itself when they are missing or garbled
plot-linearity: build/.setup rtl model layout
	-$(PLOT_MODEL)
	$(PLOT) linearity --run build/plots/model/spec/model --command "$(PLOT_MODEL)" --out doc/plots/linearity.png

plot-calibration: build/.setup rtl layout
	-$(PLOT_WHOLE)
	$(PLOT) calibration --run build/plots/whole/spec/whole/tt --command "$(PLOT_WHOLE)" --out doc/plots/calibration.png

plot-noise: build/.setup layout
	-$(PLOT_NOISE)
	$(PLOT) noise --run build/plots/noise/spec/noise/tt --command "$(PLOT_NOISE)" --out doc/plots/noise.png

plot-step: build/.setup layout
	-$(PLOT_STEP)
	$(PLOT) step --run build/plots/step/spec/step/tt --command "$(PLOT_STEP)" --out doc/plots/step.png

# characteristics table and area by block of doc/datasheet.rst, from the runs of make signoff
DATASHEET_RUNS = --run $(CONFIG) build/signoff/farspan "$(SIGNOFF) run $(CONFIG)" \
	$(foreach config,$(ANALOG),--run $(config) build/signoff/$(basename $(notdir $(config))) "$(SIGNOFF) run $(config)")

datasheet: build/.setup layout
	$(PYTHON) -m farspan.datasheet $(DATASHEET_RUNS) --pending signoff/pending --command "make datasheet" \
		--out doc/datasheet_table.rst
	$(PYTHON) -m farspan.area spice/*.spice --top farspan_core \
		$(foreach cell,$(DRAWN),--drawn $(cell)=build/layout/$(cell).gds) --out doc/datasheet_area.rst

pytest: build/.setup
	$(PYTHON) -m pytest -q tests

# each drawn cell's own configuration, then the whole specification
ANALOG = $(DRAWN:farspan_%=signoff/%.toml)

# every configuration runs even after one has failed, so that one CI run shows them all
signoff: build/.setup all
	@status=0; \
	for config in $(ANALOG) $(CONFIG); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
