# Worst setup slack of the flow read zero

The first timing of the routed sequencer gave a worst setup slack of 0.00 ns at both corners. The end was the D pin of the clock-gate latch. The capture flip-flop switches on the falling CLK edge, which is also the edge that opens the latch, so its output always arrives while the latch is transparent. OpenSTA then borrows the time from the latch and reports zero slack at D, and the borrowed time is charged to the paths that start at the latch's Q.

Fix: the timing script of the flow (`flow/sta.tcl`) passes over a latch end whose slack is exactly zero. A latch end that borrows more than it may still shows as negative slack and counts. The path from the latch goes on to the clock-gate check of the next note, whose setup slack is 4949 ns at the fast corner.
