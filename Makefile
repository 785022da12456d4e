# AmeTriplerCells build
PYTHON ?= python3
BUILD := build
PAIR_SIZES := s m l
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard ametripler/*.py ametripler/*/*.py ametripler/templates/*)

PAIR_GDS := $(foreach size,$(PAIR_SIZES),$(BUILD)/gds/hbt_pair_$(size).gds)
DECKS := $(BUILD)/benches/pair.sp

.PHONY: all layouts benches test pytest clean

all: layouts benches
	@echo "make: built $(words $(PAIR_GDS)) layouts with schematics and sidecar records, $(words $(DECKS)) bench decks in $(BUILD)/"

layouts: $(PAIR_GDS)

benches: $(DECKS)

$(BUILD)/gds/hbt_pair_%.gds: $(SOURCES)
	@echo "make: drawing hbt_pair_$*"
	$(PYTHON) -m ametripler.primitives.hbt_pair $* --build $(BUILD)

$(BUILD)/benches/%.sp: benches/%.sp.j2 ametripler/bench.py
	$(PYTHON) -m ametripler.bench $* --out $@

# run every test, then every configuration, and fail if any failed
test: all
	@status=0; \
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
