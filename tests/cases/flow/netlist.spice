* Cells of a bench: the sequencer is read through an include
.include "seq.spice"
