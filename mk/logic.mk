# Sequencer synthesis, SPICE netlist and logic tests

SEQ_RTL        := rtl/healm_seq.sv
SEQ_NETLIST    := build/healm_seq
SEQ_LOGS       := build/logic
SEQ_TESTS      := tests/logic
SEQ_CELLS      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBERTY    := $(SEQ_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELL_SPICE := $(SEQ_CELLS)/spice/sky130_fd_sc_hd.spice
SEQ_CELL_MODELS := $(SEQ_CELLS)/verilog/primitives.v $(SEQ_CELLS)/verilog/sky130_fd_sc_hd.v
SEQ_IVERILOG   := iverilog -g2012 -Wall -Wno-timescale

# Run a compiled bench, keep its log and demand both a zero exit and a PASS line
define seq_run_bench
	vvp -n $(1) > $(2) 2>&1; status=$$?; cat $(2); \
	test $$status -eq 0 && grep -q '^PASS:' $(2)
endef

.PHONY: seq test-logic test-logic-reset test-logic-order test-logic-gates \
	test-logic-spice-tt test-logic-spice-ff_hot logic-bench

seq: $(SEQ_NETLIST).sp

# Synthesis
$(SEQ_NETLIST).json: $(SEQ_RTL) scripts/synth_seq.tcl $(SEQ_LIBERTY)
	mkdir -p build
	SEQ_RTL=$(SEQ_RTL) SEQ_BUILD=build TMPDIR=/tmp \
		yosys -q -l $(SEQ_NETLIST).synth.log -c scripts/synth_seq.tcl
	@sed -n '/Chip area/p;/cells$$/p' $(SEQ_NETLIST).stat

$(SEQ_NETLIST).v $(SEQ_NETLIST).stat: $(SEQ_NETLIST).json
	test -s $@ && touch $@

# Transistor netlist
$(SEQ_NETLIST).sp: $(SEQ_NETLIST).json scripts/seq_spice.tcl $(SEQ_CELL_SPICE)
	tclsh scripts/seq_spice.tcl $< $(SEQ_CELL_SPICE) $@

# Tests
test-logic: test-logic-reset test-logic-order test-logic-gates \
	test-logic-spice-tt test-logic-spice-ff_hot logic-bench
	@echo "PASS: all sequencer logic tests"

test-logic-reset: $(SEQ_TESTS)/tb_reset.sv $(SEQ_RTL)
	mkdir -p $(SEQ_LOGS)
	$(SEQ_IVERILOG) -o $(SEQ_LOGS)/reset.vvp $^
	$(call seq_run_bench,$(SEQ_LOGS)/reset.vvp,$(SEQ_LOGS)/reset.log)

test-logic-order: $(SEQ_TESTS)/tb_order.sv $(SEQ_RTL)
	mkdir -p $(SEQ_LOGS)
	$(SEQ_IVERILOG) -o $(SEQ_LOGS)/order.vvp $^
	$(call seq_run_bench,$(SEQ_LOGS)/order.vvp,$(SEQ_LOGS)/order.log)

test-logic-gates: $(SEQ_TESTS)/tb_order.sv $(SEQ_NETLIST).v $(SEQ_CELL_MODELS)
	mkdir -p $(SEQ_LOGS)
	$(SEQ_IVERILOG) -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(SEQ_LOGS)/order_gates.vvp $^
	$(call seq_run_bench,$(SEQ_LOGS)/order_gates.vvp,$(SEQ_LOGS)/order_gates.log)

SEQ_SPICE_LIMITS := ready_delay_us:1.95:2.25 fg_release_us:0.6:0.8 plate_delay_ns:40:60 \
	sleep_delay_ns::5 plate_lead_ps:0: idd_sleep_ua::4 idd_ready_ua::

# ngspice runs inside build/, where the BSIM4 models leave their warning file
test-logic-spice-tt test-logic-spice-ff_hot: test-logic-spice-%: \
		$(SEQ_TESTS)/seq_%.spice $(SEQ_TESTS)/seq_bench.spice $(SEQ_NETLIST).sp
	mkdir -p $(SEQ_LOGS)/spice_$*
	cd $(SEQ_LOGS)/spice_$* && ngspice -b $(abspath $<) > ../spice_$*.log 2>&1 \
		|| { tail -20 ../spice_$*.log; exit 1; }
	tclsh $(SEQ_TESTS)/check_figures.tcl "transistor-level sequencer, $*" \
		$(SEQ_LOGS)/spice_$*.log $(SEQ_SPICE_LIMITS)

# Sequencer bench around the real-number model, as signoff runs it
HEALM_PARAMS ?= model/healm_gm_tt.params

logic-bench: $(SEQ_TESTS)/tb_logic.sv $(SEQ_TESTS)/tb_reset.sv $(SEQ_RTL) model/healm_gm.sv \
		$(SEQ_NETLIST).v $(SEQ_NETLIST).sp scripts/logic_bench.py
	python3 scripts/logic_bench.py --params $(HEALM_PARAMS) --netlist $(SEQ_NETLIST).sp \
		--out $(SEQ_LOGS)/bench
