# wake_output_error

The project row holds the output error at READY after a wake under 1 mV, with a 50 mV differential DC input, at tt, ss_hot and ff_hot at 125 C. Figures are from the schematic, wake bench.

| Attempt | Circuit | Run | Worst figure | Cause |
|---|---|---|---|---|
| 1 | clamp released at cycle 4 of a wake, READY at cycle 7 | whole sign-off run of this circuit before CI | 48.4 mV at ss_hot (48.2 at tt, 47.7 at ff_hot) | the output is still at zero at READY, because the bias lines settle about 6 us after bias_en (see wake_edge.md) |
| 2 | VBCN from a unity-gain buffer, EN starting the bias at once instead of at the fourth REF edge | wake bench at ff_hot and tt | 0.063 mV at ff_hot, 0.008 mV at tt (met); ss_hot not run before CI | the bias lines now settle near the clamp's release, 3 us before READY |
