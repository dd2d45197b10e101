# The model left out the switched plates, Rb's capacitance and the TRIM4 step

The model agreed with the transistors within 0.45 % at 500 Ohm arms, but that agreement hid two terms that nearly cancel: the loop-gain error (about -1.5 %) and the delay between the input and feedback plates (about +1.75 %). Cin/Cfb alone came within 0.31 %. Three parts of the model were taken from assumptions rather than block runs.

- The switching load counted Cfb alone. At every feedback chopper edge the outputs also recharge the chopper side of the feedback plates: the switches' junctions, both ends of the 550 kOhm resistor and its distributed capacitance, and the wiring. The block deck now opens the input and feedback choppers in one more case and drives the plates with a differential current; the capacitance to ground, less what reaches the held virtual grounds through Cfb, is 24.2 fF a side at tt_27C_1v80 (core extracted, mismatch sample 1 of the trim condition). It adds 4·fch·24 fF to the load conductance, and the loop gain falls from 64.5 to 56.0.
- The model took Rb's noise as 4kT/Rb at every frequency. The Rb strings carry about 1.7 pF of distributed capacitance each, so the noise current that they drive into the virtual grounds rises near the chopping harmonics. The noise deck now runs a third .noise with the virtual-ground currents as output and adds up the Rb devices: 1.19, 1.95 and 2.7 times 4kT/Rb at 100 kHz, 300 kHz and 1 MHz at tt_27C_1v80.
- The block deck probed the DAC at +15 only, while six of the ten codes chosen in the sign-off run are negative. Two more cases at -15, with TRIM4 set, give the step below zero, and the ripple of a negative code uses it (88.46 nA above zero and 88.71 nA below it in the recorded sample).

With these, `signoff sim signoff/ratchop.toml model --corner tt_27C_1v80` (core extracted, other blocks schematic) gives the model within 0.22 % of the transistors at 500 Ohm arms and 0.20 % at 5 kOhm arms (195.5 against 195.1 mV), and a model noise of 24.03 nV/rtHz against 23.80 before. The row model_bridge holds the comparison at 5 kOhm arms at ss_n40C_1v62, where the delay term is ten times larger.

## Input common mode

The CMRR carried only the path through the duty error and the OTA's unchopped conversion. The input chopper's switches draw a DC current from INP and INN that depends on the input common mode, and a difference between the two flows through the bridge arms ahead of every chopper, so it is an input offset as it stands. A clocked block deck (`bench/model_inject.sp`, virtual grounds and outputs held, the clock generator running every chopper) reads that difference at the common mode 0.2 V below and above mid-rail. The model refers it through the arm and the input switch. In the `cmrr` bench at tt_27C_1v80 (two samples, core extracted) the injection is 28.8 and 47.9 pA/V, about 135 and 130 dB at 5 kOhm arms by itself, and the CMRR with the duty error at its limit is 133.9 and 127.7 dB at 5 kOhm arms and 140.9 and 130.1 dB at 500 Ohm.

The transistor record (offset bench, 5 kOhm arms, common mode at 0.7 and 1.1 V, the same two samples) moved the offset by +0.037 and -0.097 uV, 140.7 and 132.3 dB. The model's term is within a factor of two of these and agrees in sign in the second sample only. A shift of a few hundredths of a microvolt is near what the offset bench can resolve, so the record bounds the term rather than checks its sign.
