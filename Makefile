# sc12t build

# Debian's python3, which the route record names; lclayout's routes follow the interpreter
PYTHON_BASE := /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
TIME := /usr/bin/time -f "time: %C: %e s wall, %U s user, %S s system"

CELLS := inv_1 xor2_1 mux2_1 tap_1 fill_1 fill_2 dlxtp_1 dfxtp_1 razor_dfxtp_1

# Cells that the cell_compare bench sets beside their kit cells: those with logic, latches, flip-flops and the
# Razor register, whose kit side is its schematic on the kit cells of its leaf cells
COMPARED := $(shell awk '/^\[/ { if (name != "" && compared) print name; name = substr($$0, 2, length($$0) - 2); compared = 1 } \
	/^role *=/ { compared = ($$0 ~ /"(latch|flip-flop|razor)"/) } END { if (name != "" && compared) print name }' cells/library.toml)
COMPARE_CELLS := $(filter $(COMPARED),$(CELLS))
KIT_NETLISTS := $(shell awk '/^\[/ { if (kit != "" && compared) print "build/extracted/" kit ".spice"; kit = ""; compared = 1 } \
	/^role *=/ { compared = ($$0 ~ /"(latch|flip-flop|razor)"/) } /^kit *=/ { kit = $$3; gsub(/"/, "", kit) } \
	END { if (kit != "" && compared) print "build/extracted/" kit ".spice" }' cells/library.toml)

GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef) build/lef/sc12t_site.lef
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/cells.limits.toml)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
BUILT_LIB := $(CORNERS:%=build/lib/sc12t__%.lib)
BUILT_VERILOG := $(CELLS:%=build/verilog/%.v)
CHARZ_SOURCES := tech/charz.toml cells/library.toml signoff/cells.limits.toml $(wildcard sc12t/charz/*.py)
LAYOUT_SOURCES := tech/template.toml tech/sky130_rules.toml tech/lclayout_sky130.py sc12t/template.py \
	$(filter-out sc12t/layout/tile.py,$(wildcard sc12t/layout/*.py))

# Cells that `make routes` tries again, and how many lclayout runs it starts at once
ROUTE_CELLS ?= $(filter-out $(TILED),$(CELLS))
JOBS ?= 2

# ngspice runs that the characteriser starts at once, each on one thread
CHARZ_JOBS ?= $(shell nproc)

.PHONY: all test venv cells tiled routes lef charz lib compare results unit signoff edges pending clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cells charz compare signoff

test: unit cells charz compare signoff

# Python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(TIME) $(PYTHON_BASE) -m venv $(VENV)
	$(TIME) $(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Cell layouts and LEF, by the routes of the route record
cells: $(GDS) $(BUILT_LEF) doc/layout_routes.rst

build/gds/%.gds: cells/%.cdl cells/routes.toml $$(wildcard cells/$$*.py cells/placement/$$*.json) $(LAYOUT_SOURCES) | venv
	@mkdir -p build/gds
	$(TIME) $(PY) -m sc12t.layout.build $* --gds $@

build/lef/%.lef: build/gds/%.gds cells/%.cdl sc12t/lef.py | venv
	@mkdir -p build/lef
	$(TIME) $(PY) -m sc12t.lef --gds $< --cell $* --cdl cells/$*.cdl --out $@

build/lef/sc12t_site.lef: tech/template.toml sc12t/lef.py | venv
	@mkdir -p build/lef
	$(TIME) $(PY) -m sc12t.lef --site --out $@

# Tiled cells, wired between finished leaf cells on the kept met1 tracks by cells/NAME.toml
TILED := razor_dfxtp_1
tile_leaves = $(shell sed -n 's/^cell *= *"\([^"]*\)".*/\1/p' cells/$(1).toml)

$(TILED:%=build/gds/%.gds): build/gds/%.gds: cells/%.toml cells/%.cdl sc12t/layout/tile.py $(LAYOUT_SOURCES) \
		$$(addprefix build/gds/,$$(addsuffix .gds,$$(call tile_leaves,$$*))) | venv
	@mkdir -p build/gds
	$(TIME) $(PY) -m sc12t.layout.tile cells/$*.toml --gds $@

# Its LVS and extraction read the leaf cells' schematics too
$(TILED:%=build/extracted/%.spice): build/extracted/%.spice: $$(addprefix cells/,$$(addsuffix .cdl,$$(call tile_leaves,$$*)))

tiled: $(TILED:%=build/gds/%.gds) $(TILED:%=build/lef/%.lef)

doc/layout_routes.rst: cells/routes.toml cells/library.toml sc12t/layout/routes.py $(GDS) | venv
	$(TIME) $(PY) -m sc12t.layout.routes cells/routes.toml --out $@

# Try the layout routes again and write the route record, outside CI
routes: | venv
	$(TIME) $(PY) -m sc12t.layout.record $(ROUTE_CELLS) --jobs $(JOBS)

# Copy the rebuilt LEF over the committed views
lef: $(BUILT_LEF)
	cp $(BUILT_LEF) lef/

# Extracted netlists, Liberty at each corner and Verilog models
charz: $(BUILT_LIB) $(BUILT_VERILOG)

build/extracted/%.spice: build/gds/%.gds cells/%.cdl signoff/cells.toml
	$(TIME) signoff extract signoff/cells.toml $*

$(BUILT_LIB) $(BUILT_VERILOG) &: $(EXTRACTED) $(BUILT_LEF) $(CHARZ_SOURCES) | venv
	$(TIME) $(PY) -m sc12t.charz $(CELLS) --jobs $(CHARZ_JOBS)

# Copy the rebuilt Liberty and Verilog over the committed views
lib: $(BUILT_LIB) $(BUILT_VERILOG)
	cp $(BUILT_LIB) lib/
	cp $(BUILT_VERILOG) verilog/

# The cell_compare bench, held to the committed results
compare: build/compare/cell_compare.json

build/extracted/sky130_fd_sc_hd__%.spice: signoff/cells.toml
	$(TIME) signoff extract signoff/cells.toml sky130_fd_sc_hd__$*

COMPARE_INPUTS := $(COMPARE_CELLS:%=build/extracted/%.spice) $(COMPARE_CELLS:%=cells/%.cdl) $(KIT_NETLISTS) $(BUILT_LEF) \
	$(BUILT_LIB) sc12t/compare.py

build/compare/cell_compare.json: $(COMPARE_INPUTS) doc/cell_compare.json | venv
	$(TIME) $(PY) -m sc12t.compare $(COMPARE_CELLS) --jobs $(CHARZ_JOBS) --against doc/cell_compare.json

# Run the bench again and write the results page and the datasheets from it and the committed views
results: $(COMPARE_INPUTS) | venv
	$(TIME) $(PY) -m sc12t.compare $(COMPARE_CELLS) --jobs $(CHARZ_JOBS) --out doc/cell_compare.json
	$(TIME) $(PY) -m sc12t.compare --render doc/cell_compare.json --rst doc/results.rst
	$(TIME) $(PY) -m sc12t.datasheet $(CELLS) --out doc/datasheets

# Unit tests, some of which read the finished layouts
unit: venv $(GDS)
	$(TIME) $(PY) -m pytest tests -v --durations=6

# Sign-off
signoff: cells charz
	$(TIME) signoff run signoff/cells.toml
	@$(MAKE) --no-print-directory edges pending

# The Razor window's edges at each corner, from the sign-off's razor_edges bench
EDGE_ROWS := window main_latest shadow_latest main_past_setup shadow_past_setup main_bracketed shadow_bracketed t_d period

edges:
	@echo "razor_edges at each corner (row, corner, value, unit):"
	@grep -E "^($(subst $(eval) ,|,$(EDGE_ROWS)))," build/signoff/cells/spec/values.csv | cut -d, -f1-4 | sed 's/^/  /' | grep .

pending:
	@echo "signoff/pending:"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

clean:
	rm -rf build
