# homing-band build and checks

CONFIG := signoff/homing_band.toml
BENCH ?= concurrent
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps pytest signoff test sim plots crossings clean

all: test

# Install the Python packages that the measurement scripts import
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Unit tests of the measurement scripts
pytest: deps
	$(PYTHON) -m pytest -q tests

# Whole sign-off at every corner
signoff: deps
	signoff run $(CONFIG)

test: pytest signoff

# One bench at one corner, while designing
sim: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Figures for the datasheet, from fresh runs at tt
plots: deps
	signoff sim $(CONFIG) sp --corner tt
	signoff sim $(CONFIG) nf --corner tt
	$(PYTHON) doc/plots.py build/signoff/homing_band.sim.sp/spec/sp build/signoff/homing_band.sim.nf/spec/nf doc

# Short benches at the crossings of the specification's ranges, outside CI
CROSSINGS := $(shell sed -n 's/^name = "\(.*_.*\)"$$/\1/p' crossings/crossings.toml)
CROSSING_BENCHES ?= sp nf loop

crossings: $(CROSSINGS:%=build/crossings/%.log)
	@grep -H -E '^(row |[a-z_]+ [a-z0-9_]+( band=[01])?: )' $^ > build/crossings/summary.txt
	@echo "summary in build/crossings/summary.txt"

build/crossings/%.log: | deps
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 1 --out build/crossings/$* > $@ 2>&1

clean:
	rm -rf build spec
