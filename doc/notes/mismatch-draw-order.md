# A block deck with the sample's seed drew another sample

The trim code must be chosen for the same mismatch sample that the confirmation run simulates. ngspice draws the mismatch of each device in the order in which the instances are expanded, so a deck holding only the OTA and the DAC, with the same seed, gave other threshold shifts than the whole-circuit deck.

Fix: the trim block deck instantiates the whole macro exactly as the bench fixture does, and the bench compares the threshold difference of the two PMOS sources in the block run and in the confirmation run and fails if they differ.

The same holds between netlists. Adding one device with mismatch anywhere in the expansion order moves the draws of every device after it, so sample k of one commit is another part than sample k of the next. One unconnected high_po resistor added to the bias block of commit 256919c changed sample 1 at 50.5% duty from 22.8 to 73.2 mV of pre-trim ripple and from 1.7 to 12.2 uV of offset (`signoff sim signoff/ratchop.toml offset --corner tt_27C_1v80 --samples 2 --at duty=0.505`, core extracted, other blocks schematic). Per-sample figures are therefore compared only within one netlist.
