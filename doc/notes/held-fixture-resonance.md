# The held-phase fixture resonated inside the noise band

The first held-phase decks pinned the outputs and cmc through 1 MH inductors. With the output and cmc capacitance these resonate near 30 and 100 Hz, inside the 10 Hz to 1 kHz band, and bent the common-mode loop phase to -166 degrees at 31 Hz.

Fix: the held runs use 1 TH. The inductance is only raised after the settling transient, because a large inductor behind the open fixture resistor leaves a nearly floating node, and the transient then stopped with "timestep too small" at a clock edge (1 TH at typical, 1 MH with Gear at the slow corner). The transient runs with 1 H.

Later, with the boosters moved ahead of the folding-node chopper, the 1 H transient also stopped with "timestep too small" at node fixn at the first clock edge at ss_n40C_1v62. The transient now runs with 1 uH, which keeps the node between the inductor and the open resistor at the output voltage; stability and noise then ran at all three corners (`signoff sim ... stability noise`, schematic).

The resonance and the phase figure are from held-phase stability runs, schematic.
