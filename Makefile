# plhv: build every view of every cell that exists, and run the tests

CELLS := pl_inv_1 pl_tap

VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF := signoff
export PDK := ihp-sg13g2
export PYTHONDONTWRITEBYTECODE := 1

# Python 3.12 for the layout environment; pyenv's shims hide versions that are not global.
PYTHON312 ?= $(shell PYENV_VERSION=$$(pyenv versions --bare 2>/dev/null | grep '^3\.12' | tail -n 1) pyenv which python3.12 2>/dev/null || command -v python3.12)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/plhv_site.lef

.PHONY: all env cells lef extract views test test-unit test-central test-whole pending clean
.DELETE_ON_ERROR:

all: cells lef extract

# Layout environment
env: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@test -n "$(PYTHON312)" || { echo "make: no Python 3.12 found (pyenv or PATH)"; exit 1; }
	$(PYTHON312) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check uv
	$(PY) -m uv pip install --python $(PY) --quiet -r pyproject.toml
	$(PY) -m uv pip install --python $(PY) --quiet --no-deps ihp-gdsfactory==2.0.1
	touch $@

# Layout: a cell that cannot be built is reported and the rest go on
cells: env
	$(PY) -m plhv.layout --keep-going --out build/gds $(CELLS)

build/gds/%.gds: plhv/layout/%.py plhv/layout/row.py plhv/layout/draw.py | env
	$(PY) -m plhv.layout --out build/gds $*

# LEF from the GDS; committed copies in lef/ are refreshed by 'make views'
lef: cells
	-$(PY) -m plhv.lef --site --out build/lef $(wildcard $(GDS))

build/lef/%.lef: build/gds/%.gds cells/%.cdl plhv/lef.py | env
	$(PY) -m plhv.lef --out build/lef $<

# Extracted netlists for characterisation and benches
extract: cells
	-$(SIGNOFF) extract signoff/plhv.toml

views: lef
	cp $(LEF) lef/

# Tests: unit tests, the central gate, then the whole run
test: test-unit test-central test-whole pending

test-unit: env
	@start=$$(date +%s); $(PY) -m pytest -q tests; status=$$?; \
	echo "stage unit tests: $$(( $$(date +%s) - start )) s"; exit $$status

test-central: all
	@start=$$(date +%s); $(SIGNOFF) run signoff/plhv.toml -D scope=central --only drawn,models; status=$$?; \
	echo "stage central gate: $$(( $$(date +%s) - start )) s"; exit $$status

test-whole: test-central
	@start=$$(date +%s); $(SIGNOFF) run signoff/plhv.toml; status=$$?; \
	echo "stage whole plhv run: $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
