# The trim DAC was too short and drifted away from the offset current

In a 100-sample run of the trim bench at tt_27C_1v80 (schematic), the OTA offset current at the trim condition had a sigma of 335 nA, twice the 160 nA that the plan assumed. The DAC step was 51 nA, so the 15 codes covered only 2.3 sigma. The step also came straight from the beta multiplier's unit current, which is close to PTAT, while the offset current follows the gm of the pair, which that same bias holds nearly flat. With the code held from typical, about a fifth of the trimmed current came back at each temperature end, and a 3.5-sigma part would have kept 60 to 90 mV of ripple.

## Where the spread comes from

We split the offset current of 40 samples of the trim block deck (tt_27C_1v80, schematic) into gm times the threshold difference of each matched pair.

| Pair | gm | sigma of dVt | sigma of gm·dVt |
|---|---|---|---|
| input pair (LVT PMOS, 720 um² each) | 500 uS | 557 uV | 279 nA |
| NMOS sinks | 384 uS | 346 uV | 134 nA |
| PMOS sources | 104 uS | 1020 uV | 106 nA |
| cascode boosters | 14 uS | 733 uV | 10 nA |

The pair alone carries about 80% of the variance. The kit gives a threshold sigma near 0.39 mV for each pair device, not the 0.2 mV of the plan, and the pair is fixed by the drawn core. Halving the sink and source terms (twice the channel length at the same width and current) would cut the total sigma by only about 10%, so the range has to come from the DAC.

## Fix

The DAC reference now adds a CTAT current to a PTAT one. One P unit feeds a diode of five N units in parallel with a high_po resistor, and the resistor takes Vgs/R. A second P unit less 4/5 of the diode current leaves I_U/5 + (4/5)·Vgs/R, about 0.7 uA. The resistor is the same type as the one in the beta multiplier, so both parts scale with 1/R as the pair's gm does. Seven LSB devices sit on that current, and the LSB is 100 nA.

The ratio of each corner's value to the value at the trim condition was taken from scratch runs of the trim block deck at both temperature ends, 20 seeds, schematic. The offset column is the expectation for a 3.5-sigma part, from a fit of each sample's offset current to its three mismatch terms, weighted by their variances.

| Condition | offset current, 3.5-sigma part | step, old DAC | step, new DAC |
|---|---|---|---|
| tt, -40 C | 0.995 | 0.81 | 0.984 |
| tt, 85 C | 1.018 | 1.15 | 1.001 |
| ss_n40C_1v62 | 0.904 | 0.70 | 0.885 |
| ff_85C_1v98 | 1.118 | 1.34 | 1.137 |

The old-DAC ratios are from 10 of those seeds. The new step follows the offset current within 2% at all four conditions, against 13 to 22% before. Single samples spread around that, because the sinks and sources drift differently from the pair. Among the seven samples with more than 400 nA of offset current, the worst one drifts 4% away from the step at ss_n40C_1v62 and 7% at ff_85C_1v98.

## Budget for a 3.5-sigma part

The part has 1172 nA of offset current at the trim condition. Its residual at a corner is 1172 nA times the difference of the two ratios, plus half an LSB times the step ratio. The ripple uses 0.31 mV/nA, the ripple model at the fast corner with the pair's 500 uS. The trim bench runs give 0.21 and 0.23 mV/nA at ss_n40C_1v62 and ff_85C_1v98 (ripple against the residual that the block runs predict, 20 samples), so the figures below are on the high side.

| Condition | drift, expected | residual | ripple | drift, worst sample | residual | ripple |
|---|---|---|---|---|---|---|
| ss_n40C_1v62 | 1.9% | 67 nA | 20 mV | 4.1% | 92 nA | 28 mV |
| ff_85C_1v98 | 1.9% | 79 nA | 24 mV | 6.6% | 134 nA | 41 mV |
| tt, -40 C | 1.1% | 62 nA | 19 mV | 3.2% | 86 nA | 26 mV |
| tt, 85 C | 1.6% | 69 nA | 21 mV | 3.7% | 94 nA | 29 mV |

With the old DAC the expected drift was 20% at ss_n40C_1v62 and 22% at ff_85C_1v98, which left the same part with 252 and 286 nA, or 77 and 88 mV.

## Results

| | old DAC | new DAC |
|---|---|---|
| LSB at tt_27C_1v80, 40 samples | 51.1 nA (44.7 to 58.4) | 99.9 nA (88.0 to 110.3) |
| ±15 codes over a sigma of 335 nA | 2.3 sigma | 4.5 sigma (3.9 at the smallest step) |
| half an LSB on the ripple model, fast corner | 8 mV | 15 mV |
| ripple after trim, tt_27C_1v80 | 0.9 to 9.5 mV | 1.1 to 14.0 mV |
| ripple after trim, ss_n40C_1v62 | 5.7 to 28.7 mV | 1.3 to 14.6 mV |
| ripple after trim, ff_85C_1v98 | 0.8 to 24.6 mV | 0.9 to 15.2 mV |

The ripple rows are from the trim bench, 10 samples at each corner, schematic. With 20 samples at ss_n40C_1v62 and ff_85C_1v98 the largest ripple was 14.6 and 16.9 mV. The two samples above 500 nA (seeds 13 and 19) gave 5.2 and 3.9 mV at ss_n40C_1v62 and 8.7 and 16.9 mV at ff_85C_1v98. The OTA draws the same mismatch for the same seed with either DAC, because the DAC is expanded after the OTA.

We also ran the crossings, 10 seeds each. With fast devices at 85 C and 1.62 V, and with slow devices against low resistors at -40 C, the expected drift is 0.8% and 2.8%. With fast devices against high resistors at 85 C and 1.98 V it is 5.8% (34 mV for the 3.5-sigma part), because the step follows 1/R fully and the pair's gm, in moderate inversion, does not. The old DAC was off by 12% there in the other direction.
