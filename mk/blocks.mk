# Block benches of healm_bias and healm_tune at the locked corners, outside CI

BLOCK_CONFIG  := benches/blocks.toml
BLOCK_BENCHES := bias_block tune_block
BLOCKS        := build/blocks
BLOCK_RUNS    := $(foreach bench,$(BLOCK_BENCHES),$(CORNERS:%=$(BLOCKS)/$(bench)-%.rc))
BLOCK_INPUTS  := $(BLOCK_CONFIG) $(CONFIG) signoff/healm.limits.toml $(wildcard circuits/*.sp) \
	$(wildcard tests/blocks/*.sp)

.PHONY: blocks
blocks: $(BLOCK_RUNS)
	python3 scripts/bench_table.py blocks $(BLOCKS) --config $(BLOCK_CONFIG) \
		--corners $(CORNERS) --benches $(BLOCK_BENCHES) > $(BLOCKS)/summary.md
	cat $(BLOCKS)/summary.md

# One ngspice process a run, so make -j3 keeps three simulations at most
$(BLOCKS)/%.rc: $(BLOCK_INPUTS)
	mkdir -p $(BLOCKS)
	bench=$(firstword $(subst -, ,$*)); corner=$(lastword $(subst -, ,$*)); \
	$(SIGNOFF) sim $(BLOCK_CONFIG) $$bench --corner $$corner -j 1 --samples 0 \
		--out $(BLOCKS)/$* > $(BLOCKS)/$*.txt; status=$$?; head -1 $(BLOCKS)/$*.txt; \
	test $$status -eq 0 || { cat $(BLOCKS)/$*.txt; exit 1; }; echo $$status > $@
