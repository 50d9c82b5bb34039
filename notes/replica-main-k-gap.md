# Replica and main pair disagreed on K by 6 %

First cut of healm_conveyor, typical corner, core alone with bench-made bias lines, VF2 = VF1.

The replica pair measured an incremental mirror gain of 0.957 while the main pair transconducted with 1.017, a 6 % systematic Gm error before any mismatch. Changing the replica step from 0.1 V to 0.4 V moved its K by under 1 %, so the gap was not the chord against the slope.

Cause: MI's drain was X. X swings by iR R/2 in the main pair but only iR R/8 in the replica, and that swing reaches MI's current through its drain conductance and its gate-drain overlap onto the floating gate. MO's drain sits still behind its cascode, so the two pairs saw different K.

Fix: MI got the same pfet cascode as MO (gate PC). Both mirror drains now sit at the same voltage and X no longer moves them. The gap fell to 2.2 % (replica 0.972, main 0.994) in the same run, and the closed loop absorbs what is common to both pairs.
