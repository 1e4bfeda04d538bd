# Yamuk cell library

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))

PYTHON3 ?= python3.11
CARGO ?= cargo
JOBS ?= $(shell nproc)

PYTHON := .venv/bin/python
YAMUK := target/release/yamuk
STAGE := bash .ci/stage
SITE_LEF := build/lef/yamuk_double.lef
GDS := $(CELLS:%=build/gds/yamuk__%.gds)
LEF := $(CELLS:%=build/lef/yamuk__%.lef)

.PHONY: all setup library cell-list redraw check tests cargo-test python-test rails proofs cases benches block bench-solve area verilog build-verilog FORCE

all:
	@$(STAGE) "set-up and cargo build" 5 $(MAKE) --no-print-directory setup
	@$(STAGE) "solve, prove and draw" 12 $(MAKE) --no-print-directory -j$(JOBS) library

check: all
	@$(STAGE) "cargo test and Python tests" 3 $(MAKE) --no-print-directory tests
	@$(STAGE) "proofs and CP-SAT cross-check" 4 $(MAKE) --no-print-directory proofs
	@$(STAGE) "test cases, lvs, drc and operating point" 2 $(MAKE) --no-print-directory cases
	@$(STAGE) "mutex overlap at tt" 2 $(MAKE) --no-print-directory benches
	@$(STAGE) "block flow" 6 $(MAKE) --no-print-directory block
	@$(STAGE) "signoff run" 21 signoff run signoff/yamuk.toml; status=$$?; \
	$(STAGE) "signoff run, Magic views" 2 signoff run signoff/yamuk-mag.toml --only drc,abutment,lvs,faults || status=1; \
	cat signoff/pending; exit $$status

# set-up
setup: .venv/.installed $(YAMUK) $(SITE_LEF)

.venv/.installed: solve/requirements.txt
	$(PYTHON3) -m venv .venv
	$(PYTHON) -m pip install --quiet -r solve/requirements.txt
	touch $@

# Cargo decides what to rebuild, so it runs every time. Cells are rebuilt only
# when the binary really changed.
$(YAMUK): FORCE
	$(CARGO) build --release --locked

$(SITE_LEF): $(YAMUK)
	$(YAMUK) site --out $@

# cells, one yamuk process each, and signoff's list of them
library: $(GDS) $(LEF) cell-list build-verilog

build/gds/yamuk__%.gds build/lef/yamuk__%.lef: cells/%.toml $(YAMUK) solve/z3_run.py .venv/.installed
	$(YAMUK) build $< --out build

# Written on every make, because a reference CDL added to tests/cases changes it as well as a
# spec does.
cell-list: $(YAMUK)
	$(YAMUK) library-list $(CELLS:%=cells/%.toml) --out signoff/yamuk-library.toml

# each cell's Verilog model, committed in verilog/ and held there by cargo test and by
# signoff's rebuilt check against the copy that every make writes into build/verilog
verilog: $(YAMUK)
	$(YAMUK) verilog $(CELLS:%=cells/%.toml) --out verilog

build-verilog: $(YAMUK)
	rm -rf build/verilog
	$(YAMUK) verilog $(CELLS:%=cells/%.toml) --out build/verilog

# every cell drawn again from its last z3 result, with no new solve
redraw: $(YAMUK)
	@for cell in $(CELLS); do $(YAMUK) draw cells/$$cell.toml --out build || exit 1; done

# tests, in this order
tests: cargo-test python-test rails

cargo-test:
	$(CARGO) test --release --locked

python-test: .venv/.installed
	$(PYTHON) -m pytest -q solve/tests block/tests sim/tests

rails: $(CELLS:%=rails-%)

rails-%: build/gds/yamuk__%.gds build/lef/yamuk__%.lef
	$(YAMUK) rails $^ yamuk__$*

# every claimed width against its proof and against CP-SAT, apart from the drawn checks
proofs: library
	$(PYTHON) solve/proofs.py --jobs $(JOBS) $(CELLS:%=cells/%.toml)

# test cases that are no library cells, built into build/cases, through lvs and an operating
# point at tt. drc runs too, and its poly.4 failure on the special_nfet case stands on pending.
cases: $(YAMUK) .venv/.installed
	$(YAMUK) build tests/cases/special_nfet.toml --out build/cases
	signoff run signoff/yamuk-cases.toml --only lock,lvs,drc
	$(PYTHON) sim/op.py --deck tests/cases/special_nfet_op.spice --cdl build/cases/cdl/yamuk__special_nfet.cdl --out build/cases/op

# the mutex's grant overlap at acquisition and handover, at tt into its 10 fF
benches: build/cdl/yamuk__mutex2_1.cdl .venv/.installed
	$(PYTHON) sim/mutex_overlap.py --cdl $< --out build/mutex_overlap

build/cdl/yamuk__mutex2_1.cdl: build/gds/yamuk__mutex2_1.gds

# the routed block: every cell between kit cells in four orientations, and a pipeline of c2_1
block: library $(SITE_LEF)
	$(YAMUK) block $(CELLS:%=cells/%.toml) --lef-dir build/lef --out build/block
	$(PYTHON) block/run.py --out build/block --cores $(JOBS)

# z3 search figures for every cell of cells/ and for the c2r_1 and c2_8 bench instances
bench-solve: $(YAMUK) .venv/.installed
	$(PYTHON) solve/bench_solve.py

# doc/area.rst from the committed LEF files, naming the run that makes it
# (make area RUN="CI run of .ci/run at COMMIT")
area: $(YAMUK)
	$(YAMUK) area --run "$(RUN)" --out doc/area.rst
