# Time step of the whole-macro benches

The lock, wake and refstop benches are the longest transients of the sign-off run and set its end. This record holds the runs that tested whether their largest time step can be relaxed. A relaxation is kept only where a run at tt shows every printed figure unchanged within 0.2% and the run is clearly faster.

## Runs

Each bench was run as it is and as relaxed with `signoff sim signoff/megaf.toml BENCH --corner tt --samples 0`, the wake bench with `--at temp=125`. Every figure comes from the schematic, with the slave's capacitor arrays extracted from the layouts that `make layout` draws. The two runs of a pair ran in separate copies of the project, started together for the lock and refstop benches and 11 minutes apart for the wake bench. Other work kept the machine's load average at 6 to 7 on its 8 cores, so a wall time compares only with the other run of its pair. The wall time covers the whole `signoff sim` command, the transient and the bench's script on the slave copy.

The full printed output of each run is kept in runs/time_step/. The tables of figures were made by benches/compare_runs.py from those outputs. A change is relative to the figure as it is, except for the figures that sit near zero, where the table names the scale. A change of dc_gain_db is judged against 8.686 dB, so that it reads as the relative change of the linear gain. A change of residual_error_pct is judged against 100, so that it reads as the relative change of the edge that the figure compares.

## What sets the step

The lock bench writes every accepted time point of Vtune to its raw file, so its runs show where the solver spends its steps. The same REF clock and macro run in all three benches.

| Time points | Largest step 10 ns | Largest step 20 ns |
|---|---|---|
| whole run of 165 us | 47932 | 41912 |
| within 5 ns after a REF edge | 28642 | 28264 |
| at the largest step | 15275 | 3380 |
| other | 4014 | 10267 |

About 60% of the steps fall within 5 ns after a REF edge, where the kit inverter that drives REF and the gates and switches behind it switch. There the step falls to 10 to 20 ps, for about 85 points on each of the 330 edges, whatever the largest step. Between edges the 10 ns step is the limit. With 20 ns the truncation error takes over at about 15 ns, so the number of steps falls by 13% and the transient's wall time by 7%. The sequencer's d_cosim inputs change on the same REF edges, and its outputs only at the steps of the sequence, so its events fall within those clusters. The meas windows do not bear on the step.

The print step, the first argument of the tran line, does not set these steps. ngspice's transient takes from it only its first step and the edges of a pulse source given none, and the raw file holds the solver's own points, 47932 of them where 16500 print steps would fall. No run was made with a coarser print step.

## Lock bench

The lock bench's largest step was relaxed from 10 ns to 20 ns.

| Run | Wall time |
|---|---|
| 10 ns, as it is | 1389 s, of which the transient 1350 s |
| 20 ns | 1290 s, of which the transient 1255 s |

| figure | 10 ns | 20 ns | change |
|---|---|---|---|
| supply_level | 1.2 | 1.2 | +0.000% |
| en_time | 3.0011e-06 | 3.0011e-06 | +0.000% |
| ready_time | 0.0001315 | 0.0001315 | +0.000% |
| vtune_final | 0.67591 | 0.67638 | +0.070% |
| vtune_ripple | 0.00076221 | 0.00076119 | -0.134% |
| supply_current | -0.00025084 | -0.00025084 | +0.000% |
| vtune_v | 0.67591 | 0.67638 | +0.070% |
| vtune_ripple_mv | 0.76221 | 0.76119 | -0.134% |
| supply_ua | 250.84 | 250.84 | +0.000% |
| ready_us | 128.5 | 128.5 | +0.000% |
| en_time_s | 3.0011e-06 | 3.0011e-06 | +0.000% |
| ready_time_s | 0.0001315 | 0.0001315 | +0.000% |
| preset_end | 1.9502e-05 | 1.9502e-05 | +0.000% |
| vtune_preset | 0.62123 | 0.62123 | +0.000% |
| preset_error_mv | -54.682 | -55.154 | -0.863% |
| edge_mhz | 0.98337 | 0.98521 | +0.187% |
| dc_gain_db | -0.05844 | -0.058442 | -0.000% of the scale |
| ripple_db | 0.63395 | 0.67517 | +6.502% |
| atten_5mhz_db | 45.603 | 45.556 | -0.103% |
| kt_per_v | 3.9327 | 3.9231 | -0.244% |
| settle_us | 30.5 | 30.5 | +0.000% |
| cold_start_us | 128.5 | 128.5 | +0.000% |
| quadrature_vtune_v | 0.67849 | 0.67849 | +0.000% |
| quadrature_edge_mhz | 0.99339 | 0.99339 | +0.000% |
| residual_error_pct | -1.008 | -0.82285 | +0.185% of the scale |

The largest change is 6.5% on ripple_db, so the relaxation fails and the bench keeps 10 ns. The locked Vtune moves by 0.47 mV, which moves the edge by 0.19% and the passband ripple by 0.041 dB, and the preset error and kt_per_v move beyond 0.2% as well. The 20 ns step also stopped the lock bench at ff_cold in an earlier circuit, as the design notes, Time step of the lock bench, record.

## Refstop bench

The refstop bench's largest step was relaxed from 20 ns to 40 ns.

| Run | Wall time |
|---|---|
| 20 ns, as it is | 1955 s |
| 40 ns | stopped after 926 s |

With 40 ns the transient stopped at 150.722 us, 0.72 us after REF stopped, with a time step too small on node REF, and printed no figure. The 20 ns run had reached the same point after about 920 s if it ran at an even rate, so the 40 ns step gave no speed up to there either. The relaxation fails and the bench keeps 20 ns. The figures of the run as it is are these.

| figure | 20 ns |
|---|---|
| supply_level | 1.2 |
| ready_low_time | 0.0001522 |
| ready_return_time | 0.0003005 |
| bias_en_stop | 1.366e-07 |
| vtune_stop | 0.44555 |
| vtune_final | 0.67638 |
| ready_low_us | 2.2027 |
| ready_return_us | 130 |
| bias_en_stopped_v | 1.366e-07 |
| vtune_stopped_v | 0.44555 |
| vtune_v | 0.67638 |
| edge_mhz | 0.98518 |
| dc_gain_db | -0.058138 |
| ripple_db | 0.67549 |
| atten_5mhz_db | 45.557 |

The relocked Vtune of 0.67638 V and the edge of 0.98518 MHz match the lock bench at 20 ns, 0.67638 V and 0.98521 MHz, rather than the lock bench at 10 ns. The locked figures of the refstop bench therefore carry the error of its 20 ns step against the lock bench.

## Wake bench

The wake bench's largest step was relaxed from 20 ns to 40 ns, with both runs at 125 C.

| Run | Wall time |
|---|---|
| 20 ns, as it is | 1807 s, of which the transient 1801 s |
| 40 ns | 1727 s, of which the transient 1722 s |

| figure | 20 ns | 40 ns | change |
|---|---|---|---|
| supply_level | 1.2 | 1.2 | +0.000% |
| wake_time | 0.00025 | 0.00025 | +0.000% |
| ready_time | 0.0002565 | 0.0002565 | +0.000% |
| sleep_current | -5.8645e-07 | -5.8642e-07 | +0.005% |
| ready_us | 6.5006 | 6.5006 | +0.000% |
| sleep_ua | 0.58645 | 0.58642 | -0.005% |
| ctune_locked | 0.43091 | 0.43231 | +0.325% |
| ctune_wake | 0.43084 | 0.43225 | +0.327% |
| droop_mv | -0.0681 | -0.0655 | +0.001% of the scale |
| vtune_wake_low | 0.74455 | 0.74594 | +0.187% |
| vtune_wake_high | 0.74575 | 0.74715 | +0.188% |
| vtune_wake_low_v | 0.74455 | 0.74594 | +0.187% |
| vtune_wake_high_v | 0.74575 | 0.74715 | +0.188% |
| output_locked | 0.048144 | 0.048145 | +0.002% |
| output_ready | 0.048154 | 0.048153 | -0.002% |
| output_locked_mv | 48.144 | 48.145 | +0.002% |
| output_error_mv | 0.01046 | 0.00812 | -0.234% of the scale |
| window_edge_low_mhz | 0.97069 | 0.97352 | +0.292% |
| window_edge_high_mhz | 0.97315 | 0.97592 | +0.285% |
| window_edge_mhz | 0.97069 | 0.97352 | +0.292% |
| wake_edge_mhz | 0.97069 | 0.97352 | +0.292% |

Two figures sit near zero. A change of droop_mv is judged against the held Ctune of 430.91 mV, on which the droop is read, and against itself it is 3.8%. A change of output_error_mv is judged against its limit of 1 mV, and against itself it is 22%.

The largest change is 0.33% on ctune_wake, and the wake edge moves by 0.29%, so the relaxation fails and the bench keeps 20 ns. The Vtune that the loop holds before sleep moves by 1.4 mV on Ctune, and the Vtune window after READY by the same amount. The run was 4% faster, which from two runs that did not run side by side is not clearly faster.

## Length of the scenarios

No bench simulates much time after its last measurement.

| Bench | End of the transient | Last measurement | Time after it |
|---|---|---|---|
| lock | 165 us | Vtune averaged from 150 us to 165 us | none |
| refstop | 320 us | Vtune averaged from 305 us to 320 us | none |
| wake | 280 us | Vtune window to 20 us after READY, 276.5 us at tt | 3.5 us |

The lock bench averages Vtune from 18.5 us after READY. The refstop bench's READY returns at 300.5 us, 130 us after REF, and its average starts 4.5 us later. The wake bench sleeps for the 100 us that the specification states. Its 3.5 us after the window is 1.3% of its transient and keeps the window inside the run for a READY as late as the 10 us that the specification allows, so no scenario was shortened.

## Result

No relaxation passed, and the three decks keep their steps, 10 ns in the lock bench and 20 ns in the wake and refstop benches. Their wall times are therefore unchanged by this work.

| Bench | Step as it is | Relaxed step | Outcome | Wall time as it is | Wall time relaxed |
|---|---|---|---|---|---|
| lock | 10 ns | 20 ns | 6.5% on ripple_db | 1389 s | 1290 s |
| refstop | 20 ns | 40 ns | stopped at 150.722 us | 1955 s | none |
| wake, 125 C | 20 ns | 40 ns | 0.33% on ctune_wake | 1807 s | 1727 s |

Even where the figures had held, the gain is small. In the lock bench the 10 ns step bounds a third of the steps and a 20 ns step only 8%, so a doubled step saves under a tenth of the transient. The rest of the time goes to the REF edges.

The locked figures move by 0.07% to 0.33% of Vtune and edge between a step and its double, and by 6.5% on the passband ripple. The figures of the benches as they are therefore carry an error of their own step, smaller than these changes but not shown to be below 0.2%. No run with a step below 10 ns was made.
