# Scratch runs disagreed with the benches

A scratch deck run with plain ngspice gave a pair current of 18.6 uA where the bench gave 20.3 uA, and the held-phase fixtures then carried 7.6 uA. The sign-off runs start ngspice with a start-up file that sets `ngbehavior=hsa`, which changes how the kit's models are read.

Fix: every scratch run copies the `.spiceinit` of a sign-off run folder.

All three currents are from the schematic.
