CONFIG  := signoff/column.toml
CONFIGS := signoff/core.toml signoff/column.toml
CORNER  ?= tt
CORNERS := tt ss_hot ss_cold ff_cold
BUILD   := build

# The kit's default place on these machines, as signoff assumes it too
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# PYTHON
# Every target runs the project's Python from a virtual environment of its own under build/, because
# the system python3 of these machines refuses pip outside one. signoff inherits this PATH, so the
# measures that its benches call run there too.
VENV := $(abspath $(BUILD))/venv
export PATH := $(VENV)/bin:$(PATH)

BENCHES := readout gain linearity settling fpn dark overexposure psrr noise power stability startup levelshift cmsettle model sequencer flow

.PHONY: all build venv layout test signoff check read pending crossings clean plots fpn-reltol fpn-seeds iref-range $(addprefix bench-,$(BENCHES))

all: build

# BUILD
SEQUENCER_SOURCES := rtl/cds_sequencer.sv benches/models/sequencer_cosim.sv
SEQUENCER_MODELS  := $(BUILD)/sequencer/sequencer_cosim.vvp $(BUILD)/sequencer/sequencer_cosim_short.vvp

build: venv $(SEQUENCER_MODELS) layout

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q -r requirements.txt
	touch $@

comma := ,

# KIT
# Every target but clean and pending simulates or draws on the kit.
ifneq ($(filter-out clean pending,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2),)
$(error no IHP SG13G2 kit at $(PDK_ROOT)/ihp-sg13g2: set PDK_ROOT to the folder that holds it)
endif
endif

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
	@test -s $(BUILD)/layout/core_array.gds || { echo "Magic wrote no $(BUILD)/layout/core_array.gds" >&2; exit 1; }

$(BUILD)/sequencer/sequencer_cosim.vvp:       HOLD := 82
$(BUILD)/sequencer/sequencer_cosim_short.vvp: HOLD := 20

$(SEQUENCER_MODELS): $(BUILD)/sequencer/%.vvp: $(SEQUENCER_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -P sequencer_cosim.HOLD=$(HOLD) -s sequencer_cosim -o $@ $^

# TESTS
test: build
	python3 -m pytest -q tests

# SIGN-OFF
# The two configurations run side by side, each into a log of its own that is printed whole
# once both have ended, so that neither waits for the other's cores.
signoff: build
	@start=$$(date +%s); pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( begin=$$(date +%s); signoff run $$config > $(BUILD)/signoff-$$name.log 2>&1; status=$$?; \
		  echo "signoff run $$config wall time: $$(( $$(date +%s) - begin )) s" >> $(BUILD)/signoff-$$name.log; \
		  exit $$status ) & \
		pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/signoff-$$(basename $$config .toml).log; done; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# FPN OVER THE SEEDS
# The fpn bench's figures of every seed of the last sign-off run, taken together
fpn-seeds: venv
	python3 -m measure.fpn_seeds $(BUILD)/signoff/column --samples 8

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff fpn-seeds pending

# ONE BENCH AT ONE CORNER
# signoff empties the bench's run folder before it reads the corner, so a mistyped corner is
# refused here, before anything is built or run.
ifneq ($(filter bench-% read,$(MAKECMDGOALS)),)
unknown_corners := $(filter-out $(CORNERS),$(subst $(comma), ,$(CORNER)))
ifneq ($(unknown_corners),)
$(error unknown corner '$(unknown_corners)': CORNER takes $(CORNERS), with commas between them)
endif
endif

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

doc/timing.png: doc/timing.py benches/sequencer_trace.sv rtl/cds_sequencer.sv venv
	python3 doc/timing.py --out $@

doc/core.png: layout/core_png.py $(LAYOUT)
	klayout -zz -r layout/core_png.py

plots: venv
	python3 doc/plots.py --run $(BUILD)/signoff/column --out doc --name "$(RUN_NAME)"

# RUNS AGAIN BY HAND
# A signoff run folder's deck, cells, co-simulation images and .spiceinit are copied to $$run, and
# ngspice runs the deck there once the recipe has changed it.
copy_run = rm -rf $$run; mkdir -p $$run; cp $$deck/run.sp $$deck/cells.spice $$deck/cosim* $(1)/spice/.spiceinit $$run/
start_run = (cd $$run && ngspice -b run.sp > run.log 2>&1)

# FPN AT TIGHTER TOLERANCES
# Outside CI: one seed of the fpn bench at the sign-off reltol of 1e-4 and again at 1e-5 and 1e-6.
# The deck is the one that signoff configured for the last fpn run in FPN_RUN, with only its seed
# and reltol changed, so a run of the fpn bench (make bench-fpn, or make signoff) must come first.
FPN_SEED ?= 6
FPN_RUN  ?= $(BUILD)/signoff/column
RELTOLS  := 1e-4 1e-5 1e-6

fpn-reltol: venv
	@deck=$$(ls -d $(FPN_RUN)/spec/fpn/tt_sample_* 2>/dev/null | head -1); \
	test -n "$$deck" || { echo "no fpn run under $(FPN_RUN): run make bench-fpn first" >&2; exit 1; }; \
	for reltol in $(RELTOLS); do \
		run=$(BUILD)/fpn-reltol/seed$(FPN_SEED)_$$reltol; \
		$(call copy_run,$(FPN_RUN)); \
		sed -i -E 's/^\.option seed=[0-9]+ (.*)reltol=[^ ]+/.option seed=$(FPN_SEED) \1reltol='$$reltol'/' $$run/run.sp; \
		grep -q "^\.option seed=$(FPN_SEED) .*reltol=$$reltol" $$run/run.sp || { echo "$$run/run.sp: seed or reltol not set" >&2; exit 1; }; \
		echo "seed $(FPN_SEED) at reltol $$reltol in $$run"; \
		$(start_run) & \
	done; \
	wait; \
	for reltol in $(RELTOLS); do \
		run=$(BUILD)/fpn-reltol/seed$(FPN_SEED)_$$reltol; \
		echo "reltol $$reltol:"; \
		python3 -m measure.fpn $$run/fpn.txt --gain 1 --rows 15 --skip 2 --last 6 --planted 3:100e-6,5:-100e-6 --conventional 9:12 || exit 1; \
	done

# BIAS REFERENCE RANGE
# Outside CI: the readout bench's deck from the last readout run at tt, run again with the
# reference current at each of IREFS, read by the same measure as the sign-off row.
IREF_RUN ?= $(BUILD)/signoff/column
IREFS    := 0.25u 0.35u 0.5u 0.7u 1u

iref-range: venv
	@deck=$(IREF_RUN)/spec/readout/tt; \
	test -f $$deck/run.sp || { echo "no readout run at tt under $(IREF_RUN): run make read first" >&2; exit 1; }; \
	for iref in $(IREFS); do \
		run=$(BUILD)/iref-range/$$iref; \
		$(call copy_run,$(IREF_RUN)); \
		sed -i -E 's/^iref VDDH IREF 0\.5u$$/iref VDDH IREF '$$iref'/' $$run/run.sp; \
		grep -q "^iref VDDH IREF $$iref$$" $$run/run.sp || { echo "$$run/run.sp: reference current not set" >&2; exit 1; }; \
		echo "IREF $$iref in $$run"; \
		$(start_run) & \
	done; \
	wait; \
	for iref in $(IREFS); do \
		echo "IREF $$iref:"; \
		python3 -m measure.readout $(BUILD)/iref-range/$$iref/readout.txt --gains 1,4,1,4,1 --fs 1:0.6,4:0.25 --rows 5 --skip 2 || exit 1; \
	done
