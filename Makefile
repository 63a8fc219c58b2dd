# epsilon-rail: full-custom SKY130 slices. Generators write build/views/; `make views` copies
# them to the committed layout/ cdl/ lef/ verilog/; `make test` is what CI runs (.ci/run);
# signoff judges. Magic finds the kit through $(PDK_ROOT), which the machine sets. Every target
# that runs Python first makes the set-up (tools/setup.sh: Debian tools where missing, .venv
# with the pinned packages), so `make study` and `make test` work on a fresh clone.

PY := .venv/bin/python
SETUP := .venv/setup.done
export PYTHONPATH := src

CONFIG  := signoff/slices.toml
PENDING := signoff/pending

# The rows of signoff/pending that each unbuilt target stands under, by the start of their key
# (signoff ignores brief: and next: keys).
ROW_column := brief:cell:er_piccolo_col_

.PHONY: setup search views build-views layout block build-block pictures build-pictures test study \
        datasheets extract signoff sim lib column clean

setup: $(SETUP)

$(SETUP): pyproject.toml tools/setup.sh
	bash tools/setup.sh

# Outside CI: settle each slice's width and placement on one budget of CP-SAT work, and record
# them in cells/NAME.toml (CELLS= names some; default: every cell signoff/slices.toml lists).
CELLS ?=
search: $(SETUP)
	$(PY) -m epsilon_rail.search $(CELLS)

# Every view into build/views/ (each layout from its recorded placement, one routing solve),
# then copied to the committed folders.
views: $(SETUP)
	$(PY) -m epsilon_rail.views --commit

build-views: $(SETUP)
	$(PY) -m epsilon_rail.views

# The layouts only (.mag and build/place/NAME.json).
layout: $(SETUP)
	$(PY) -m epsilon_rail.views --place-only

# The routed block (architecture section 9): flow/er_block.v from the library's row cells, then
# OpenROAD (flow/block.tcl) and Magic (flow/merge.tcl) into build/block/; signoff's [routed]
# judges it. make block also copies the netlist to flow/er_block.v.
block: build-views
	$(PY) -m epsilon_rail.block --commit

build-block: build-views
	$(PY) -m epsilon_rail.block

# Every cell's layout picture, build/pictures/NAME.png from build/gds, copied to docs/img/.
pictures: build-views
	$(PY) -m epsilon_rail.picture --commit

build-pictures: build-views
	$(PY) -m epsilon_rail.picture

# The views, the pictures, the routed block, pytest (some tests read the built views, proofs, layouts and
# the block's DEF), then signoff; only PASS or OPEN (all that fails is pending) gets through.
# pytest exits 5 when it collects no tests: make stops on that as on any failure. tee hides
# signoff's exit status, so its verdict is read from its last line.
test: $(SETUP)
	$(MAKE) build-views
	$(MAKE) build-pictures
	$(MAKE) build-block
	$(PY) -m pytest -q
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.out
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	  { echo "make test: signoff's last line is not SIGNOFF PASS or SIGNOFF OPEN" >&2; exit 1; }

# The study (architecture, section 8): the session of each corner on signoff's extraction of
# the built cells and their drivers (make sim), then the figures, the ranking and docs/study.md;
# it ends by listing what is still pending.
sim: build-views
	$(PY) -m epsilon_rail.characterisation.sim

study: sim
	$(PY) -m epsilon_rail.characterisation.study

# A datasheet a library cell, docs/datasheets/NAME.md, from the committed Liberty, the views,
# the pictures and the study's run.
datasheets: study
	$(PY) -m epsilon_rail.characterisation.datasheet

extract: build-views
	signoff extract $(CONFIG)

signoff: build-block
	signoff run $(CONFIG)

# $(1): the target; $(2): what it will build. Prints its pending row and exits 2.
define not_built
	@echo "make $(1): not built yet: $(2)"
	@echo "make $(1): its rows in $(PENDING):"
	@grep '^$(ROW_$(1))' $(PENDING) || \
	  echo "make $(1): no $(ROW_$(1)) row in $(PENDING) either" >&2
	@exit 2
endef

# Outside CI (the plan gives the library 60 minutes): signoff's extraction of every library
# cell, one characterisation session a cell and corner, the Liberty of each corner, then the
# views again, so that the Verilog models take their specify blocks from it (make views).
lib: build-views
	$(PY) -m epsilon_rail.characterisation.characterise
	$(PY) -m epsilon_rail.characterisation.liberty
	$(PY) -m epsilon_rail.views --commit

column:
	$(call not_built,column,the Piccolo S-box columns of four abutted F slices (section 7))

clean:
	rm -rf build
