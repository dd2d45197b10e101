# A subcircuit parameter named ln stopped the clock generator deck

The first clock-generator inverter took its channel lengths as parameters ln and lp. ngspice parses ln as its natural-log function inside braces, so every expression that used it failed and the deck stopped with a fatal error.

Fix: the parameters are named nlen and plen.
