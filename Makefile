# AmeTriplerCells build
PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard ametripler/*.py ametripler/*/*.py ametripler/templates/*)

# every cell of the library, as the generators list it
LIBRARY := $(shell $(PYTHON) -m ametripler.draw --list)
ifeq ($(strip $(LIBRARY)),)
$(error the library list is empty; run '$(PYTHON) -m ametripler.draw --list' to see why)
endif
LIBRARY_GDS := $(LIBRARY:%=$(BUILD)/gds/%.gds)
DECKS := $(BUILD)/benches/pair.sp $(BUILD)/benches/mirror.sp
BLOCKS := $(BUILD)/spice/tripler.spice
GEOMETRY := $(PYTHON) -m ametripler.geometry --build $(BUILD) $(LIBRARY)

.PHONY: all layouts blocks benches models check-models pex geometry test pytest clean

all: check-models layouts blocks benches pex
	@echo "make: built $(words $(LIBRARY_GDS)) layouts with schematics and sidecar records, $(words $(BLOCKS)) block schematics, $(words $(DECKS)) bench decks in $(BUILD)/"

layouts: $(LIBRARY_GDS)

blocks: $(BLOCKS)

benches: $(DECKS)

# inductor model, generated from ametripler/model and committed
models:
	$(PYTHON) -m ametripler.model.inductor

check-models:
	$(PYTHON) -m ametripler.model.inductor --check

# draw the whole library in one KLayout run
$(LIBRARY_GDS) &: $(SOURCES)
	@echo "make: drawing $(LIBRARY)"
	$(PYTHON) -m ametripler.draw --build $(BUILD) $(LIBRARY)

# tripler schematic and record, from its parameter file
$(BUILD)/spice/tripler.spice: ametripler/blocks/tripler.toml $(SOURCES)
	$(PYTHON) -m ametripler.blocks.tripler --build $(BUILD)

# extract every cell that holds a kit inductor, which Magic cannot extract alone
pex: $(BUILD)/pex/library.stamp

$(BUILD)/pex/library.stamp: $(LIBRARY_GDS)
	$(PYTHON) -m ametripler.pex --library --build $(BUILD)
	@touch $@

$(BUILD)/benches/%.sp: benches/%.sp.j2 ametripler/bench.py
	$(PYTHON) -m ametripler.bench $* --out $@

# the mirror deck takes its cells and ratios from the generator
$(BUILD)/benches/mirror.sp: ametripler/primitives/mos_mirror.py

# check the guard rings, shields and pairs that each cell's record lists
geometry: $(LIBRARY_GDS)
	$(GEOMETRY)

# run the geometry check, every test, then every configuration, and fail if any failed
test: all
	@status=0; \
	echo "make: running the geometry check"; \
	$(GEOMETRY) || status=1; \
	echo "make: running pytest"; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		started=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "make: signoff run $$config took $$(( $$(date +%s) - started )) s"; \
	done; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
