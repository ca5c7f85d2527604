PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
KITS := sky130

.PHONY: all build check netlists test clean

all: build check netlists

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

build: $(PY)
	@for kit in $(KITS); do $(PY) -m motlay build --kit $$kit --out build || exit 1; done

# Both layout checks read every GDS that the build wrote and fail the make on a miss.
# Magic's antenna rules run on the two blocks, whose gates hang on routed wires.
check: build
	@for kit in $(KITS); do \
		$(PY) -m motlay check centroid --kit $$kit build/$$kit/gds/*.gds || exit 1; \
		$(PY) -m motlay check ring --kit $$kit build/$$kit/gds/*.gds || exit 1; \
	done
	$(PY) -m motlay check antenna --kit sky130 --jobs 2 --workdir build/sky130/antenna \
		build/sky130/gds/motlay_opamp.gds build/sky130/gds/motlay_integrator.gds

# The integrator is simulated from Magic's extraction with the parallel fingers of each
# device merged into one line, which runs as fast as the schematic.
netlists: build
	signoff extract -D integrator_netlist= --out build/sky130/magic/log --to build/sky130/magic signoff/integrator_sky130.toml motlay_integrator
	$(PY) -m motlay merge --kit sky130 build/sky130/magic/motlay_integrator.spice build/sky130/extracted/motlay_integrator.spice

test: $(PY)
	$(PY) -m pytest -q -n auto --dist loadgroup

clean:
	rm -rf build
