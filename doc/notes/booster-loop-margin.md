# Booster loop margin of the regulated cascodes

Each NMOS cascode of the OTA is regulated by a booster: the LVT common-source stage xboostp (xboostn) senses the folding node jp (jn) ahead of the folding-node chopper, and its output ga (gb) reaches the cascode gate through the core's gate quad. The loop closes through the cascode's source at the folding node. The stability bench breaks it at ga and gb, between the OTA and the core, with voltage and current injection in either held phase.

Without compensation each booster loop crossed over at 6 to 7 MHz:

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| worst booster margin | 39.4 deg at 7.0 MHz | 37.0 deg at 6.4 MHz | 49.5 deg at 6.2 MHz |

(`signoff sim signoff/ratchop.toml stability --corner C`, commit fe403f0, core extracted, other blocks schematic. Both sides and both phases agree within 0.2 deg.)

## Cause

The dominant pole is at the booster output, whose only capacitance was the cascode gate with the quad's switches. The booster's gm over that capacitance put the crossover close to the second pole, at the folding node (the cascode's gm against the pair's drains, the sink and the booster gate). Adding 0.5 pF lowered the crossover by 3.1 times at tt_27C_1v80, so the booster output carried about 0.24 pF before.

## Fix

A 0.5 pF MIM capacitor (16 x 16 um) on each of ga and gb, on the OTA side of the quad. The crossover falls to about 2 MHz, still far above the amplifier's closed-loop bandwidth (23 to 33 kHz), so by hand the doublet that the booster leaves in the settling decays within about 0.1 us.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| worst booster margin (row boost_phase_margin) | 72.5 deg at 2.2 MHz | 73.0 deg at 1.9 MHz | 74.0 deg at 2.5 MHz |

(Same bench, commit 696f2b3.) The capacitors also move the common-mode loop: its crossover fell from 3.8 to 4.7 MHz to 3.3 to 4.2 MHz, and its margin went from 73.6, 76.0 and 70.2 deg to 73.6, 74.3 and 73.4 deg at the three corners.
