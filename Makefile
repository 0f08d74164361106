SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
SIZING := cells/primitives.yaml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LIBRARY := $(wildcard pieplace/*.py pieplace/templates/*.j2)
WRITER := $(wildcard pieplace/layout/*.py)

.PHONY: views check fault-draw test clean
.SECONDARY:

# the cell list comes from the sizing file, so a file that can't be read stops the build here
views: $(VENV)/.installed
	cells=$$($(PYTHON) -m pieplace cells $(SIZING)) && $(MAKE) $$(printf 'build/gds/%s.gds ' $$cells)

$(VENV)/.installed: pyproject.toml
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

build/spice/%.spice: $(SIZING) $(LIBRARY) $(VENV)/.installed
	$(PYTHON) -m pieplace render $(SIZING) build/spice $*

build/tcl/%.tcl: build/spice/%.spice $(WRITER)
	$(PYTHON) -m pieplace.layout $< $@

# a GDS and a LEF newer than the script are the proof of a finished run, whatever magic's exit code
build/gds/%.gds: build/tcl/%.tcl
	@mkdir -p build/log build/mag build/gds build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/$*.magic.log 2>&1 < /dev/null \
	  && test $@ -nt $< && test build/lef/$*.lef -nt $< \
	  || { tail -n 20 build/log/$*.magic.log; echo "magic did not write $@ and build/lef/$*.lef"; exit 1; }

# the library's own checkers, on the rendered netlist and the drawn GDS of every cell
check: views
	$(PYTHON) -m pieplace.check $$($(PYTHON) -m pieplace cells $(SIZING))

# a score, run at review: random faults planted in a copy, and how many the checkers catch
fault-draw: views
	$(PYTHON) tests/faults/draw.py --seed "$(SEED)" --count "$(COUNT)" $$($(PYTHON) -m pieplace cells $(SIZING))

test: views
	status=0; $(PYTHON) -m pytest -q -rxX || status=1; \
	$(MAKE) --no-print-directory check || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
