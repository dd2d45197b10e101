# Folding nodes unequal in the drawn core

The first extraction of the core gave jp 82.3 fF of wiring capacitance against 78.2 fF on jn, and sp 3.32 fF against 3.21 fF on sn. Two causes were found in the extracted netlist:

- The drain buses lay tail, jp, jn from the pair outward, so only jp ran beside the tail bus (38.9 fF to tail against 31.3 fF), and jn faced the vdd rail and the P phase lines of the choppers.
- jp climbed to its bus on metal 3 just beside the sp strap of the bottom quad, while jn climbed between the segments.

Fix: a second tail bus runs below jn, so both drain buses have the same neighbours, and the bottom quad's segments are spread apart so the two metal-3 risers sit side by side between them, jp as near sp as jn is near sn. The extraction then gives jp 83.05 fF and jn 82.86 fF, and 3.20 fF on both sp and sn.

Figures from `signoff extract signoff/core.toml core` (capacitance only, no corner).
