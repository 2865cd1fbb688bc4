# ==============================================================================
# Makefile  netlists, layouts, benches and tests
# ==============================================================================
PYTHON       ?= .venv/bin/python
JOBS         ?= 2
KIT_KLAYOUT  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIZES        := 1 4 5 41 117

SOURCES      := design/lpf.json $(wildcard coast_sizer/*.py coast_sizer/*/*.py)
ROLES        := gm_cell gm_int
LOADS        := node_load1 node_load2
ARRAYS       := cap_array_a1 cap_array_a2 cap_array_b1 cap_array_b2
NODE_CELLS   := bias $(ARRAYS) $(LOADS)
BLOCK        := lpf_channel lpf_iq
NETLISTS     := $(ROLES:%=build/cells/%.spice) $(SIZES:%=build/cells/gm_cell_n%.spice) $(NODE_CELLS:%=build/cells/%.spice) $(BLOCK:%=build/cells/%.spice)
LAYOUTS      := $(ROLES:%=build/gds/%.gds) $(SIZES:%=build/gds/gm_cell_n%.gds) $(NODE_CELLS:%=build/gds/%.gds)
EXTRACTED    := gm_cell gm_int $(NODE_CELLS)
KLAYOUT_RUN  := KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) klayout -zz

FITS         := build/models/fits.json
SIZED        := build/design/lpf.json
SERIAL       := OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1

.PHONY: all setup build netlists layouts fits size proxy extract characterise round benches test proof proof-size proof-short pending clean

all: build fits size benches

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
BASE_PYTHON ?= python3.11

setup: .venv/installed

.venv/installed: pyproject.toml
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

build: netlists layouts

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

$(NETLISTS): | .venv/installed

build/cells/gm_cell.spice build/cells/gm_int.spice: build/cells/%.spice: $(SOURCES)
	$(PYTHON) -m coast_sizer.cli netlist --cell $* --out $@

build/cells/gm_cell_n%.spice: $(SOURCES)
	$(PYTHON) -m coast_sizer.cli netlist --n $* --name gm_cell_n$* --out $@

$(LOADS:%=build/cells/%.spice) $(ARRAYS:%=build/cells/%.spice) $(BLOCK:%=build/cells/%.spice) build/cells/bias.spice: build/cells/%.spice: $(SOURCES)
	$(PYTHON) -m coast_sizer.cli netlist --cell $* --out $@

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------
layouts: $(LAYOUTS)

build/gds/gm_cell.gds build/gds/gm_int.gds: build/gds/%.gds: layout/gm_cell.py $(SOURCES)
	@mkdir -p $(@D)
	$(KLAYOUT_RUN) -rd out=$@ -rd cell=$* -rd name=$* -r layout/gm_cell.py

build/gds/gm_cell_n%.gds: layout/gm_cell.py $(SOURCES)
	@mkdir -p $(@D)
	$(KLAYOUT_RUN) -rd out=$@ -rd n=$* -rd name=gm_cell_n$* -r layout/gm_cell.py

$(LOADS:%=build/gds/%.gds): build/gds/%.gds: layout/node_load.py $(SOURCES)
	@mkdir -p $(@D)
	$(KLAYOUT_RUN) -rd out=$@ -rd cell=$* -r layout/node_load.py

$(ARRAYS:%=build/gds/%.gds): build/gds/%.gds: layout/cap_array.py $(SOURCES)
	@mkdir -p $(@D)
	$(KLAYOUT_RUN) -rd out=$@ -rd cell=$* -r layout/cap_array.py

build/gds/bias.gds: layout/bias.py cells/bias.spice $(SOURCES)
	@mkdir -p $(@D)
	$(KLAYOUT_RUN) -rd out=$@ -rd cell=bias -r layout/bias.py

# ------------------------------------------------------------------------------
# Compact-model fits
# ------------------------------------------------------------------------------
# The committed models/fits.json, doc/fits.md and fit figures are remade with
# 'coast-sizer fit'; sign-off compares them with this build.
fits: $(FITS)

$(FITS): $(SOURCES) signoff/lpf.limits.toml | .venv/installed
	$(SERIAL) $(PYTHON) -m coast_sizer.cli fit --out build --runs build/fit --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
# The committed design/lpf.json and doc/sizing.md are remade with
# 'coast-sizer size' from the committed fits; sign-off compares them with this
# build, and every netlist and layout is made from the committed design file.
size: $(SIZED)

$(SIZED): models/fits.json models/cells.json signoff/lpf.limits.toml $(wildcard coast_sizer/*.py coast_sizer/*/*.py) | .venv/installed
	$(SERIAL) $(PYTHON) -m coast_sizer.cli size --out build

# The CI-time proxy of the block's HBT count runs outside CI, after a sizing
# that moves N, and its projection goes into the README.
proxy: | .venv/installed
	$(PYTHON) -m coast_sizer.cli proxy --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Extraction, benches and tests
# ------------------------------------------------------------------------------
extract: build
	signoff extract signoff/lpf.toml $(EXTRACTED)

# The committed characterisation must hold for the cells built from the
# committed design file: the build's own fails CI where a figure moves beyond
# its tolerance.
characterise: extract
	$(PYTHON) -m coast_sizer.cli characterise --jobs $(JOBS) --out build/models/cells.json --compare models/cells.json

# One round of the read-back, outside CI: size from the committed
# characterisation, write every netlist, lay out and extract the cells and
# characterise them again into models/cells.json. It fails while a figure
# still moves beyond its tolerance, and is run at most three times, the
# first with SIZE_FLAGS=--fresh where the estimates it replaces moved the
# optimum.
SIZE_FLAGS ?=

round: | .venv/installed
	@mkdir -p build/models
	cp models/cells.json build/models/cells_before.json
	$(SERIAL) $(PYTHON) -m coast_sizer.cli size --out . $(SIZE_FLAGS)
	for cell in $(ROLES) $(NODE_CELLS) $(BLOCK); do \
	    $(PYTHON) -m coast_sizer.cli netlist --cell $$cell --out cells/$$cell.spice || exit 1; \
	done
	$(MAKE) --no-print-directory extract JOBS=$(JOBS)
	$(PYTHON) -m coast_sizer.cli characterise --jobs $(JOBS) --out models/cells.json \
	    --compare build/models/cells_before.json

benches: extract
	$(PYTHON) -m coast_sizer.cli bench gm_cell --jobs $(JOBS) --mismatch tt,ss
	$(PYTHON) -m coast_sizer.cli bench gm_cell --jobs $(JOBS) --mismatch tt,ss \
	    --netlist build/extracted/gm_cell.spice --view extracted
	status=0; for cell in $(NODE_CELLS); do \
	    $(PYTHON) -m coast_sizer.cli bench $$cell --jobs $(JOBS) || status=1; \
	    $(PYTHON) -m coast_sizer.cli bench $$cell --jobs $(JOBS) \
	        --netlist build/extracted/$$cell.spice --view extracted || status=1; \
	done; exit $$status

test: extract fits size characterise
	$(PYTHON) -m pytest -q
	signoff run signoff/lpf.toml -j $(JOBS)
	$(MAKE) --no-print-directory proof JOBS=$(JOBS)

# ------------------------------------------------------------------------------
# Proof of the sizer
# ------------------------------------------------------------------------------
# The proof reads the signoff run just made and simulates what no bench
# prints. Its short form is the worst_corner_swap fault's check: that fault
# sizes its own copy into build/proof/sized and judges the worst corners
# that the copy names.
PROOF_DOC ?= build/doc/proof.md
PROOF_RUN ?= the signoff run of the same make test

proof: | .venv/installed
	$(PYTHON) -m coast_sizer.cli proof --jobs $(JOBS) --doc $(PROOF_DOC) --run "$(PROOF_RUN)"

PROOF_SIZED := build/proof/sized/design/lpf.json

proof-size: | .venv/installed
	$(SERIAL) $(PYTHON) -m coast_sizer.cli size --out build/proof/sized

$(PROOF_SIZED): models/fits.json models/cells.json signoff/lpf.limits.toml $(wildcard coast_sizer/*.py coast_sizer/*/*.py) | .venv/installed
	$(SERIAL) $(PYTHON) -m coast_sizer.cli size --out build/proof/sized

proof-short: $(PROOF_SIZED)
	$(PYTHON) -m coast_sizer.cli --design $(PROOF_SIZED) proof --short --jobs $(JOBS)

pending:
	@echo "signoff/pending, the items not met or not built yet:"
	@cat signoff/pending

clean:
	rm -rf build
