# homing-band build and checks

CONFIG := signoff/homing_band.toml
BENCH ?= concurrent
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps pytest signoff test sim touchstone plots plot-sparameters plot-noise plot-spectrum \
	plot-model crossings crossings-rc wiring-cost layout extract em-check layout-plot model check-model \
	two-tone datasheet varactor clean

all: test

# Install the Python packages that the measurement scripts import
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Unit tests of the measurement scripts, some of which read the sign-off views' runs
pytest: deps extract
	$(PYTHON) -m pytest -q tests

# Whole sign-off of both configurations at every corner
# Run the drawn core even when the whole LNA fails, so that one log holds both verdicts.
CONFIGS := signoff/homing_band.toml signoff/lna_core.toml

signoff: deps extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest em-check signoff

# One bench at one corner, while designing
sim: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Corners of the locked configuration, and at most three cores for the plot runs
CORNERS := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"$$/\1/p}' signoff/homing_band.limits.toml)
comma := ,
empty :=
space := $(empty) $(empty)
CORNER_LIST := $(subst $(space),$(comma),$(strip $(CORNERS)))
JOBS ?= 3
RUNS := build/runs
NO_CORNERS := echo "error: no [[corner]] names found in signoff/homing_band.limits.toml" >&2; exit 1

# Touchstone files of every corner and pin setting, from fresh sp runs
touchstone: deps extract
	@test -n "$(CORNERS)" || { $(NO_CORNERS); }
	signoff sim $(CONFIG) sp --corner $(CORNER_LIST) --samples 0 -j $(JOBS) --out $(RUNS)/sp
	rm -rf build/touchstone
	@mkdir -p build/touchstone
	@for corner in $(CORNERS); do for band in 0 1; do \
		echo "copying build/touchstone/$${corner}_band_$${band}.s2p"; \
		cp $(RUNS)/sp/spec/sp/$${corner}_band_$${band}/sp.s2p \
			build/touchstone/$${corner}_band_$${band}.s2p || exit 1; \
	done; done

# Datasheet figures, each from its own fresh runs
plots: plot-sparameters plot-noise plot-spectrum plot-model

plot-sparameters: touchstone
	$(PYTHON) doc/plots.py sparameters build/touchstone doc
	$(PYTHON) doc/plots.py stability build/touchstone doc

plot-noise: deps extract
	@test -n "$(CORNERS)" || { $(NO_CORNERS); }
	signoff sim $(CONFIG) nf --corner $(CORNER_LIST) -j $(JOBS) --out $(RUNS)/nf
	$(PYTHON) doc/plots.py noise $(RUNS)/nf/spec/nf doc

plot-spectrum: deps extract
	signoff sim $(CONFIG) concurrent --corner tt -j 1 --out $(RUNS)/concurrent
	$(PYTHON) doc/plots.py spectrum $(RUNS)/concurrent/spec/concurrent/tt doc

plot-model: deps extract
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(RUNS)/model
	$(PYTHON) doc/plots.py model $(RUNS)/model/spec/model/tt doc

# Verilog-A model, compiled for ngspice
model: build/model/homing_band.osdi

build/model/homing_band.osdi: model/homing_band.va
	@mkdir -p build/model
	openvaf $< -o $@

# Fit the model at tt and require its fixed band to meet the specification
check-model: deps extract
	rm -rf build/check-model
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/check-model
	$(PYTHON) -m rfmeasure.check_model --dir build/check-model/spec/model/tt

# Two tones through the transistor LNA at tt, a linearity record outside CI
two-tone: deps extract
	signoff sim $(CONFIG) two_tone --corner tt -j 1 --out $(RUNS)/two_tone

# Varactor cells for the first band at the five corners, a feasibility record outside CI
# VARACTOR_AT passes deck parameters, for example VARACTOR_AT="--at fingers=1,18".
VARACTOR_AT ?=

varactor: deps
	@test -n "$(CORNERS)" || { $(NO_CORNERS); }
	signoff sim feasibility/varactor.toml varactor --corner $(CORNER_LIST) --samples 0 -j 2 \
		$(VARACTOR_AT) --out $(RUNS)/varactor

# Datasheet table from the last make test, the Touchstone files and the schematic's power
datasheet: touchstone
	signoff sim $(CONFIG) power --corner tt --schematic -j 2 --out $(RUNS)/power_schematic
	$(PYTHON) doc/datasheet.py --rows build/signoff/homing_band/spec/values.csv \
		--touchstone build/touchstone --power $(RUNS)/power_schematic/spec/values.csv \
		--datasheet doc/datasheet.md

# Drawn core: Magic draws it, then KLayout adds EXTBlock over the rppd
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_CELL ?= lna_core

layout: build/gds/$(LAYOUT_CELL).gds

build/gds/$(LAYOUT_CELL).gds: $(wildcard layout/*.tcl) layout/extblock.py
	@mkdir -p build/gds
	rm -f build/gds/*.mag build/gds/$(LAYOUT_CELL)_raw.gds build/gds/$(LAYOUT_CELL)_paths.txt
	cd build/gds && LAYOUT_CELL=$(LAYOUT_CELL) magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl </dev/null
	$(KLAYOUT_PYTHON) layout/extblock.py build/gds/$(LAYOUT_CELL)_raw.gds $@

# Sign-off views of the drawn core: capacitance only, and with the wiring's resistance
# signoff simulates an extracted MOS with pre_layout=0, which expects the extraction to hold
# the gate-to-contact capacitance. Magic extracts none inside a device, so every MOS of
# each view is switched to the kit's own estimate, pre_layout=1.
VIEWS := build/views/$(LAYOUT_CELL)_c.spice build/views/$(LAYOUT_CELL)_rc.spice

extract: $(VIEWS)

build/views/$(LAYOUT_CELL)_%.spice: build/gds/$(LAYOUT_CELL).gds layout/extract_%.toml circuit/*.spice
	@mkdir -p build/views
	rm -f build/extracted/$(LAYOUT_CELL).spice
	signoff extract layout/extract_$*.toml $(LAYOUT_CELL)
	@count=$$(grep -c 'pre_layout=0' build/extracted/$(LAYOUT_CELL).spice); \
	if [ "$$count" -eq 0 ]; then \
		echo "error: no pre_layout=0 in the $* extraction, so the view cannot be set" >&2; exit 1; fi; \
	sed 's/pre_layout=0/pre_layout=1/' build/extracted/$(LAYOUT_CELL).spice > $@; \
	printf '\n* No estimated wire loads: this view carries its own wiring\n.subckt $(LAYOUT_CELL)_wiring p1 p2 sec gate vfirst vss\n.ends $(LAYOUT_CELL)_wiring\n' >> $@; \
	echo "extract: $@ with pre_layout=1 on $$count devices"

# NF cost of each net's wiring on the rc view, one net at a time near zero, outside CI
wiring-cost: deps extract
	$(PYTHON) -m rfmeasure.wiring_cost --dir build/wiring-cost

# Current density and series resistance of the RF and supply paths, read from the GDS
# The layout script writes the paths beside the GDS; the tech LEF gives the limits.
em-check: build/gds/$(LAYOUT_CELL).gds
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) layout/em_check.py build/gds/$(LAYOUT_CELL).gds \
		build/gds/$(LAYOUT_CELL)_paths.txt

# Picture of the drawn core for the documents
layout-plot: build/gds/lna_core.gds
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/gds/lna_core.gds doc/lna_core_layout.png

# Short benches at the crossings of the specification's ranges, outside CI
CROSSINGS := $(shell sed -n 's/^name = "\(.*_.*\)"$$/\1/p' crossings/crossings.toml)
CROSSING_BENCHES ?= sp nf sp_first nf_first loop

crossings: $(CROSSINGS:%=build/crossings/%.log)
	@grep -H -E '^(row |[a-z_]+ [a-z0-9_]+( band=[01])?( band_first=[01])?: )' $^ > build/crossings/summary.txt
	@echo "summary in build/crossings/summary.txt"

build/crossings/%.log: | deps
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 1 --out build/crossings/$* > $@ 2>&1

# The same crossings on the rc view of the drawn core
# Read the names from the [[corner]] blocks, because this file's own name also holds an underscore.
CROSSINGS_RC := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"$$/\1/p}' crossings/crossings_rc.toml)

crossings-rc: $(CROSSINGS_RC:%=build/crossings-rc/%.log)
	@grep -H -E '^(row |[a-z_]+ [a-z0-9_]+( band=[01])?( band_first=[01])?: )' $^ > build/crossings-rc/summary.txt
	@echo "summary in build/crossings-rc/summary.txt"
	@! grep -h '^row [a-z0-9_]*, missed:' $^

# Keep the log of a run that only misses a row, so that every crossing runs and the
# summary lists the miss. Any other failure stops make and renames the log to
# NAME.log.failed, so that the next make runs that crossing again.
build/crossings-rc/%.log: | deps
	@mkdir -p build/crossings-rc
	signoff sim crossings/crossings_rc.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 1 --out build/crossings-rc/$* > $@ 2>&1 \
		|| grep -q '^row [a-z0-9_]*, missed:' $@ || { mv $@ $@.failed; exit 1; }

clean:
	rm -rf build spec
