# cascode_buffer_offset

The project row holds VBCN within 10 mV of its reference at every corner. Every figure is from the schematic, bias bench.

| Attempt | Circuit | Run | Figures | Cause |
|---|---|---|---|---|
| 1 | pull-up copying its diode four times, sink of two tail fingers | bias bench at every corner | -10.8 mV at ss_cold, -7.8 at ss_hot, -6.5 at tt, -4.5 at ff_cold, -2.3 at ff_hot | the sink stands at the line's Vds and the buffer's tail at about 0.35 V, so the sink carries more and the loop lowers the line |
| 2 | pull-up copying its diode five times | bias bench at every corner | +24.7 mV at ff_hot, +17.9 at ss_hot, +11.8 at tt, +9.1 at ff_cold, +3.0 at ss_cold | the quarter of extra current overcorrects, most at the hot corners |
| 3 | four-fold pull-up, sink under a diode at the buffer pair's density | bias bench at every corner | +3.5 mV at ff_hot, +2.1 at ff_cold, +1.1 at tt, +0.3 at ss_hot, -1.1 at ss_cold (met) | |

Attempt 3 is built.
