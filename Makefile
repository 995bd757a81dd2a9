# pileguard
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
# Run the package of this tree, also in a patched copy whose editable install points elsewhere
export PYTHONPATH := $(CURDIR)

.PHONY: all venv cells lib stacks convergence samples doc-figures test signoff clean

all: lib

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: venv
	$(PY) -m pileguard cells

lib: venv
	$(PY) -m pileguard lib

stacks: venv
	$(PY) -m pileguard stacks

convergence: venv
	$(PY) -m pileguard convergence

# Refresh the committed Liberty samples from the built libraries
samples: lib
	cp build/lib/pileguard_*.lib lib/

# Refresh the figures of doc/stacks.rst from a run of the default stack matrix
# Refresh the figures of doc/stacks.rst from the last stack matrix run, whose report names it
doc-figures:
	test -f build/stacks/report.txt
	mkdir -p doc/figures
	cp build/stacks/*.png doc/figures/
	head -n 1 build/stacks/report.txt

test: venv
	$(PY) -m pytest

signoff: lib
	signoff run signoff/pileguard.toml

clean:
	rm -rf build
