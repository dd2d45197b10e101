# Bias currents dipped at the end of the ready ramp

When the ready capacitor charged up to the supply, the drain of the ready copy swung by more than a volt and coupled into vbp through the copy's gate-drain capacitance. Every mirrored current dipped by about 1% for a few microseconds.

Fix: the ready copy has its own cascode on vcp, so its drain swing no longer reaches the gate of the P unit.

The 1% dip is from transient runs of the bias block, schematic.
