PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
KITS := sky130

.PHONY: all build check test clean

all: build check

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

build: $(PY)
	@for kit in $(KITS); do $(PY) -m motlay build --kit $$kit --out build || exit 1; done

# Both layout checks read every GDS that the build wrote and fail the make on a miss.
check: build
	@for kit in $(KITS); do \
		$(PY) -m motlay check centroid --kit $$kit build/$$kit/gds/*.gds || exit 1; \
		$(PY) -m motlay check ring --kit $$kit build/$$kit/gds/*.gds || exit 1; \
	done

test: $(PY)
	$(PY) -m pytest -q -n auto

clean:
	rm -rf build
