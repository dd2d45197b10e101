# Output common mode 12 mV high at the fast corner

The switched-capacitor CMFB charges its refresh capacitors to vref - vbn and lays them across the sense capacitors, between the outputs and cmc. In steady state the sense capacitors hold the same voltage, so the output common mode settles at vref + (cmc - vbn), where cmc is whatever gate voltage the sinks need. Any difference between that voltage and vbn appears one to one at the outputs.

The stability bench's settled outputs (average over 160 to 200 us with the clock running) were 12.2 mV above VDD/2 at ff_85C_1v98. We split the error with the held operating point of the same runs (outputs and cmc at their settled values):

| Part, mV | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| vref - VDD/2 | -0.84 | -1.07 | +0.81 |
| cmc - vbn | +2.12 | -1.82 | +7.82 |
| rest | +3.32 | +3.47 | +3.60 |
| output common mode - VDD/2 | +4.60 | +0.58 | +12.23 |

(`signoff sim signoff/ratchop.toml stability --corner C`, commit fe403f0, and a scratch held operating point from each run, core extracted, other blocks schematic.)

## Causes

- **cmc against vbn.** vbn comes from the diode-connected N unit in the bias block, whose drain sits at its gate voltage, about 0.73 V. The sinks run at the folding-node voltage, 0.41 V at ss_n40C_1v62 and 0.275 V at ff_85C_1v98, where they are only 45 mV into saturation. At the lower drain voltage they need more gate voltage for the same current, 7.8 mV more at ff_85C_1v98. This is the largest part.
- **Leak into vref.** The reset divider's header xrdp2 (PMOS, 4/0.15 um) is off after release with VDD/2 across it. It leaked 19 nA into the 90 kOhm of vref at ff_85C_1v98, about +1.7 mV. The main divider's header and footer drops take off about 1 mV, hence the +0.81 mV.
- **Refresh switches.** The rest, about 3.4 mV at every corner, halved (3.39 to 1.54 mV) in a scratch transient at tt_27C_1v80 with the four refresh capacitors doubled, so it is a fixed charge of about 0.34 fC per refresh from the minimum-size switches.

## Fix

- The N unit's drain now sits a second PTAT drop (about 400 kOhm of high_po, the type of the beta multiplier's resistor) below its gate: 0.34 V at tt_27C_1v80, 0.45 V at ss_n40C_1v62 and 0.24 V at ff_85C_1v98, close to the folding nodes. vbn is used only by the CMFB, as the refresh reference and as the value of cmc in reset, so no current in the amplifier changes.
- xrdp2 is 8/0.35 um. It leaks 88 fA at ff_85C_1v98 with the same on-resistance (about 0.75 kOhm there), so the reset divider and the start-up do not change.

The refresh switches were left as they are. Doubling the refresh capacitors would halve the rest, but it doubles the switching load that the CMFB puts on the outputs, which costs gain at the slow corner.

## Result

| Part, mV | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| vref - VDD/2 | -0.84 | -1.07 | -0.76 |
| cmc - vbn | -0.01 | -3.08 | +1.00 |
| rest | +3.40 | +3.42 | +3.68 |
| output common mode - VDD/2 | +2.55 | -0.73 | +3.92 |

(Same bench and scratch operating points, commit 696f2b3.) Settled output common mode before and after: 0.9046 and 0.9026 V at tt_27C_1v80, 0.8106 and 0.8093 V at ss_n40C_1v62, 1.0022 and 0.9939 V at ff_85C_1v98.

Because cmc is held at vbn in reset, the sinks now also draw nearly the current they need while the outputs are tied to vref. In a scratch start-up run at ff_85C_1v98_rchigh (+4 mV, EN at 5 us) the output common mode at release fell from 57 mV to 19 mV above VDD/2 (1.0474 and 1.0089 V).
