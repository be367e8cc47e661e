Design notes
============

Each entry records a failure met while the first circuit was designed, with
its cause and its fix. Figures are from schematic simulations at the corner
named, with ideal bias sources unless the bias cell is named.

Unit OTA
--------

Gm Rout of the degenerated pair
   Without cascodes the unit OTA gave Gm Rout of about 25, close to the
   input device's own gm ro, because the triode degeneration raises the
   output resistance no more than it lowers Gm. Cascodes on the pair drains
   and on the PMOS loads raised it above 200 over the window at the typical
   corner.

Common mode of the internal nodes
   With the CMFB sense pair's drains on VDD and the reference device's drain
   on the control diode, the two sides of the CMFB pair had Vds 0.5 V apart.
   The internal nodes sat 14 mV under VCM, the input OTAs then had a higher
   Gm than the rest, and the DC gain was -0.94 dB. A second diode, equal to
   the control diode, now loads the sense pair.

Finger widths of mirrored devices
   The tails were drawn in 5 um fingers against a 2 um wide bias reference
   and ran 15% high, and 7 um PMOS loads ran 8% low. The CMFB had to absorb
   the difference, and the common mode moved 25 to 33 mV. Every mirrored
   device now uses the finger width of its reference, and the CMFB reference
   device is two fingers of the sense devices' width.

CMFB phase margin
   A control diode mirrored 1:2 into the loads gave 44 degrees of margin on a
   lightly loaded node at the typical corner. A 1:1 mirror, with 4 uA of the
   5 uA load fixed, gives about 72 degrees.

Tuning window at ss_hot
   With triode W/L of 0.75 the slow hot master could not reach quadrature
   below 1.0 V, and with W/L of 1 it locked at 0.89 V, where the loop
   integrator's cascoded output has an A0 of 30. W/L of 2 locks ss_hot near
   0.66 V.

HD3 of the slave
   At lock the triode device runs in weak or moderate inversion, where its
   current grows like a hyperbolic sine of its drain-source voltage. HD3 of
   the slave is about -31 dBc at the typical corner. Tails of 2 uA per side
   let the pair's compression cancel most of it (-39.7 dBc at tt, -38.4 dBc
   at ss_cold), but the pair's gm at ss_hot then cannot reach the slave's
   Gm. The row is open, and the attempts are recorded in runs/attempts.

Common-mode level
   The plan put VCM near 0.78 V on the assumption of an input pair Vgs near
   0.58 V. The kit's low-voltage NMOS needs about 0.4 V at 5 uA, so the
   replica sets VCM near 0.58 V at the typical corner, which keeps about
   0.18 V on each tail.

Tuning loop
-----------

Detector load on the master
   The ripple filter's 600 kOhm per side loads the master's second section.
   Without that load the slave edge at quadrature was 1.031 MHz, with 300 kOhm
   and 5 pF per side it was 0.972 MHz. Cm is sized with the detector and the
   integrator gates in place, and the quadrature bench carries the same load.

Integrator output range
   The folded integrator's output holds A0 above 2000 only up to about
   0.72 V at ss_hot, since two stacked PMOS devices need more than 0.23 V at
   125 C. The OTA's triode size keeps every corner's lock below that level.

Operating point of the whole macro
   The self-biased refdet and the beta multiplier left ngspice without an
   operating point for the whole macro, in gmin and source stepping and in
   the transient fallback. A shunt of 1 TOhm on every node (the simulator
   option rshunt) gives the solver a path and adds about 1 pA at 1 V, far
   below the 1.1 nA leakage budget of Vtune.

Benches
-------

Measurement slips caught by the measurement tests
   The hd3 window held one repeated sample at its end, which let the
   fundamental leak into the third harmonic by up to 1.5 dB. The loop bench
   sampled Vtune at the old reference period after the step. A unit without
   a CMFB crossover kept the previous unit's crossover. A flat Vtune printed
   an overshoot of 0. The lock and wake benches saved only the transient's
   nodes, so the AC runs on the slave copy printed nothing. Each was fixed in
   the bench, and tests/test_measurements.py now covers it.
