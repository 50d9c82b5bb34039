# Each block's shortest bench at the crossings of the specification's ranges, outside CI

CROSS_CONFIG  := benches/crossings.toml
CROSSINGS     := ss_cold_rc_low ss_hot_rc_low ff_hot_low_vdd ff_hot_low_vdd_rc_high ff_cold_rc_high
CROSS_BENCHES := gm headroom bias_block tune_block
CROSS         := build/crossings
CROSS_RUNS    := $(foreach bench,$(CROSS_BENCHES),$(CROSSINGS:%=$(CROSS)/$(bench)-%.rc))
CROSS_INPUTS  := $(CROSS_CONFIG) $(BLOCK_INPUTS) build/healm_seq.sp $(wildcard benches/*.sp) \
	build/healm_seq_cosim.sp build/healm_seq_cosim.vvp build/healm_top_cosim.sp build/layout/healm_core.gds \
	scripts/gm.py

.PHONY: crossings
crossings: $(CROSS_RUNS)
	python3 scripts/bench_table.py crossings $(CROSS) --config $(CROSS_CONFIG) \
		--corners $(CROSSINGS) > $(CROSS)/summary.md; status=$$?; \
	cat $(CROSS)/summary.md; exit $$status

# The headroom bench reads a device's VDSAT by its schematic name, so it runs on the schematic.
# gm runs the rows' own ITUN values (5, 10 and 20 uA) without mismatch samples. signoff sim
# exits non-zero on a missed row, so its status is kept for the summary and make goes on.
$(CROSS)/%.rc: $(CROSS_INPUTS)
	mkdir -p $(CROSS)
	bench=$(firstword $(subst -, ,$*)); corner=$(lastword $(subst -, ,$*)); \
	flags=; [ $$bench = headroom ] && flags=--schematic; \
	$(SIGNOFF) sim $(CROSS_CONFIG) $$bench --corner $$corner -j 1 --samples 0 $$flags \
		--out $(CROSS)/$* > $(CROSS)/$*.txt; echo $$? > $@; head -1 $(CROSS)/$*.txt
