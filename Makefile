PYTHON3 ?= python3.11
PYTHON := .venv/bin/python
HDL21 := .venv-hdl21/bin/python
VIEWS := build/views
FLOW_HOME ?= /opt/orfs/flow
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCK := build/block

.PHONY: all venvs views rebuilt datasheets fallback block debounce loop pareto sweep solver fixtures test pytest tests-first tests-other signoff clean

all: views datasheets block

venvs: .venv/done .venv-hdl21/done

.venv/done:
	$(PYTHON3) -m venv .venv
	.venv/bin/pip install --quiet numpy scipy gdstk klayout matplotlib pytest rst2pdf svglib
	touch $@

# hdl21 runs in a venv of its own, and only the netlist step uses it
.venv-hdl21/done:
	$(PYTHON3) -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet hdl21==7.0.0 vlsirtools==7.0.0 sky130-hdl21==7.0.0
	touch $@

views: venvs
	$(HDL21) -m hush.netlist
	$(PYTHON) -m hush.stick
	signoff extract signoff/hush.toml -D views=. --to build/extracted --out build/extract
	$(PYTHON) -m hush.characterise --extracted build/extracted

rebuilt: venvs
	rm -rf $(VIEWS)
	$(HDL21) -m hush.netlist --cdl-dir $(VIEWS)/cdl --spice-dir $(VIEWS)/spice
	$(PYTHON) -m hush.stick --mag $(VIEWS)/mag --lef $(VIEWS)/lef --work $(VIEWS)/work
	signoff extract signoff/hush.toml --to $(VIEWS)/extracted --out $(VIEWS)/extract
	$(PYTHON) -m hush.characterise --extracted $(VIEWS)/extracted --cdl-dir $(VIEWS)/cdl --lef-dir $(VIEWS)/lef \
		--lib-dir $(VIEWS)/lib --verilog-dir $(VIEWS)/verilog --work $(VIEWS)/characterise
	$(PYTHON) -m hush.datasheet --out $(VIEWS)/datasheets --work $(VIEWS)/datasheet

# Each page is taken from the committed Liberty, LEF and .mag files, so it is
# written after make views, and rebuilt holds it equal to a fresh copy.
datasheets: venvs
	$(PYTHON) -m hush.datasheet

# The fallback writer draws each cell's GDS with gdstk, and the XOR holds it
# equal to Magic's GDS of the committed .mag after a round trip through Magic.
fallback: venvs
	$(PYTHON) -m hush.stick --writer gdstk --gds $(VIEWS)/gds
	$(PYTHON) -m hush.xor --gds $(VIEWS)/gds --mag mag --work $(VIEWS)/xor

# Both blocks are built, and the flow merges the GDS that Magic writes from
# each committed .mag. Yosys's abc can hang under a long TMPDIR, so the flow
# runs with TMPDIR=/tmp.
block:
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)/gds
	HUSH_MAG=$(CURDIR)/mag HUSH_GDS=$(CURDIR)/$(BLOCK)/gds \
		magic -dnull -noconsole -rcfile $(MAGICRC) platform/hush/write_gds.tcl > $(BLOCK)/gds/magic.log
	for design in central debounce; do \
		TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/$$design/config.mk \
			WORK_HOME=$(CURDIR)/$(BLOCK)/$$design || exit 1; \
	done

# The routed debounce block is extracted with its wiring and simulated at
# transistor level, with one channel bouncing and asleep, and its figures are
# printed beside the plot of the bouncing channel.
debounce: venvs
	$(PYTHON) -m hush.debounce --plot doc/debounce_bounce.svg

# The loop runs its six fixed points of cells/loop.toml afresh, and the tests
# compare the table with the committed one, which make pareto writes.
loop: venvs
	rm -rf build/loop/ci
	$(PYTHON) -m hush.loop --work build/loop/ci

pareto: venvs
	rm -rf build/loop/pareto
	$(PYTHON) -m hush.loop --work build/loop/pareto --csv runs/pareto/ci.csv

# The sweep runs the grid of each cell of cells/loop.toml. A sweep that was
# stopped resumes from the points in its folder, so its folder is kept.
SWEEP_CELLS := hush__schmitt_buf_1 hush__schmitt_inv_1

sweep: venvs
	for cell in $(SWEEP_CELLS); do \
		$(PYTHON) -m hush.loop --sweep $$cell --work build/loop/sweep/$$cell --front runs/pareto/$$cell-front.csv || exit 1; \
	done

# The reference solver prints the chapter's figures beside its own and
# ngspice's, and the level-1 prediction of schmitt_inv_1 beside its DC bench.
solver: venvs
	$(PYTHON) -m hush.solver --work build/solver

# The reference deck is cut from the reference documents, which CI does not
# read, so CI runs the committed fixture and never this target.
fixtures:
	@test -n "$(REFERENCES)" || { echo "make fixtures needs REFERENCES=<folder of the reference documents>" >&2; exit 1; }
	$(PYTHON3) -m hush.fixtures $(REFERENCES)

# The tests run in two halves beside sign-off, so that the three share the
# cores, and make prints the output of each when it ends. The latch's two
# test files share one extraction of the latch and stay in one half.
FIRST_TESTS := tests/test_loop.py tests/test_latch_figures.py tests/test_latch_characterise.py tests/test_stick.py
OTHER_TESTS = $(filter-out $(FIRST_TESTS),$(wildcard tests/test_*.py))

test: rebuilt fallback block loop
	$(MAKE) --no-print-directory -j3 --output-sync=target tests-first tests-other signoff

pytest:
	$(PYTHON) -m pytest -q --durations=25 tests

tests-first:
	$(PYTHON) -m pytest -q -p no:cacheprovider --durations=15 $(FIRST_TESTS)

tests-other:
	$(PYTHON) -m pytest -q -p no:cacheprovider --durations=15 $(OTHER_TESTS)

signoff:
	signoff run signoff/hush.toml
	signoff run signoff/hush_gdstk.toml --only drc,abutment,lvs,pex,lef,original

clean:
	rm -rf build
