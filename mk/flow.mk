# Sequencer through the stock OpenROAD flow, outside sign-off (results in build/flow/)

.PHONY: flow
flow: seq
	scripts/flow_seq.sh
