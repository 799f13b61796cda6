# Libas: two set-up commands. `make size` is the main job on the default 16x16 array; `make test`
# builds from source, runs the tests and `signoff run`, and prints signoff/pending.
SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/sram16x16.toml

.PHONY: all setup build size test pytest signoff vwl clean

all: size

$(VENV)/.done: pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info[:2] == (3, 11), "Libas needs Python 3.11"'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

setup: $(VENV)/.done

build: setup
	$(PY) -m libas build
	$(PY) -m libas reduce

size: setup
	$(PY) -m libas size

pytest: build
	$(PY) -m pytest -q -rxX tests
	@echo "== characterisation of the periphery cells on their extracted netlists (build/char) =="
	@for f in build/char/*.txt; do echo "$$(basename $$f .txt): $$(cat $$f)"; done

# signoff's last line is its verdict, and only SIGNOFF PASS is signed off. The verdict is printed
# again as the last line of make test, under the wall time (DR-5), the hand equations' comparison
# with the lwl bench of the same run and the pending list.
signoff: build
	@mkdir -p build; start=$$(date +%s); signoff run -v $(CONFIG) | tee build/signoff.out; status=$${PIPESTATUS[0]}; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; \
	echo "== word-line hand equations against this run's lwl bench (within 25 %) =="; \
	$(PY) -m libas.sizing.against_bench; hand=$$?; \
	echo "== signoff/pending (open items, each with its reason) =="; cat signoff/pending; \
	echo "== verdict (the last line of signoff run) =="; tail -n 1 build/signoff.out; \
	if [ $$status -ne 0 ]; then exit $$status; fi; exit $$hand

test: pytest signoff

# The lwl bench on the extracted cells at every corner of the specification, a line per corner.
vwl: build
	$(PY) -m libas vwl

clean:
	rm -rf build
