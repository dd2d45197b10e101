# Gain 5% low from the folding-node output resistance

The first whole-circuit runs gave 379 mV at tt_27C_1v80 and 373 mV at ss_n40C_1v62 for the 4 mV full-scale input, against an ideal 400 mV. A 200 us run with 4 mV DC and the OTA devices' small-signal parameters saved (scratch deck, tt) showed why. Each folding node carries the drains of the pair (4.9 uS) and the sink (3.1 uS), so the plain NMOS cascode (gm/gds of 118) gave only about 15 MOhm per side. In parallel with the Cfb switching load of 1/(4·fch·Cfb) = 25 MOhm, A0·beta was near 24, not the 65 of the budget. The LVT pair also gives only 350 uS at 20 uA.

Tried, with the output at tt for 4 mV DC:

| Change | Output |
|---|---|
| first cut | 379.8 mV |
| NMOS cascode L = 2 | 380.8 mV |
| and sinks at L = 8 | 381.2 mV |
| and pair at 30 uA (gm 500 uS) | 384.0 mV |
| regulated cascode, pair at 20 uA | 386.4 mV |
| regulated cascode, pair at 30 uA | 388.9 mV |
| and minimum CHfb switches | 389.3 mV |

Fix: each NMOS cascode gate is driven by a common-source LVT booster that senses the cascode's source, and the pair runs at 30 uA. The longer sinks were not kept, since their gate area would load the common-mode loop, and the smaller CHfb switches gained too little to matter. The rest of the gap is the Cfb switching load, the CMFB refresh load and the estimated 0.5 fF across each Cfb.

All outputs above are from the schematic: the first from the `fullscale` bench, the table from the scratch deck at tt_27C_1v80.
