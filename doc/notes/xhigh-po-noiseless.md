# Rb made no noise in .noise

With Rb drawn as res_xhigh_po, the noise bench showed no contribution from it. The kit's res_xhigh_po model is a behavioural resistor in ngspice, which gives no thermal noise (it also loses its temperature coefficient).

Fix: Rb is res_high_po, sized for at least 10 MOhm per side at the low resistor corner and 85 C. Its noise now appears in .noise and is inside the noise budget.
