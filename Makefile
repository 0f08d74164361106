SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
SIZING := cells/primitives.yaml
BLOCKS := cells/opamp.yaml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LIBRARY := $(wildcard pieplace/*.py pieplace/templates/*.j2)
WRITER := $(wildcard pieplace/layout/*.py)
VIEWS := $(wildcard pieplace/views/*.py)

# each block file holds the block of its own name, sized on the cells of $(SIZING)
BLOCK_SPICE := $(patsubst cells/%.yaml,build/spice/%.spice,$(BLOCKS))
BLOCK_TCL := $(patsubst cells/%.yaml,build/tcl/%.tcl,$(BLOCKS))
BLOCK_GDS := $(patsubst cells/%.yaml,build/gds/%.gds,$(BLOCKS))
BLOCK_SYM := $(patsubst cells/%.yaml,build/xschem/%.sym,$(BLOCKS))

.PHONY: views symbols check fault-draw trend schematic-rows coupling model model-check test offset-500 opamp-rc datasheet clean
.SECONDARY:

# the cell list comes from the sizing file, so a file that can't be read stops the build here
views: $(VENV)/.installed
	cells=$$($(PYTHON) -m pieplace cells $(SIZING)) && $(MAKE) $$(printf 'build/gds/%s.gds ' $$cells) $(BLOCK_SPICE) \
	  $(BLOCK_GDS) $$(printf 'build/xschem/%s.sym ' $$cells) $(BLOCK_SYM)

symbols: $(VENV)/.installed
	cells=$$($(PYTHON) -m pieplace cells $(SIZING)) && $(MAKE) $$(printf 'build/xschem/%s.sym ' $$cells) $(BLOCK_SYM)

$(VENV)/.installed: pyproject.toml
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

build/spice/%.spice: $(SIZING) $(LIBRARY) $(VENV)/.installed
	$(PYTHON) -m pieplace render $(SIZING) build/spice $*

$(BLOCK_SPICE): build/spice/%.spice: cells/%.yaml $(SIZING) $(LIBRARY) $(VENV)/.installed
	$(PYTHON) -m pieplace render $< build/spice $*

build/tcl/%.tcl: build/spice/%.spice $(WRITER)
	$(PYTHON) -m pieplace.layout $< $@

# a block places the group subcells of its cells, drawn again under the block's name
$(BLOCK_TCL): build/tcl/%.tcl: build/spice/%.spice $(WRITER)
	$(PYTHON) -m pieplace.layout --block $< $@

# xschem symbols, their pins read from the rendered .subckt line and placed by the roles in the sizing file
build/xschem/%.sym: build/spice/%.spice $(SIZING) $(VIEWS)
	$(PYTHON) -m pieplace.views symbol $(SIZING) build/xschem $*

$(BLOCK_SYM): build/xschem/%.sym: build/spice/%.spice cells/%.yaml $(SIZING) $(VIEWS)
	$(PYTHON) -m pieplace.views symbol cells/$*.yaml build/xschem $*

# a GDS and a LEF newer than the script are the proof of a finished run, whatever magic's exit code
build/gds/%.gds: build/tcl/%.tcl
	@mkdir -p build/log build/mag build/gds build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/$*.magic.log 2>&1 < /dev/null \
	  && test $@ -nt $< && test build/lef/$*.lef -nt $< \
	  || { tail -n 20 build/log/$*.magic.log; echo "magic did not write $@ and build/lef/$*.lef"; exit 1; }

# the library's own checkers, on the rendered netlist and the drawn GDS of every cell, and on each block's netlist
check: views
	cells=$$($(PYTHON) -m pieplace cells $(SIZING)) && blocks=$$($(PYTHON) -m pieplace cells $(BLOCKS)) \
	  && $(PYTHON) -m pieplace.check $$cells --blocks $$blocks

# a score, run at review: random faults planted in a copy of the cells and blocks, and how many the checkers catch
fault-draw: views
	$(PYTHON) tests/faults/draw.py --seed "$(SEED)" --count "$(COUNT)" $$($(PYTHON) -m pieplace cells $(SIZING)) \
	  --blocks $$($(PYTHON) -m pieplace cells $(BLOCKS))

# a study, run at review: phase margin of the follower from 0.5 to 10 pF at every corner, plotted for tt and the worst
# the commit and the state of the work tree are kept beside the plot, as the datasheet names the run that made it
trend: views
	rm -rf build/trend && mkdir -p build/trend
	git rev-parse --short HEAD > build/trend/commit && git status --porcelain > build/trend/status
	$(PYTHON) -m pieplace.analysis.trend build/trend

# every binding row of the op-amp on the schematic at every corner, which signoff run no longer judges once a layout exists
# each bench runs in a folder of its own, so that a signoff sim of the same bench elsewhere neither blocks nor empties it
ROWS := build/schematic_rows
ROW_BENCHES := loop trend supply swing offset

schematic-rows: $(BLOCK_SPICE) $(VENV)/.installed
	rm -rf $(ROWS) && mkdir -p $(ROWS)
	git rev-parse --short HEAD > $(ROWS)/commit && git status --porcelain > $(ROWS)/status
	status=0; \
	for bench in $(ROW_BENCHES); do \
	  samples=$$(test $$bench = offset && echo "--samples 40"); \
	  signoff sim signoff/opamp.toml $$bench --schematic $$samples --out $(ROWS)/$$bench > $(ROWS)/$$bench.log 2>&1 \
	    || { tail -n 20 $(ROWS)/$$bench.log; status=1; }; \
	done; \
	$(PYTHON) -m pieplace.check.values signoff/opamp.limits.toml $(patsubst %,$(ROWS)/%/spec/values.csv,$(ROW_BENCHES)) \
	  || status=1; \
	exit $$status

# partner nets of the op-amp against each rail in the extracted netlist of the last signoff run
COUPLED := build/signoff/opamp/netlists/opamp.spice

coupling: $(VENV)/.installed
	$(PYTHON) -m pieplace.check.coupling $(COUPLED) a:b xn_stack_x3:xn_stack_x4

# the op-amp's behavioural model, from the last sign-off run's values and from runs of the benches that no row prints
# the values file is read first, so that a bad one stops the build before the runs
MODEL := build/va
MODEL_VALUES := build/signoff/opamp/spec/values.csv
MODEL_BENCHES := slew swing input_cap

model: $(BLOCK_GDS) $(VENV)/.installed
	$(PYTHON) -m pieplace.views.model values $(MODEL_VALUES)
	mkdir -p $(MODEL)
	signoff sim signoff/opamp.toml $(MODEL_BENCHES) --out $(MODEL)/sim -j 2 > $(MODEL)/sim.log 2>&1 \
	  || { tail -n 20 $(MODEL)/sim.log; exit 1; }
	$(PYTHON) -m pieplace.views.model write $(MODEL_VALUES) $(MODEL)/sim/spec $(MODEL)/opamp.va
	$(PYTHON) -m pieplace.views.model compile $(MODEL)/opamp.va $(MODEL)/opamp.osdi

# the loop, slew, swing and supply benches on the model at every corner, held to the extracted figures
model-check: model
	$(PYTHON) -m pieplace.views.model compare $(MODEL_VALUES) $(MODEL)/sim/spec $(MODEL)/opamp.osdi $(MODEL)/check -j 2

# coupling and the model read what the signoff loop has just extracted, so they run after the loop
test: views
	status=0; $(PYTHON) -m pytest -q -rxX || status=1; \
	$(MAKE) --no-print-directory check || status=1; \
	$(MAKE) --no-print-directory schematic-rows || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory coupling || status=1; \
	$(MAKE) --no-print-directory model-check || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# a study, run at review: 500 mismatch samples of the offset bench at tt and ss_hot, beside the 40 of sign-off
# every signoff sim empties its own folder, so each run's spec folder is copied out before the next one starts
OFFSET := build/offset_500

offset-500: $(BLOCK_SPICE) $(VENV)/.installed
	rm -rf $(OFFSET) && mkdir -p $(OFFSET)
	git rev-parse --short HEAD > $(OFFSET)/commit && git status --porcelain > $(OFFSET)/status && nproc > $(OFFSET)/cores
	for corner in tt ss_hot; do \
	  for samples in 500 40; do \
	    run=$(OFFSET)/offset_$${corner}_$$samples; start=$$(date +%s); \
	    command="signoff sim signoff/opamp.toml offset --schematic --corner $$corner --samples $$samples"; \
	    echo "$$command" >> $(OFFSET)/commands; \
	    $$command > $$run.log 2>&1 || { tail -n 20 $$run.log; exit 1; }; \
	    cp -r build/signoff/opamp.sim.offset/spec $$run && echo $$(( $$(date +%s) - start )) > $$run/seconds; \
	    $(PYTHON) -m pieplace.analysis.offset $$run $$corner $$samples || exit 1; \
	  done; \
	  command="signoff sim signoff/opamp.toml offset_op --schematic --corner $$corner"; \
	  echo "$$command" >> $(OFFSET)/commands; \
	  $$command > $(OFFSET)/offset_op_$$corner.log 2>&1 || { tail -n 20 $(OFFSET)/offset_op_$$corner.log; exit 1; }; \
	  cp -r build/signoff/opamp.sim.offset_op/spec $(OFFSET)/offset_op_$$corner; \
	done
	$(PYTHON) doc/opamp_offset.py $(OFFSET) doc/opamp_offset.rst

# a study, run at review: the op-amp's whole sign-off on its extraction with wire resistance, beside the
# capacitance-only run of make test, and the phase margin that each net's resistance costs at three corners
# the run empties build/signoff/opamp, so its report is copied out, and the next plain run writes that folder again
RC := build/opamp_rc

opamp-rc: views
	rm -rf $(RC) && mkdir -p $(RC)
	git rev-parse --short HEAD > $(RC)/commit && git status --porcelain > $(RC)/status && nproc > $(RC)/cores
	signoff run signoff/opamp.toml -D parasitics=rc > $(RC)/signoff.log 2>&1; echo $$? > $(RC)/exit
	tail -n 1 $(RC)/signoff.log
	cp -r build/signoff/opamp/spec build/signoff/opamp/report.json $(RC)/
	$(PYTHON) -m pieplace.analysis.shorted build/signoff/opamp $(RC)/shorted -j $$(nproc)
	test "$$(cat $(RC)/exit)" = 0

# the op-amp's datasheet, after signoff run signoff/opamp.toml, make schematic-rows, make trend and make offset-500
# it refuses a report whose inputs differ from the files now built, so views must not draw the GDS again after the run
datasheet: views
	$(PYTHON) -m pieplace.views.datasheet build/doc/opamp.html

clean:
	rm -rf build spec
