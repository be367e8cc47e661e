# bias_lines

The project row holds VBN, VBCN, VBCP and VBP within 5 mV of their final values 3 us after the enable, at every corner, since a wake releases the clamp three REF cycles before READY. Every figure is from the schematic, bias bench, twelve unit OTAs loading the lines.

| Attempt | Circuit | Run | Figures | Cause |
|---|---|---|---|---|
| 1 | VBCN straight from its diode reference on 370 kOhm | bias bench at tt | 11.4 us at tt (VBCN) | the reference charges about 29 pF of cascode gates through its own resistor |
| 2 | VBCN from a unity-gain buffer of one tail finger, pull-up copying its diode four times | bias bench at every corner | 3.73 us at ss_hot, 2.95 at ff_hot, 2.39 at ss_cold, 2.31 at tt, 1.83 at ff_cold | VBN settles within 5 mV only after 3.0 us at ss_hot, and VBCP follows VBCN |

The next attempt lowers the impedance of VBN, whose diode carries about a third of one tail's current.
