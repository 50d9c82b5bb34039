# Design-review runs too long or too specific for CI; each writes its log under build/review/
# and prints its figures (doc/design_review.rst records them).

REVIEW := build/review
REVIEW_SIM = mkdir -p $(REVIEW) && $(SIGNOFF) sim $(CONFIG)

.PHONY: review-r1 review-r2 review-r3 review-r5 \
	$(CORNERS:%=review-r1-%) $(CORNERS:%=review-r3-%) $(CORNERS:%=review-r5-%)

# R1: open-loop VF2 sweep, incremental against DC mirror ratios (device currents need --schematic)
review-r1: review-r1-tt
$(CORNERS:%=review-r1-%): review-r1-%: sim-inputs
	$(REVIEW_SIM) vf2_sweep --corner $* --schematic --out $(REVIEW)/r1_$* > $(REVIEW)/r1_$*.txt
	grep -h '^sweep:' $(REVIEW)/r1_$*/spec/vf2_sweep/$*/run.log
	head -1 $(REVIEW)/r1_$*.txt

# R2: 100 mismatch seeds at 40 uS and ff_hot, where the locked rows' worst sample sits, sigma
# of Gm against the 1.3 % budget
# signoff sim exits non-zero here because the 20 and 80 uS rows read the 40 uS figure too;
# spread.py then demands all 100 samples in values.csv, so a failed run still fails the target.
REVIEW_JOBS ?= 4
review-r2: sim-inputs
	$(REVIEW_SIM) gm --corner ff_hot --samples 100 --at itun=10u -j $(REVIEW_JOBS) --out $(REVIEW)/r2 \
		> $(REVIEW)/r2.txt || true
	python3 scripts/spread.py $(REVIEW)/r2/spec/values.csv gm_40_mismatch --budget-pct 1.3 --least 100 \
		> $(REVIEW)/r2_spread.txt
	cat $(REVIEW)/r2_spread.txt

# R3: 50 mV differential at release, then common-mode moves and full swing
review-r3: $(CORNERS:%=review-r3-%)
$(CORNERS:%=review-r3-%): review-r3-%: sim-inputs
	$(REVIEW_SIM) release --corner $* --out $(REVIEW)/r3_$* > $(REVIEW)/r3_$*.txt
	head -1 $(REVIEW)/r3_$*.txt

# R5: wake-up after 50 us of SLEEP
review-r5: $(CORNERS:%=review-r5-%)
$(CORNERS:%=review-r5-%): review-r5-%: sim-inputs
	$(REVIEW_SIM) wake_sleep --corner $* --out $(REVIEW)/r5_$* > $(REVIEW)/r5_$*.txt
	head -1 $(REVIEW)/r5_$*.txt
