# CI run

The whole of .ci/run was run once on a clean clone of main with the shared documents beside it, CI=true and an empty HOME, on the 8 cores of this machine, before the commit that adds this file. Every simulation in it is of the schematic.

| Item | Result |
|---|---|
| exit status | 0 |
| wall time | 2940 s (49 minutes) |
| unit and measurement tests | 141 passed |
| sign-off verdict | SIGNOFF OPEN, 20 of 31 spec items passed, every failing item on signoff/pending |
| notes | one operating point of the quadrature bench (a bisection step of mismatch sample 26 at ss_cold) converged only through ngspice's transient fallback, listed in signoff/pending |

The lock and wake transients ran first, and the refstop and refgap transients started about 24 minutes in, since the tool starts the rows' runs in their order and the project's rows follow the locked ones. The refstop bench, 320 us of whole-macro transient, ended the run.

## CI run with the drawn leaves

The whole of .ci/run was run again, in the same way, on a clean clone of the commit that merges the drawn unit OTA and capacitor arrays and adds the VBCN buffer. The capacitor arrays are simulated extracted in the macro's benches, and the unit OTA only in its own configuration.

| Item | Result |
|---|---|
| exit status | 1 |
| wall time | 3374 s (56 minutes) |
| unit and measurement tests | 184 passed |
| drawn leaves | SIGNOFF PASS for ota, cap_c1, cap_c2 and cap_c3 (DRC, LVS, extraction and each leaf's row) |
| sign-off verdict | SIGNOFF FAIL, 21 of 36 spec items passed; the planted fault cascode_buffer_length was caught |
| failures not on signoff/pending | cm_edge, 0.939 MHz at ff_hot with the input 30 mV low; refgap_ready, refgap_edge and refgap_sleep, whose run stopped with a time step too small at 200.7 us |

The wake rows were met at tt, ss_hot and ff_hot in this run. After it, one commit listed the four failing rows in signoff/pending with their figures, recorded this run and updated the design review. That commit was not run through CI, so the next CI run is the first to judge it.

## CI run with every leaf extracted

The whole of .ci/run was run again, in the same way, on a clean clone of the commit that records the 200-sample mismatch runs. Every bench of the macro simulates the unit OTA and the three capacitor arrays extracted. The refstop and refgap cases ran in their own configuration, signoff/megaf_ref.toml, on 2 cores beside signoff/megaf.toml on 6.

| Item | Result |
|---|---|
| exit status | 0 |
| wall time | 3615 s (60 minutes) |
| unit and measurement tests | 219 passed |
| drawn leaves | SIGNOFF PASS for ota, cap_c1, cap_c2 and cap_c3; the planted layout fault substrate_ties_at_ends was caught by the OTA's DRC |
| lost-REF cases | SIGNOFF PASS for megaf_ref, 7 of 7 items |
| sign-off verdict | SIGNOFF OPEN for megaf, 17 of 30 spec items passed, every failing item on signoff/pending; both planted faults were caught |

The refgap run ended after 1656 s and the refstop run after 2387 s, and their two cores then stood idle while the last wake runs, which had started after the five lock runs, ran on to the end.

A further run gave signoff/megaf.toml all 8 cores beside the 2 of the lost-REF cases. With ten runs on eight cores every lock run passed its 30-minute time-out and every wake run its 40 minutes, so that run exited with 1 after 2961 s with SIGNOFF FAIL on rows that gave no value. The Makefile is back to 6 cores for the macro, as in the run above.

## CI run with the copies in their own run

The whole of .ci/run was run again, in the same way, on a clean clone of the commit that records the lock run of runs/copy_run/. The slave and master copies are no longer part of the whole-macro transients. They live in benches/copy_slave.cir and benches/copy_master.cir, which only the copy run of each lock and wake folder adds. Every bench of the macro simulates the unit OTA and the three capacitor arrays extracted, as in the run above.

| Item | Result |
|---|---|
| exit status | 0 |
| wall time | 2209 s (37 minutes) |
| unit and measurement tests | 224 passed |
| drawn leaves | SIGNOFF PASS for ota, cap_c1, cap_c2 and cap_c3; the planted layout fault substrate_ties_at_ends was caught by the OTA's DRC |
| lost-REF cases | SIGNOFF PASS for megaf_ref, 7 of 7 items |
| sign-off verdict | SIGNOFF OPEN for megaf, 17 of 30 spec items passed, every failing item on signoff/pending; both planted faults were caught |

Every row gave the same figure as in the run above, to the digits that the README prints. The five lock runs ended between 743 and 856 s after the start of .ci/run, the three wake runs between 1732 and 2000 s, the refgap run at 950 s and the refstop run at 1414 s. The times are read from the run folders' files. The figures of the README come from this run, and its 37 minutes stand as the measure of the CI time.

## CI run with the model, the sequencer bench and the flow

The whole of .ci/run was run again, in the same way, on a clean clone of the commit that adds the Python model with its command bench, the sequencer's self-checking bench, the stock flow on the sequencer and their two planted faults. Every bench of the macro simulates the unit OTA and the three capacitor arrays extracted, as in the run above.

| Item | Result |
|---|---|
| exit status | 0 |
| wall time | 2553 s (43 minutes) |
| unit and measurement tests | 308 passed |
| drawn leaves | SIGNOFF PASS for ota, cap_c1, cap_c2 and cap_c3; the planted layout fault substrate_ties_at_ends was caught by the OTA's DRC |
| lost-REF cases | SIGNOFF PASS for megaf_ref, 7 of 7 items |
| sign-off verdict | SIGNOFF OPEN for megaf, 23 of 30 spec items passed, every failing item on signoff/pending; all four planted faults were caught |

The rows met before gave the same figures as in the run above, to the digits that the README prints. The new rows model_edge, model_yield, sequencer_bench, flow_setup, flow_hold and flow_violations were met. The five lock runs ended between 683 and 796 s after the start of .ci/run, the five model runs between 1527 and 1633 s, the three wake runs between 1420 and 1636 s, the sequencer bench at 1744 s and the flow at 1849 s. The spec check took 1836 s, and the four planted faults then took 634 s, most of it the model bench at five corners under the fault slave_output_array. The times are read from the run folders' files. The figures of the README and the datasheet come from this run.

## CI run with the edge_low_supply row

The whole of .ci/run was run again, in the same way, on a clean clone of the commit that adds the project row edge_low_supply (quadrature bench at ff_hot with the supply at 1.08 V) and the records of the gain-boosted unit OTAs and the translinear tail law tried on the schematic (runs/attempts/gm_rout.md, excess_delay.md, pair_gm_ratio.md and edge_low_supply.md). The circuit is the one of the run above. For part of the run one single-threaded design simulation shared the 8 cores with it.

| Item | Result |
|---|---|
| exit status | 0 |
| wall time | 2704 s (45 minutes) |
| unit and measurement tests | 308 passed |
| drawn leaves | SIGNOFF PASS for ota, cap_c1, cap_c2 and cap_c3; the planted layout fault substrate_ties_at_ends was caught by the OTA's DRC |
| lost-REF cases | SIGNOFF PASS for megaf_ref, 7 of 7 items |
| sign-off verdict | SIGNOFF OPEN for megaf, 23 of 31 spec items passed, every failing item on signoff/pending; all four planted faults were caught |

Every row of the run above gave the same figure, to the digits that the README prints. The new row edge_low_supply gave 0.906 MHz, missed and listed in signoff/pending. The five lock runs ended between 719 and 825 s after the start of .ci/run, the three wake runs between 1510 and 1752 s and the five model runs between 1611 and 1719 s. The spec check took 1944 s and the four planted faults then took 674 s. The times are read from the run folders' files.

## CI run with the unit OTA's Gm Rout at 1 MHz and excess delay

The whole of .ci/run was run again, in the same way, on a clean clone of the commit that reads the unit OTA's Gm Rout against the real part of its output admittance at 1 MHz, prints its excess delay at 1 MHz (cmfb bench) and the pair's gm (bias bench), and adds the project rows gm_rout, gm_rout_low_supply and excess_delay. The circuit is the one of the runs above. A first run of that commit's predecessor, which read the pair's gm in the cmfb bench, stopped at the drawn OTA's own configuration: signoff/ota.toml simulates the OTA from its own extraction, whose devices are renumbered, so the probe of the pair device voided the cmfb run. The pair's gm moved to the bias bench, which only the macro's configuration runs on the netlist whose fingers are joined into the schematic's devices.

| Item | Result |
|---|---|
| exit status | 0 |
| wall time | 2603 s (43 minutes) |
| unit and measurement tests | 322 passed |
| drawn leaves | SIGNOFF PASS for ota, cap_c1, cap_c2 and cap_c3; the planted layout fault substrate_ties_at_ends was caught by the OTA's DRC |
| lost-REF cases | SIGNOFF PASS for megaf_ref, 7 of 7 items |
| sign-off verdict | SIGNOFF OPEN for megaf, 23 of 34 spec items passed, every failing item on signoff/pending; all four planted faults were caught |

Every row of the runs above gave the same figure, to the digits that the README prints. The new rows were missed and are listed in signoff/pending: gm_rout 43.1 at ff_hot (79.4 at ss_hot, 361 at ss_cold, 378 at tt, 681 at ff_cold), gm_rout_low_supply 38.3 and excess_delay 1.88 to 2.73 ns. The pair's gm is 87.9 uS at ss_hot and 112.0 uS at ff_cold, a ratio of 0.78. The five lock runs ended between 577 and 645 s after the start of .ci/run, the three wake runs between 1247 and 1500 s and the five model runs between 1392 and 1515 s. The spec check took 1779 s and the four planted faults then took 762 s. The times are read from the run folders' files.

## CI run with the locked HD3 row and the grounded C2 units

The whole of .ci/run was run again, in the same way, on a clean clone of the commit that runs the hd3 and lock benches' third-harmonic measurements through one set of tests. Against the run above, the lock bench carries the hd3 row's tone after READY with the project row locked_hd3, the tail law subtracts 0.96 of the Vgs current, the cmfb bench reads the common-mode loop of every node of the slave and the master in place by double injection, and the C2 array holds one grounded unit on each side. Every bench of the macro simulates the unit OTA and the three capacitor arrays extracted, as in the runs above.

| Item | Result |
|---|---|
| exit status | 0 |
| wall time | 3597 s (60 minutes) |
| unit and measurement tests | 350 passed |
| drawn leaves | SIGNOFF PASS for ota, cap_c1, cap_c2 and cap_c3; the planted layout fault substrate_ties_at_ends was caught by the OTA's DRC |
| lost-REF cases | SIGNOFF PASS for megaf_ref, its six rows met |
| sign-off verdict | SIGNOFF OPEN for megaf, 25 of 35 spec items passed, every failing item on signoff/pending; all four planted faults were caught |

The rows locked_hd3 (-42.0 dBc at ss_cold), hd3 (-42.2 dBc), cm_hd3 (-40.7 dBc) and cmfb_stability (49.4 deg at ff_cold, node n1) were met. The drawn OTA's own configuration ran the cmfb bench in place for 245 s, against a few seconds before. The five lock runs ended between 1066 and 1198 s after the start of .ci/run, the three wake runs between 1789 and 2229 s and the five model runs between 1970 and 2142 s. The spec check took 2272 s and the four planted faults then took 1010 s, of which cascode_buffer_length took 1008 s: with the collapsed VBCN every one of the cmfb bench's 21 operating points at each corner falls back to ngspice's transient operating point, about 25 s each at ff_cold. The times are read from the run folders' files. The figures of the README and the datasheet come from this run, and the run below gave the same.

## CI run with the leaves beside the macro

The whole of .ci/run was run again, in the same way, on a clean clone of the commit that states the output load and the passband gain over the input common-mode window. Against the run above, the Makefile runs the four drawn leaves' configurations one after another beside the macro's two instead of before them, and the other commits since change only documents. Every figure of the rows that the README lists, at every corner, was compared with the run above and was the same to the digits that the runs print.

| Item | Result |
|---|---|
| exit status | 0 |
| wall time | 4029 s (67 minutes) |
| unit and measurement tests | 350 passed in 46.6 s, against 33.1 s in the run above |
| drawn leaves | SIGNOFF PASS for ota, cap_c1, cap_c2 and cap_c3; the planted layout fault substrate_ties_at_ends was caught by the OTA's DRC |
| lost-REF cases | SIGNOFF PASS for megaf_ref, its six rows met |
| sign-off verdict | SIGNOFF OPEN for megaf, 25 of 35 spec items passed, every failing item on signoff/pending; all four planted faults were caught |

The machine ran slower than in the run above: the unit tests, which run alone, took 1.41 times as long, the drawn OTA's cmfb run 1.53 times (375 s) and the macro's spec check 1.30 times (2954 s), so the wall time does not measure the change of the Makefile by itself. The five lock runs ended between 1222 and 1382 s after the start of .ci/run, the three wake runs between 2125 and 2654 s, the five model runs between 2376 and 2536 s and the lost-REF cases at 1905 s. The four planted faults took 1017 s. The wake runs start only when lock runs free their cores, since the tool starts the rows' runs in their order on the macro's 6 cores, so the lock and wake transients follow one another on the critical path. The times are read from the run folders' files.
