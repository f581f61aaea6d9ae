CONFIG  := signoff/column.toml
CORNER  ?= tt
BUILD   := build
BENCHES := readout gain linearity settling fpn dark noise power stability startup levelshift cmsettle

.PHONY: all build test signoff check read pending clean $(addprefix bench-,$(BENCHES))

all: build

# BUILD
SEQUENCER_SOURCES := rtl/cds_sequencer.sv benches/models/sequencer_cosim.sv
SEQUENCER_MODELS  := $(BUILD)/sequencer/sequencer_cosim.vvp $(BUILD)/sequencer/sequencer_cosim_short.vvp

build: $(SEQUENCER_MODELS)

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
	@start=$$(date +%s); \
	signoff run $(CONFIG); status=$$?; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

# ONE BENCH AT ONE CORNER
$(addprefix bench-,$(BENCHES)): bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

read: bench-readout

clean:
	rm -rf $(BUILD)
