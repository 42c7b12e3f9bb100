# BOSK: build the library and sign it off (make), or build the core and run the tests (make test)

CELLS := TINV_X1 MUX2_X1 DLAT_C2MOS_X1 DFF_TGMS_X1 EBUF_X8
PYTHON_EXE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KLAYOUT ?= klayout
JOBS ?= $(shell nproc)
# A drawing that runs this long is taken as a hang. The slowest cell draws in seconds, so this is a guard and no
# measurement. KLayout ignores SIGTERM while the core runs, so the guard sends SIGKILL a little later.
DRAW_GUARD_SECONDS ?= 300
DRAW_GUARD_KILL_SECONDS ?= 10

GDS_DIR ?= build/gds
GDS := $(CELLS:%=$(GDS_DIR)/%.gds)
CORE := build/core/libbosk.so
CORE_SOURCES := $(wildcard core/src/*.cpp core/src/*.hpp core/src/*.inc core/include/bosk/*.h) core/CMakeLists.txt

# a drawing cut off by the guard leaves no GDS behind
.DELETE_ON_ERROR:

# cells that char characterises
CHAR_CELLS := $(CELLS)
EXTRACTED := $(CHAR_CELLS:%=build/extracted/%.spice)
LIB_TYP := build/lib/bosk_typ_1p20V_25C.lib
LIB_SLOW := build/lib/bosk_slow_1p08V_125C.lib
CHAR_SOURCES := $(wildcard char/*.py) signoff/bosk.limits.toml build/lef/bosk.lef
VERILOG := build/verilog/bosk.v

.PHONY: all core cells lef libs verilog views tdq-table signoff test test-slow test-rest test-router test-grid-full venv clean

all: signoff

core: $(CORE)

$(CORE): $(CORE_SOURCES)
	cmake -S core -B build/core -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/core -j $(JOBS)

cells: $(GDS)

# the recipe path repeats the stem, which a plain pattern rule substitutes only once
.SECONDEXPANSION:
$(GDS_DIR)/%.gds: cells/$$*/$$*.py $(CORE) $(wildcard pcells/python/bosk/*.py) templates/single.json templates/double.json tools/draw_cell.py
	@mkdir -p $(GDS_DIR)
	timeout --kill-after=$(DRAW_GUARD_KILL_SECONDS) $(DRAW_GUARD_SECONDS) $(KLAYOUT) -zz -rd cell=$* -rd out=$@ -r tools/draw_cell.py || \
		{ status=$$?; [ $$status -ne 124 ] && [ $$status -ne 137 ] || echo "drawing $* did not end within $(DRAW_GUARD_SECONDS) s"; exit $$status; }

lef: build/lef/bosk.lef build/lef/bosk_sites.lef

build/lef/bosk.lef build/lef/bosk_sites.lef &: $(GDS) $(CELLS:%=cells/%/pins.json) tools/write_lef.py
	@mkdir -p build/lef
	$(PYTHON_EXE) tools/write_lef.py $(GDS:%=--gds %) $(CELLS:%=--pins cells/%/pins.json) --out build/lef/bosk.lef --sites-out build/lef/bosk_sites.lef

# The extracted netlists are those that the arcs check simulates again
$(EXTRACTED) &: $(CHAR_CELLS:%=$(GDS_DIR)/%.gds) $(foreach c,$(CHAR_CELLS),cells/$(c)/$(c).cdl) signoff/bosk.toml
	signoff extract signoff/bosk.toml $(CHAR_CELLS)

libs: $(LIB_TYP) $(LIB_SLOW)

$(LIB_TYP): $(EXTRACTED) $(CHAR_SOURCES)
	python3 -m char --corner tt --out $@ --cells $(CHAR_CELLS)

$(LIB_SLOW): $(EXTRACTED) $(CHAR_SOURCES)
	python3 -m char --corner ss --out $@ --cells $(CHAR_CELLS)

# Verilog takes its path delays from the committed typical Liberty, so that it does not move with the last digit of
# a rebuilt figure
verilog: $(VERILOG)

$(VERILOG): lib/bosk_typ_1p20V_25C.lib $(foreach c,$(CELLS),cells/$(c)/$(c).v) tools/write_verilog.py char/liberty_read.py
	python3 tools/write_verilog.py --liberty lib/bosk_typ_1p20V_25C.lib --out $@ $(CELLS)

# Copy the built views over the committed ones after a change that moves them
views: lef libs verilog tdq-table
	cp build/lef/bosk.lef lef/bosk.lef
	cp build/lef/bosk_sites.lef lef/bosk_sites.lef
	mkdir -p lib verilog
	cp $(LIB_TYP) $(LIB_SLOW) $(LIB_TYP:.lib=.json) $(LIB_SLOW:.lib=.json) lib/
	cp $(VERILOG) verilog/bosk.v

# The typical tD-Q sweep of the tdq bench, for the datasheets. signoff sim exits non-zero while rows of cells that
# are not built yet stand unmeasured, so the run is judged by the table, which the post script writes only from a
# complete sweep.
TDQ_RUN := build/tdq/spec/tdq/tt
tdq-table: lef
	rm -rf build/tdq
	-signoff sim signoff/bosk.toml tdq --corner tt -j 2 --out build/tdq
	@test -f $(TDQ_RUN)/tdq.csv || { echo "the tdq bench wrote no table; see $(TDQ_RUN)/post.log"; exit 1; }
	{ echo "# written by make views: signoff sim signoff/bosk.toml tdq --corner tt, with the table of benches/tdq/tdq.py"; \
		cat $(TDQ_RUN)/tdq.csv; } > lib/tdq_typ_1p20V_25C.csv

signoff: cells lef libs verilog
	signoff run signoff/bosk.toml

$(PY):
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "PYTHON_EXE=$(PYTHON_EXE) cannot import klayout.db"; exit 1; }
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet pytest

venv: $(PY)

# The enable bench's tests simulate the drawn EBUF_X8, and the cross-checks of char the extracted cells, so the
# layouts and the extraction come first. The benches' runs and the block's routing take a third of pytest's time on
# one core each, so they run in a pytest process of their own beside the others. The variant grid runs alone after
# both, because it draws on two workers of its own and each point must answer within its guard time.
SLOW_TESTS := tests/test_tdq_bench.py tests/test_ebuf_enable.py tests/test_block_routing.py
GRID_TESTS := tests/test_variant_grid.py

test: $(CORE) $(PY) $(GDS) $(EXTRACTED)
	$(MAKE) --no-print-directory -j 2 --output-sync=target test-slow test-rest
	$(PY) -m pytest -q $(GRID_TESTS)

test-slow:
	$(PY) -m pytest -q $(SLOW_TESTS)

test-rest:
	$(PY) -m pytest -q tests $(SLOW_TESTS:%=--ignore=%) $(GRID_TESTS:%=--ignore=%)

# The router's legality tests alone, for the shared-node fault
test-router: $(CORE) $(PY)
	$(PY) -m pytest -q tests/test_router.py

# Every point of the PCell variant grid, where make test runs a subset
test-grid-full: $(CORE) $(PY)
	BOSK_GRID=full $(PY) -m pytest -q tests/test_variant_grid.py

clean:
	rm -rf build
