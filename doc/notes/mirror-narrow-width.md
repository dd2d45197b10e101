# Mirrors copied the wrong current

A mirror made of fingers narrower than its unit device copied 10 to 20% off. SKY130's models include a strong narrow-width effect, so threshold and mobility depend on the finger width as well as W/L.

Fix: every mirror uses the finger width of its bias unit (PMOS unit pfet_01v8 w=4 l=2, NMOS unit nfet_01v8 w=1 l=4) and reaches its ratio by the number of fingers. A half unit is two units in series, not a narrower finger.

The 10 to 20% is from runs of the bias mirrors, schematic.
