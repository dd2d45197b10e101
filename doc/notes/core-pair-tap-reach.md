# Input pair fingers too far from a well tap

The first drawn core tied the pair's n-well to tail with two tap strips, one at each end of the row. Magic's full rules flagged 37 places (LU.3, P diffusion more than 15 um from an N tap), because the row of 50 fingers is about 100 um long and the middle fingers were 50 um from either end.

Fix: the tap is a closed ring around the pair. Its top and bottom sides pass under the drain straps and gate stubs in local interconnect only, so they need no metal, and its two sides reach the tail buses on metal 1. The well carries no DC current, so the resistance of the local interconnect does not matter.

Seen in `signoff run signoff/core.toml --only drc` on the extracted layout's GDS.
