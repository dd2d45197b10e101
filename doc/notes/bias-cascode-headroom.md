# P-cascode bias left 0.25 V across its copy at the slow corner

The cascode bias vcp was made by a plain PMOS diode. At ss_n40C_1v62 it put the drain of the mirrored PMOS unit at 0.247 V, below its saturation voltage, so the copied currents fell with the supply.

Fix: the cascode replica uses an hvt device, whose larger threshold lowers vcp and leaves the mirror unit in saturation at every corner.

The 0.247 V is from a run of the bias block at ss_n40C_1v62, schematic.
