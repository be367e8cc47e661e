# Unit OTA extracted in the macro

## Netlist

The macro's benches simulate build/layout/ota.spice, which `make ota-netlist` writes. `signoff extract signoff/ota.toml ota` gives Magic's netlist of the drawn OTA, with 69 devices (55 fingers and 14 dummies) and 141 capacitances. layout/join_fingers.py joins the 55 fingers into the schematic's 23 devices under the schematic's instance names, with summed widths, finger counts and junction areas, drops the 14 dummies, whose drain, gate and source are one net, and keeps all 141 capacitances. `signoff sim` takes this netlist through the `extracted` key of the OTA's cell in signoff/megaf.toml, and netgen matches it with cells/ota.spice uniquely (cells/ota/given/netgen.out of each run folder).

## Runs

Each run is `signoff sim signoff/megaf.toml BENCH --corner C --samples 0 -j 1`. The runs of the OTA's schematic used the same command on signoff/megaf.toml as it stood before the OTA's cell entry was added, so the capacitor arrays are extracted in both. Two simulations ran at a time on a machine that other work shared, with a load of about 6 on 8 cores, so the wall times are longer than those of an idle machine. The two lock runs at tt ran side by side and compare directly. Every figure in the tables comes from these runs.

## Bias bench at tt

| Figure | OTA schematic | OTA extracted |
|---|---|---|
| tail current (tail_ua) | 6.456 uA | 6.456 uA |
| tail settling (tail_settle_us) | 1.236 us | 1.312 us |
| VBN settling | 1.959 us | 2.095 us |
| VBCN settling | 2.223 us | 2.416 us |
| VBCP settling | 2.315 us | 2.593 us |
| VBP settling | 2.059 us | 2.206 us |
| bias_lines (line_settle_us) | 2.315 us | 2.593 us |
| cascode_buffer_offset (vbcn_offset_mv) | -6.451 mV | -6.451 mV |
| bias_startup (start_us) | 0.175 us | 0.175 us |
| output common mode of the loading units (ocm_err_mv) | 0.368 mV | 0.370 mV |
| bias current (bias_ua) | 57.89 uA | 57.89 uA |
| wall time | 60 s | 60 s |

The tail currents are read through the probes of xoe1 to xoe12 and xor1, which find the joined tails. The twelve units' extracted wiring adds about 55 fF to VBN and 38 fF to VBCN each, which slows the lines by 0.1 to 0.3 us.

## Quadrature bench

The input common mode is at VCM, 30 mV below it and 30 mV above it.

| Figure | tt, OTA schematic | tt, OTA extracted | ff_hot, OTA schematic | ff_hot, OTA extracted |
|---|---|---|---|---|
| Vtune at quadrature | 0.6785 V | 0.6866 V | 0.6328 V | 0.6461 V |
| edge at VCM | 0.9934 MHz | 0.9835 MHz | 0.9438 MHz | 0.9289 MHz |
| edge 30 mV low | 0.9920 MHz | 0.9821 MHz | 0.9394 MHz | 0.9241 MHz |
| edge 30 mV high | 0.9947 MHz | 0.9849 MHz | 0.9451 MHz | 0.9305 MHz |
| ripple, worst of the three | 0.666 dB | 0.615 dB | 0.481 dB | 0.492 dB |
| attenuation at 5 MHz | 45.35 dB | 45.35 dB | 45.47 dB | 45.51 dB |
| K_t (kt_per_v) | 3.879 per V | 3.763 per V | 2.551 per V | 2.480 per V |
| triode overdrive | 0.210 V | 0.218 V | 0.283 V | 0.297 V |
| preset error | -57.9 mV | -66.1 mV | 21.6 mV | 8.2 mV |
| output common-mode offset, worst | 2.81 mV | 2.81 mV | 8.60 mV | 8.62 mV |
| noise | 176.8 uV | 171.5 uV | 249.4 uV | 241.4 uV |
| wall time of the three runs | 114 s | 114 s | 96 s | 118 s |

K_t is read through the probe of xslave.xg21.xmr, which finds the joined triode device.

## Lock bench

| Figure | tt, OTA schematic | tt, OTA extracted | ff_hot, OTA extracted |
|---|---|---|---|
| Vtune at lock | 0.6759 V | 0.6845 V | 0.6466 V |
| edge | 0.9834 MHz | 0.9753 MHz | 0.9300 MHz |
| ripple | 0.634 dB | 0.593 dB | 0.496 dB |
| attenuation at 5 MHz | 45.60 dB | 45.56 dB | 45.48 dB |
| K_t | 3.933 per V | 3.811 per V | 2.475 per V |
| cold start | 128.5 us | 128.5 us | 128.5 us |
| settled after EN | 30.5 us | 29.5 us | 20.0 us |
| supply current | 250.84 uA | 250.84 uA | 521.77 uA |
| residual error | -1.008% | -0.834% | +0.108% |
| preset error | -54.7 mV | -63.1 mV | +9.2 mV |
| wall time | 1385 s | 1446 s | 1656 s |
| ngspice transient alone | 1352 s | 1407 s | |
| CPU time | 1364 s | 1425 s | |

The extracted OTA costs 4% more CPU time in the lock transient, and keeps the schematic's 23 devices a unit. Magic's netlist as it stands would have had 69. Under the same load the lock run of the OTA's schematic took 1385 s against about 1050 s on an idle machine. The wake and refstop runs below had no run of the OTA's schematic beside them, and their 1835 s and 2243 s are 1.31 and 1.32 times the idle figures of the OTA's schematic, about 1400 s and 1700 s, the same ratio as the lock run's load.

## Wake bench at 125 C

| Figure | tt, OTA extracted | ff_hot, OTA extracted |
|---|---|---|
| wake_edge | 0.9632 MHz | 0.9309 MHz |
| wake_ready | 6.50 us | 6.50 us |
| sleep current | 0.586 uA | 1.487 uA |
| wake_output_error | 0.048 mV | 0.015 mV |
| wall time | 1835 s | 1925 s |

The wake runs recorded in runs/attempts/wake_edge.md, with the OTA and the capacitor arrays both as schematics, gave a wake_edge of 0.977 MHz at tt and 0.951 MHz at ff_hot.

## Refstop bench at tt

| Figure | OTA extracted |
|---|---|
| refstop_ready_low | 2.20 us |
| refstop_cold_path | 130.0 us |
| refstop_edge | 0.9772 MHz |
| wall time | 2243 s |

## Edge after extraction

With the OTA extracted, the slave edge falls by 1.0% at tt and by 1.6% at ff_hot, and at ff_hot both the lock bench's edge, 0.930 MHz, and the wake bench's, 0.931 MHz, miss the 0.94 MHz of the edge and wake_edge rows. The OTA's extracted wiring adds, on each side, about 240 fF to the slave's first node, where five units meet, and about 135 fF to its second node and its output. The master's nodes get about 120 to 135 fF. The ladder and master capacitors were sized as their targets less the node parasitics of the OTA's schematic, which has no wiring, so the slave's time constants now grow more than the master's. Sizing the capacitors less these extracted node capacitances is the fix, and it is not made yet.
