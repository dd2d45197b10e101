# Folding-chopper overlap at its lower limit with the core as load

The clock generator's bench used to load the phases with fixed capacitors (150 fF on each f line). With the core itself as the load, through an estimated 20 fF of routing a line, the overlap of the f set fell to 1.21 ns at tt_27C_1v80 and 1.00 ns at ff_85C_1v98 (`clkgen` bench, core as schematic), against the own row's 1 ns minimum, because the real gate load is lighter and the edges faster.

Fix: the two overlap-delay inverters of each f phase are 1.5 um long in place of 1.1 um. The overlap is then 1.46 to 2.34 ns at the three corners (sign-off run, core extracted) and 1.13 to 2.73 ns over the crossings of the ranges (README, records). A length of 1.6 um gave 2.98 ns at ss_85C_1v62, too close to the 3 ns maximum.
