PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
KITS := sky130

.PHONY: all build test clean

all: build

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

build: $(PY)
	@for kit in $(KITS); do $(PY) -m motlay build --kit $$kit --out build || exit 1; done

test: $(PY)
	$(PY) -m pytest -q

clean:
	rm -rf build
