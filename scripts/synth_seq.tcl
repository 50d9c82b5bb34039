# Healm sequencer synthesis onto sky130_fd_sc_hd
yosys -import

set rtl     $::env(SEQ_RTL)
set build   $::env(SEQ_BUILD)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Read
read_liberty -lib $liberty
read_slang -D SYNTHESIS $rtl
hierarchy -check -top healm_seq

# Generic synthesis
synth -top healm_seq -flatten
opt_clean -purge

# Technology mapping
# The low-power isolation and retention cells are left out, as ABC would
# otherwise take them as plain gates.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_*}
dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -liberty $liberty
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# Reports and netlists
tee -o $build/healm_seq.stat stat -liberty $liberty
check -assert
write_json $build/healm_seq.json
write_verilog -noattr -noexpr $build/healm_seq.v
