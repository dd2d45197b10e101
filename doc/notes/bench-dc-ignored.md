# Start-up bench amplified nothing

The start-up bench's four cases all settled near zero output with 4 mV DC at the input. The bridge sources were written as `dc {vdc/2} sin(0 ...)`, and a transient analysis takes a source's value from its sine and ignores the dc value, so the DC input never reached the amplifier.

Fix: the bench fixture puts the DC part into the sine's offset, `sin({vdc/2} {vin/2} {fin} 0)`.

Seen in the `startup` bench, schematic.
