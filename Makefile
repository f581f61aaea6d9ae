CONFIG  := signoff/column.toml
CONFIGS := signoff/core.toml signoff/column.toml
CORNER  ?= tt
BUILD   := build
BENCHES := readout gain linearity settling fpn dark noise power stability startup levelshift cmsettle model sequencer flow

.PHONY: all build layout test signoff check read pending crossings clean plots $(addprefix bench-,$(BENCHES))

all: build

# BUILD
SEQUENCER_SOURCES := rtl/cds_sequencer.sv benches/models/sequencer_cosim.sv
SEQUENCER_MODELS  := $(BUILD)/sequencer/sequencer_cosim.vvp $(BUILD)/sequencer/sequencer_cosim_short.vvp

build: $(SEQUENCER_MODELS) layout

# LAYOUT
# Magic draws the core from the kit's device generators; the GDS is never committed.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT  := $(BUILD)/layout/core.gds

layout: $(LAYOUT)

$(LAYOUT): layout/core.tcl
	@test -f $(MAGICRC) || { echo "no Magic setup for the kit at $(MAGICRC)" >&2; exit 1; }
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(BUILD)/magic.log 2>&1 || { tail -5 $(BUILD)/magic.log >&2; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@" >&2; exit 1; }

$(BUILD)/sequencer/sequencer_cosim.vvp:       HOLD := 82
$(BUILD)/sequencer/sequencer_cosim_short.vvp: HOLD := 20

$(SEQUENCER_MODELS): $(BUILD)/sequencer/%.vvp: $(SEQUENCER_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -P sequencer_cosim.HOLD=$(HOLD) -s sequencer_cosim -o $@ $^

# TESTS
test: build
	python3 -m pytest -q tests

# SIGN-OFF
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "signoff run $$config wall time: $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

# ONE BENCH AT ONE CORNER
$(addprefix bench-,$(BENCHES)): bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

read: bench-readout

# CROSSINGS
# The short block benches on the extracted core at the crossings of the specification's ranges,
# run by hand and recorded in the design notes.
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs

crossings: build
	signoff sim benches/crossings.toml stability cmsettle levelshift noise gain --corner $(CROSSINGS) --out $(BUILD)/signoff/crossings

clean:
	rm -rf $(BUILD)

# PLOTS
# The committed pictures are made here, never by hand. The datasheet's curves come from the
# column's last sign-off run, which RUN_NAME names in each footnote.
RUN_NAME ?= $(BUILD)/signoff/column

doc/core.png: layout/core_png.py $(LAYOUT)
	klayout -zz -r layout/core_png.py

plots:
	python3 doc/plots.py --run $(BUILD)/signoff/column --out doc --name "$(RUN_NAME)"
