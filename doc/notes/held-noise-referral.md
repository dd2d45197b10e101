# Held-phase noise was referred through the wrong gain

Two referral errors appeared in the chopped noise estimate. Held-phase baseband noise is inflated by the Rb high-pass near 1.3 kHz, 13 times at 100 Hz, so dividing it by the held-phase signal gain overstated the cascodes' part. A voltage source in series with the pair gates, used to measure the gain, drove current into the gate capacitance and gave a noise gain of 1.03 instead of about 1.2.

Fix: the noise bench injects a test current at the folding nodes, devices behind the folding-node chopper are referred as folding-node currents through the input transconductance taken at 100 kHz, and devices ahead of it are referred at each frequency before folding.

Both figures are from held-phase noise runs, schematic.
