# Gain 4% low at the slow corner from the feedback plate settling first

The `amp` bench gave 39.64 dB at ss_n40C_1v62 (schematic, one run), a loss of 4.0% against the MIM ratio. Scratch copies of that deck, each changed in one place, split the loss as follows (schematic, ss_n40C_1v62, one run each):

| Cause | Loss | How it was found |
|---|---|---|
| Virtual-ground spike at each chopper edge | 1.5% | feedback resistor below, and the waveforms |
| Cfb switching load through the finite gm, 4·fch·Ctot/gm | 1.3% | tail current doubled: +0.9% |
| CMFB refresh load, 100 fF units | 0.55% | refresh units of 2 x 2 um |
| Estimated 0.5 fF across each Cfb | 0.4% | output 0.4% higher before a logic upset at 282 us spoiled that run |
| Closed-loop bandwidth, output resistance, dead time | about 0.3% | remainder |

The largest item is the spike. The q and p sets close together, but the feedback plate settles through the feedback chopper in about 1 ns, while the input plate settles through the bridge arm and the input chopper (about 3 kOhm together at this corner) against 10 pF. For those nanoseconds each virtual ground carries the feedback charge alone and jumps by about 16 mV, and the folding-node chopper, already in its new phase, demodulates the spike against the signal. Its area is the charge times the difference of the two time constants, so the loss is 4·fch·(Cin·Rin − Cfb·Rfb), 0.47% per kOhm of arm. The 500 Ohm arm of the testbench accounts for 0.22% of it.

Fix: each outer plate of Cfb is fed through a high_po resistor in `caps`, so both charges arrive with about the same time constant. With 300 kOhm the spike's demodulated average fell from 12 uV to 0.14 uV and the gain rose by 1.5%. The resistor is 550 kOhm, which matches Cin times 5.5 kOhm (the input switch with a 3 kOhm arm at the slow corner). At the testbench's 500 Ohm arm the feedback charge therefore lags, and the lag adds about 1.2% of gain, close to the loss from the Cfb switching load. Each 100 kOhm moves the gain by about 0.5%.

Two other remedies were tried and left out:

- CMFB refresh units of 4 x 4 um in place of 7 x 7 um gained 0.3% at ss_n40C_1v62, but the output common mode then settled with a time constant of about 65 us after enable. In the `stability` bench the common mode still moved by 10.5 to 37.8 mV between the 40 us windows before the clock is held, against 0.7 mV at ss_n40C_1v62 with the 7 x 7 um units.
- A tail of 90 P units gained 0.6%, but the sink current, and with it the sinks' gm and their share of the offset current, would have risen by 40%.

Result, `amp` bench, schematic, one run at each corner: 39.95 dB at tt_27C_1v80, 39.88 dB at ss_n40C_1v62 and 39.94 dB at ff_85C_1v98, against 39.75, 39.64 and 39.79 dB before. The gain still falls by about 0.04 dB per kOhm of bridge arm (datasheet).
