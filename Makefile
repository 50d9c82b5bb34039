# Healm build, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/healm.toml
CORNERS := tt ss_cold ff_hot

.PHONY: all test demo signoff clean
all: seq

include $(sort $(wildcard mk/*.mk))

# Unit tests of the scripts and the sequencer
test: test-scripts test-logic

# Whole-circuit wake-up and Gm at the typical corner
demo: sim-inputs
	$(SIGNOFF) sim $(CONFIG) func --corner tt

signoff: sim-inputs
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# CPU time of every bench at tt without mismatch samples, and the time points of its decks
# (figures for doc/cpu.rst); make -j runs them together. The time points come from a second
# run of each deck (scripts/timepoints.py), after the timed one.
BENCHES := func gm bw thd wake drift ipd iact stab cosim_match model
.PHONY: cpu-times $(BENCHES:%=cpu-%)
cpu-times: $(BENCHES:%=cpu-%)
	@cat $(BENCHES:%=build/cpu/%.txt)

$(BENCHES:%=cpu-%): cpu-%: sim-inputs
	mkdir -p build/cpu
	/usr/bin/time -f "$* user_s=%U" -o build/cpu/$*.time \
		$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0 -j 1 --out build/cpu/$* > /dev/null
	python3 scripts/timepoints.py $* build/cpu/$* > build/cpu/$*.points
	paste -d ' ' build/cpu/$*.time build/cpu/$*.points | cut -d ' ' -f 1,2,4- > build/cpu/$*.txt

# Headroom of every stack at READY at the three corners (figures for doc/headroom.rst), on the
# schematic because the bench reads a device's VDSAT by its schematic name
.PHONY: headroom $(CORNERS:%=headroom-%)
headroom: $(CORNERS:%=headroom-%)

$(CORNERS:%=headroom-%): headroom-%: sim-inputs
	mkdir -p build/headroom
	$(SIGNOFF) sim $(CONFIG) headroom --corner $* --schematic --out build/headroom/$* > build/headroom/$*.txt
	head -1 build/headroom/$*.txt
