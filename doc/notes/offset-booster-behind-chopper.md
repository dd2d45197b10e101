# Untrimmed offset from the cascode boosters behind the folding-node chopper

The first whole run of `signoff run` on the regulated-cascode OTA gave an untrimmed offset of up to 39 uV at tt_27C_1v80 and 92 uV at ff_85C_1v98 (10 samples each, schematic), with 5 of 30 samples over the 50 uV limit. The duty cycle was exactly 50%, and the offset did not follow the pre-trim ripple.

Three runs without mismatch located it:

| Run (offset bench, no mismatch) | tt_27C_1v80 | ff_85C_1v98 |
|---|---|---|
| trim code 8, an offset current ahead of the chopper | 0.02 uV, ripple 87 mV | |
| 1 mV in series with one booster gate | 25.7 uV | 61.2 uV |
| the same at 50 kHz and 200 kHz chopping | 25.7 and 26.1 uV | |

So an offset current ahead of the chopper only makes ripple, but a voltage difference between the two cascode sources gives a static offset of about 26 uV per mV at tt. Each booster sensed its own cascode source (sp, sn), behind the chopper. Their offsets made sp and sn differ by about 1.3 mV (sigma over 4 samples at tt), and since the chopper connects each folding node to sp and sn in turn, the folding-node voltage alternated with the phase. Through the drain conductance at the folding node (about 10 uS, mostly the LVT pair) that is a current at the chopping frequency ahead of the chopper, which the chopper turns into DC. The measured sp - sn of four samples times 25.7 uV/mV reproduced their offsets within 2 uV.

Longer sinks (L = 8) cut the sensitivity by only 12%, and a PMOS cascode on the pair has too little headroom at ff_85C_1v98, where the pair drain sits 0.36 V below the tail.

Fix: each booster now senses a folding node ahead of the chopper (jp, jn), and a third quad of the folding-node chopper hands each booster's output to the cascode that is connected to its node. The booster offsets then make a static current ahead of the chopper, which is ripple that the trim removes. With 4 samples the untrimmed offset fell to 0.7 to 1.3 uV at tt_27C_1v80 and 0.7 to 1.5 uV at ff_85C_1v98, and to at most 15 uV with the clock duty at 49.5% or 50.5%.
