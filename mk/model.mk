# Real-number model: its parameters at one corner, and the THD sweep that only the model carries

MODEL_CORNER ?= tt
MODEL_SIM    := build/model/sim_$(MODEL_CORNER)
MODEL_PARAMS := $(MODEL_SIM)/spec/model/$(MODEL_CORNER)/healm_gm.params

.PHONY: model-params thd-sweep

# The model bench at one corner: block runs, fit, model and whole-circuit reference
$(MODEL_PARAMS): model/healm_gm.sv scripts/model_bench.py scripts/model_fit.py $(wildcard benches/model/*.sp) | sim-inputs
	mkdir -p build/model
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER) --out $(MODEL_SIM) | tee build/model/model_$(MODEL_CORNER).txt
	test -s $@

# The typical corner's parameters are committed for the logic testbench
model-params: $(MODEL_PARAMS)
	cp $(MODEL_PARAMS) model/healm_gm_$(MODEL_CORNER).params

thd-sweep: $(MODEL_PARAMS) scripts/model_thd_sweep.py model/tb_thd.sv
	python3 scripts/model_thd_sweep.py $(MODEL_PARAMS) build/model/thd_sweep.csv
