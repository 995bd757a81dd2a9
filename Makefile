# pileguard
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
# Run the package of this tree, also in a patched copy whose editable install points elsewhere
export PYTHONPATH := $(CURDIR)

.PHONY: all venv extract cells lib table stacks convergence samples doc-figures diff-pairs test signoff clean

all: lib

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Rewrite the committed diffusion tables under cells/ from the kit's layouts; magic's files stay in build/extract
extract: venv
	$(PY) -m pileguard extract

cells: venv
	$(PY) -m pileguard cells

lib: venv
	$(PY) -m pileguard lib

table: venv
	$(PY) -m pileguard table

stacks: venv
	$(PY) -m pileguard stacks

convergence: venv
	$(PY) -m pileguard convergence

# Refresh the committed Liberty samples from the built libraries
samples: lib
	cp build/lib/pileguard_*.lib lib/

# Refresh the figures of doc/stacks.rst, doc/cells.rst and doc/table.rst from the last stack matrix, cells and
# table runs, whose reports name them
doc-figures:
	test -f build/stacks/report.txt
	test -f build/cells/xs_nand4_1_tt.png
	test -f build/table/leak_nand4_1_tt.png
	mkdir -p doc/figures
	cp build/stacks/*.png build/cells/xs_nand4_1_tt.png build/table/leak_nand4_1_tt.png doc/figures/
	head -n 1 build/stacks/report.txt build/cells/report.txt build/table/report.txt

# The configuration pairs of doc/diff.rst, BEFORE:AFTER under configs/diff/
DIFF_PAIRS := section_tt:section_ff temp_025C:temp_100C reltol_1e-4:reltol_1e-5 \
	reltol_1e-4_flavour_decks:reltol_1e-5_flavour_decks reltol_1e-4:reltol_1e-4_flavour_decks \
	reltol_1e-5_matrix_deck:reltol_1e-5_flavour_decks \
	gmin_1e-18:gmin_1e-21 gmin_1e-18:gmin_1e-12 \
	ngbehavior_hsa:ngbehavior_none models_combined:models_ngspice

# Run every pair on the default cells and stacks, keep each build/diff, and write doc/diff_pairs.rst from them.
# A pair whose diff fails keeps its error in failed.txt, which the page gives in place of its tables.
diff-pairs: venv
	rm -rf build/diff-pairs
	mkdir -p build/diff-pairs
	for pair in $(DIFF_PAIRS); do \
		name=$$(echo $$pair | sed 's/:/--/'); status=0; \
		$(PY) -m pileguard diff configs/diff/$${pair%%:*}.toml configs/diff/$${pair##*:}.toml \
			2> build/diff-pairs/$$name.err || status=$$?; \
		cat build/diff-pairs/$$name.err >&2; \
		if [ $$status -le 1 ]; then cp -r build/diff build/diff-pairs/$$name; \
		else mkdir build/diff-pairs/$$name && cp build/diff-pairs/$$name.err build/diff-pairs/$$name/failed.txt; fi; \
	done
	$(PY) -m pileguard.diffdoc --run "make diff-pairs at commit $$(git describe --always --dirty)" \
		$(foreach pair,$(DIFF_PAIRS),build/diff-pairs/$(subst :,--,$(pair))) > build/diff-pairs/diff_pairs.rst
	cp build/diff-pairs/diff_pairs.rst doc/diff_pairs.rst

test: venv
	$(PY) -m pytest

# The playback bench reads the table
signoff: lib table
	signoff run signoff/pileguard.toml

clean:
	rm -rf build
