# The trim block run would not converge at its DC points

The trim bench measures the OTA offset current with the choppers held and the whole macro at DC. Every operating point needed dynamic gmin stepping, about 2 s each, even when started from its own solution, and a plain high-gain common-mode loop in the fixture forced source stepping at 10 s a point. Neither the xhigh_po resistors nor the logic was the cause; each was replaced in turn to check, and KLU, rshunt and looser abstol, vntol and itl did not help.

Fix: the bench sweeps only four points (two phases, codes 0 and 15), and the fixture's common-mode loop is bounded by a tanh so that Newton's method sees a finite gain.

The times are from the trim block deck, schematic.
