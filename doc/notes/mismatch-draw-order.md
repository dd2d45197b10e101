# A block deck with the sample's seed drew another sample

The trim code must be chosen for the same mismatch sample that the confirmation run simulates. ngspice draws the mismatch of each device in the order in which the instances are expanded, so a deck holding only the OTA and the DAC, with the same seed, gave other threshold shifts than the whole-circuit deck.

Fix: the trim block deck instantiates the whole macro exactly as the bench fixture does, and the bench compares the threshold difference of the two PMOS sources in the block run and in the confirmation run and fails if they differ.
