# The ripple model overestimated the ripple by half

The first trim model took the pair's gm as 340 uS, the figure of the 20 uA pair. After the pair moved to 30 uA the model predicted 1.48 times the ripple that the transistors gave at code 0.

Fix: the model uses 500 uS. For the first mismatch sample at tt_27C_1v80 it then predicts 89.5 mV at code 0 against 88.7 mV on transistors.

The model figures are from the ripple model in `ratchop/trim.py`, the others from the schematic.

Later fix: the fixed gm, bandwidth and feedback factor of that ripple model are gone. The trim now builds the amplifier model from block runs of each sample (`ratchop/ratchop_model.py`), so the ripple scales with the measured output capacitance and no figure is typed in. At tt_27C_1v80 its ripple for the chosen code (model) is within 1.5 mV of the confirmation run (whole circuit, core extracted) in each of the ten samples of the sign-off run in the README.
