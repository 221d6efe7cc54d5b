PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNERS ?= tt ss ff
# The package variant of the path study runs at tt alone unless the corners are named, because three corners
# do not fit CI's time.
PACKAGE_CORNERS ?= $(if $(filter file,$(origin CORNERS)),tt,$(CORNERS))
CELLS ?= sg13g2_nand3_1 sg13g2_a21oi_2 sg13g2_xor2_1 sg13g2_mux2_1 sg13g2_nor4_2 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1
CHARACTERISE ?= $(CELLS)
JOBS ?= $(shell nproc)
DESIGN ?= designs/csp.v
TOP ?= csp
SDC ?= designs/csp.sdc
BUILD := build
COMPRESS = $(PYTHON) -m halo_rail.compress --char $(BUILD)/char --wave $(BUILD)/wave --out $(BUILD)/pwl --pending signoff/pending

.PHONY: all lib characterise liberty pwl study test pytest built signoff clean

all: lib
	$(MAKE) study

$(VENV)/done: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# LIBRARY
lib: characterise
	$(MAKE) liberty

characterise: $(VENV)/done
	@for corner in $(CORNERS); do \
	  set -e; \
	  $(PYTHON) -m halo_rail.kit --corner $$corner --out $(BUILD)/kit; \
	  $(PYTHON) -m halo_rail.arcs --corner $$corner --kit $(BUILD)/kit --out $(BUILD)/arcs; \
	  $(PYTHON) -m halo_rail.characterise --corner $$corner --cells $(CHARACTERISE) --jobs $(JOBS) --kit $(BUILD)/kit --arcs $(BUILD)/arcs --out $(BUILD); \
	  $(COMPRESS) --corner $$corner --cells $(CHARACTERISE); \
	  $(PYTHON) -m halo_rail.rail --corner $$corner --cells $(CHARACTERISE) --kit $(BUILD)/kit --out $(BUILD)/rail --jobs $(JOBS); \
	  $(PYTHON) -m halo_rail.supply --corner $$corner --cells $(CHARACTERISE) --kit $(BUILD)/kit --arcs $(BUILD)/arcs \
	    --char $(BUILD)/char --wave $(BUILD)/wave --out $(BUILD)/supply --jobs $(JOBS); \
	done

# Rewrites the Liberty files from the measurements in build/char, without ngspice.
liberty: $(VENV)/done
	@for corner in $(CORNERS); do \
	  set -e; \
	  $(PYTHON) -m halo_rail.liberty --corner $$corner --cells $(CELLS) --kit $(BUILD)/kit --arcs $(BUILD)/arcs --char $(BUILD)/char --out $(BUILD)/lib; \
	  $(PYTHON) -m halo_rail.liberty --corner $$corner --merge $(foreach cell,$(CELLS),$(BUILD)/lib/$$corner/$(cell).lib) --output $(BUILD)/lib/$$corner/halo_rail_$$corner.lib; \
	done

# Rewrites the PWL libraries from the waveforms in build/wave, without ngspice.
pwl: $(VENV)/done
	@for corner in $(CORNERS); do \
	  set -e; \
	  $(COMPRESS) --corner $$corner --cells $(CELLS); \
	done

# PATH STUDY
# Yosys maps the design with every corner's library, the tt netlist is timed at every corner, and the ten
# worst paths of each corner are rerun in ngspice at ideal supplies, and at PACKAGE_CORNERS behind 2 nH.
study: $(VENV)/done
	$(PYTHON) -m halo_rail.map --design $(DESIGN) --top $(TOP) --lib $(BUILD)/lib --corners $(CORNERS) --out $(BUILD)/map
	$(PYTHON) -m halo_rail.time --corners $(CORNERS) --lib $(BUILD)/lib --arcs $(BUILD)/arcs \
	  --netlist $(BUILD)/map/tt/$(TOP).v --sdc $(SDC) --top $(TOP) --out $(BUILD)/time
	$(PYTHON) -m halo_rail.rerun --corners $(CORNERS) --time $(BUILD)/time --lib $(BUILD)/lib --pwl $(BUILD)/pwl \
	  --arcs $(BUILD)/arcs --cache $(BUILD)/cache/paths --out $(BUILD)/rerun --jobs $(JOBS) \
	  --package-corners $(filter $(PACKAGE_CORNERS),$(CORNERS))
	$(if $(filter tt,$(CORNERS)),$(PYTHON) -m halo_rail.reference --corner tt --time $(BUILD)/time --lib $(BUILD)/lib \
	  --rerun $(BUILD)/rerun --run $(BUILD)/reference_run --jobs $(JOBS))

# CHECKS
pytest: $(VENV)/done
	$(PYTHON) -m pytest -q tests --ignore=tests/built

# Checks of the built library that signoff does not make.
built: lib
	$(MAKE) study
	HALO_RAIL_BUILD=$(BUILD) $(PYTHON) -m pytest -q tests/built

signoff: built
	$(PYTHON) -m halo_rail.corners
	signoff run signoff/halo-rail.toml

test: pytest
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
