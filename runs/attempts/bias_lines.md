# bias_lines

The project row holds VBN, VBCN, VBCP and VBP within 5 mV of their final values 3 us after the enable, at every corner, since a wake releases the clamp three REF cycles before READY. Every figure is from the schematic, bias bench, twelve unit OTAs loading the lines.

| Attempt | Circuit | Run | Figures | Cause |
|---|---|---|---|---|
| 1 | VBCN straight from its diode reference on 370 kOhm | bias bench at tt | 11.4 us at tt (VBCN) | the reference charges about 29 pF of cascode gates through its own resistor |
| 2 | VBCN from a unity-gain buffer of one tail finger, pull-up copying its diode four times | bias bench at every corner | 3.73 us at ss_hot, 2.95 at ff_hot, 2.39 at ss_cold, 2.31 at tt, 1.83 at ff_cold | VBN settles within 5 mV only after 3.0 us at ss_hot, and VBCP follows VBCN |
| 3 | attempt 2 with the buffer's sink under a diode at the buffer pair's density | bias bench at every corner | 3.11 us at ss_hot (VBCP; VBN 2.71, VBCN 2.77, VBP 2.74), 2.72 at ff_hot, 2.60 at ss_cold, 2.41 at tt, 1.74 at ff_cold | VBN, whose diode carries about a third of one tail's current, and VBCP, which follows VBCN through its own branch, are the slowest at ss_hot |

Attempt 3 is built. The row stays missed at ss_hot with its best figure of 3.11 us; a lower impedance for VBN and VBCP is the next step.
