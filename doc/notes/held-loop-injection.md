# Loop gain read with voltage injection alone was wrong at high frequency

Differential voltage injection at the feedback plates alone read the loop gain 0.9 dB high at 100 MHz at the slow corner, because the plates do not see a high impedance there. Moving the injection to the outputs made the slow-corner settling transient fail at 2.5 us.

Fix: the plates keep their voltage source and gain a current injection at the same break, and the two results are combined by Middlebrook's method.

The 0.9 dB is from held-phase stability runs at ss_n40C_1v62, schematic.
