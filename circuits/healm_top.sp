* Healm macro: sequencer, bias, tuning loop and signal core
.subckt healm_top VDD VSS INP INN OUTP OUTN VREF TUNP TUNN ITUN PD CLK READY

XSEQ VDD VSS CLK PD BIAS_EN BIAS_EN_N FG_RESET FG_RESET_N TUNE TUNE_N PLATE PLATE_N READY healm_seq
XBIAS VDD VSS VREF BIAS_EN BIAS_EN_N PB NB NC PC VFOL VE0 healm_bias
XTUNE VDD VSS E EB ITUN VE0 VF1 VF2 NB PB BIAS_EN BIAS_EN_N TUNE TUNE_N healm_tune
XCORE VDD VSS INP INN OUTP OUTN TUNP TUNN E EB VF1 VF2 PB NB NC PC VFOL FG_RESET FG_RESET_N TUNE_N PLATE healm_core

* wire load on the lines that cross the macro
CWPB PB VSS 50f
CWNB NB VSS 80f
CWNC NC VSS 80f
CWPC PC VSS 60f
CWFOL VFOL VSS 60f
CWF1 VF1 VSS 40f
CWF2 VF2 VSS 40f
.ends healm_top
