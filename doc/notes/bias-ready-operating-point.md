# The ready flag never rose in one mismatch sample

In the clean-clone CI run of the commit that took the logic's cells as extracted, the offset and trim benches of mismatch sample 5 at tt_27C_1v80 stopped with "reset is never released": rdy stayed at 0 V for the whole 205 us run, so the logic never saw EN and rdy together. The beta multiplier had started (vbp 0.687 V, nc 0.561 V, st back at 0 V by 3 us), but dly, the node that the ready flag's P copy charges, stayed at 0 V.

A rerun of that deck over its first 40 us with the run folder's start-up file (scratch, schematic blocks, core extracted) saved the ready flag's nodes. rs, the source of the copy below its 750 kOhm xhigh_po resistor, sat at -56353 V from the operating point on. ngspice had reported that dynamic gmin stepping failed and true gmin stepping completed. At t = 0 EN is low, vbp is pulled to VDD and the copy is off, so rs has no DC path but the resistor to VDD and the 100 GOhm node shunt of the sign-off settings. The resistor's voltage coefficient raises its resistance with the voltage across it, so besides the right solution (rs at VDD, no current) there is one at tens of kilovolts where the resistor's current equals the shunt's. gmin stepping landed on that one, and from there the copy's source stayed far below its drain and no current reached dly.

Fix: a PMOS switch ties rs to VDD in power-down, like the other power-down switches of the bias block. At the operating point it conducts, so rs has only the right solution, and once EN rises it is off. The same deck with the switch added: rs at 1.800 V at 0.5 us, rdy high by 3 us (scratch). The extra device redraws the mismatch of every later device, so the sample numbers of earlier records name other parts.
