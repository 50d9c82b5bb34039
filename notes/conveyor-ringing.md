# Conveyor loop rang at ss_cold

Row stability_conveyor, 20 mV differential step at 80 uS. The output current overshot by 10.19 % at ss_cold against a limit of 10 %, with 5.1 % at tt.

Cause: the flipped-voltage-follower loop had no compensation of its own. Node D, whose capacitance to the floating gates sets the dominant pole, was light against the non-dominant poles at X and at the mirror cascode sources, which slow down at ss_cold.

Fix: 0.1 pF MIM from node D to VSS. The overshoot fell to 2.8 % at ss_cold in the single run, and to under 0.001 % at every corner after the mirrors grew to eight units. Bandwidth at 80 uS fell from 187 MHz to 103 MHz at ff_hot, still four times the 25 MHz row.
