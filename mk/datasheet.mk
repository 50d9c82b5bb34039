# Datasheet runs and plots, outside CI. The wake runs at ss_cold and ff_hot feed the
# datasheet's results table, and the plot draws tt alone.

DATASHEET        := build/datasheet
DATASHEET_DOC    := doc/datasheet
DATASHEET_GM     := 4u 5u 7u 10u 14u 20u 22u
DATASHEET_BW     := 20u
DATASHEET_WAKE   := 5u 10u 20u
DATASHEET_RUNS   := $(foreach corner,$(CORNERS),$(DATASHEET_GM:%=$(DATASHEET)/gm-$(corner)-%.rc)) \
	$(CORNERS:%=$(DATASHEET)/bw-%-$(DATASHEET_BW).rc) \
	$(foreach corner,$(CORNERS),$(DATASHEET_WAKE:%=$(DATASHEET)/wake-$(corner)-%.rc))
DATASHEET_INPUTS := $(CONFIG) signoff/healm.limits.toml build/healm_seq.sp build/layout/healm_core.gds \
	build/healm_seq_cosim.sp build/healm_seq_cosim.vvp build/healm_top_cosim.sp \
	$(wildcard circuits/*.sp) $(wildcard benches/*.sp) scripts/gm.py scripts/bw.py scripts/settle.py
THD_CSV          ?= build/model/thd_sweep.csv

.PHONY: datasheet-runs datasheet-plots pins-runs
datasheet-runs: $(DATASHEET_RUNS)

# The pins bench at the three corners and Gm targets, for the pins' small-signal table
DATASHEET_PINS   := 5u 10u 20u
PINS_RUNS        := $(foreach corner,$(CORNERS),$(DATASHEET_PINS:%=$(DATASHEET)/pins-$(corner)-%.rc))
pins-runs: $(PINS_RUNS)
	cat $(PINS_RUNS:%.rc=%.txt) | grep '^pins '
$(PINS_RUNS): scripts/pins.py

# One run a target, bench-corner-ITUN, so make -j3 keeps three simulations at most. signoff
# sim exits non-zero whenever a row misses, and a gm run off the three targets (4 uA, say)
# always misses one, so the status is kept in the .rc file and the plot script judges each
# run by its own files.
$(DATASHEET)/%.rc: $(DATASHEET_INPUTS)
	mkdir -p $(DATASHEET)
	bench=$(word 1,$(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); itun=$(word 3,$(subst -, ,$*)); \
	/usr/bin/time -f "$* %e s wall, %U s user" -o $(DATASHEET)/$*.time \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --at itun=$$itun -j 1 --samples 0 \
		--out $(DATASHEET)/$* > $(DATASHEET)/$*.txt 2>&1; echo $$? > $@; \
	cat $(DATASHEET)/$*.time

# THD comes from the model's sweep; THD_CSV=FILE plots another file of the same header
datasheet-plots:
	python3 scripts/datasheet_plots.py --runs $(DATASHEET) --out $(DATASHEET_DOC) --corners $(CORNERS) \
		--gm-itun $(DATASHEET_GM) --bw-itun $(DATASHEET_BW) --wake-itun $(DATASHEET_WAKE) --wake-corner tt \
		--thd-csv $(THD_CSV)
