# Input pair left no headroom for the tail at 1.62 V

The first input pair was pfet_01v8. At 20 uA its source-gate voltage was about 1.05 V at 27 C and 1.2 V cold, so with the virtual grounds at 0.3 V the tail source sat above 1.5 V and the tail device had no room at 1.62 V.

Fix: the pair is pfet_01v8_lvt, with a source-gate voltage near 0.5 V. Its gm/Id tops out near 18, so the pair gives about 344 uS at 20 uA, not the 500 uS of the plan; the loop gain and noise follow from that figure.

The figures are from operating points of the pair devices, schematic.
