Design notes
============

Each entry records a failure met while the first circuit was designed, with
its cause and its fix. The figures come from the schematic, in the design
runs of each block at the corner named, which are not kept. The figures of
the finished circuit are those of the README.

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
   With one CMFB pair sensing both outputs, the sense devices run in weak
   inversion and their summed current grows with the square of the
   differential swing. The output common mode then moved at twice the signal
   frequency, and the next unit's triode device, whose conductance follows
   its source voltage exponentially, turned that into third harmonic. HD3 was
   about -31 dBc at the typical corner. Two pairs, each comparing one output
   with VCM, have no such term, and HD3 fell below -40 dBc at every corner.
   Lower tail currents, which let the pair's compression cancel the triode's
   expansion, were tried first and gave -39.7 dBc at tt, but the pair's gm
   at ss_hot could then no longer reach the slave's Gm.

Common-mode level
   The plan put VCM near 0.78 V on the assumption of an input pair Vgs near
   0.58 V. The kit's low-voltage NMOS needs about 0.4 V at 5 uA, so the
   replica sets VCM near 0.58 V at the typical corner, which keeps about
   0.18 V on each tail.

Triode device in moderate inversion
   The first unit locked its triode device between 45 mV below and 120 mV
   above threshold. The unit now has a pair of W/L 4 (16 um2), a triode
   device of W/L 0.25 (16 um2) and tails of six 2 um fingers that follow the
   bias's rising law. With a pair of W/L 2 and the same triode device the
   quadrature bench locked ss_hot at 1.147 V with a 0.866 MHz edge, and with
   a pair of W/L 4 and a triode device of W/L 0.33 ff_cold had a K_t of 9.1
   per V. The pair of W/L 2 gave the lowest K_t at ff_cold (4.5 per V), but
   its pair runs in strong inversion at ss_hot, where its gm fell to 0.7
   times that at ff_cold.

Pair headroom at 125 C
   With the pair sources lifted to 0.27 V and the cascode bias unchanged, the
   pair kept only 0.11 V of Vds at ss_hot. Its output resistance collapsed,
   and the master reached no quadrature below 1.25 V at ss_hot and ff_hot
   (quadrature bench, edge 0.45 and 0.61 MHz). The cascode bias now stands
   0.45 V above VSS plus the cascode's Vgs, and the pair sources sit near
   0.24 V at 125 C. With them at 0.29 V the cmfb bench gave Gm Rout of 31
   and 67 at ss_hot, and at 0.24 V it gives 64 and 83. With the input
   common mode 30 mV low the hd3 bench gives 0.19 V on the pair sources at
   the negative peak at ss_hot, 20 mV short of the plan's 0.21 V.

Output common mode of the units
   With the fixed loads copied from one load finger over one tail finger,
   the outputs sat 5 to 15 mV off VCM at the hot corners in an operating
   point of one unit, because the tails, the CMFB tails and the replica's
   sink stood at different Vds and the tails run in moderate inversion at
   125 C. CMFB sense devices of 2/12 um, matched to the pair's current
   density, did not help, since their threshold differs with length. The
   fixed loads now take their bias from a replica of a whole side of the
   unit (see Bias), the control and sense diodes have their own cascodes, and
   the sense devices are 8/2 um for more loop gain. The quadrature bench
   prints cm_offset_mv of 0.05 to 1.6 mV over the corners.

Length of the PMOS cascodes
   Cascodes of 2 um length, meant to cut the replica's DIBL error, left the
   ss_hot cascode 0.15 V of Vsd and moved the output common mode to 9 mV
   below VCM. They stay at 1 um.

Gm Rout at the hot corners
   The output sits at the input's common mode, so the pair and its cascode
   share the pair's Vgs, about 0.32 V at ff_hot. With cascodes of W/L 10
   the ff_hot slave edge was 0.900 MHz (quadrature bench) with a DC gain of
   -0.73 dB. Cascodes of W/L 30 and a cascode bias 0.09 V lower raised it to
   0.953 MHz, but the cmfb bench still gives Gm Rout of 44 and 56 at ff_hot
   and 80 and 142 at ss_hot against the 200 that the plan asks for.

Gm against input common mode
   The cmfb bench gives -0.08 to -0.49% per mV at the top of the window and
   -0.69 to -1.78% per mV at its bottom, 0.55 V, which lies below the lock of
   every corner, with the triode device near threshold. The plan's bound of
   0.65% per mV holds only at the top of the window.

Random common-mode offset
   In the 30 mismatch samples at ss_cold and ss_hot the worst node's common
   mode sits 1.0 to 13.5 mV from VCM (quadrature bench, cm_offset_mv), while
   the nominal runs stay under 2.6 mV. The CMFB loop gain at ss_hot is only
   about 41 dB, so the random part of the load, tail and sense currents
   shows as common-mode offset. The edge still holds within 0.98 to 1.04 MHz
   in every sample.

Bias
----

Temperature law of the tails
   The tails take 3.5 copies of the PTAT current less one copy of the Vgs
   current, which rises 2.9 times from -40 C to 125 C at the typical process.
   Since both parts scale with 1/R of the rppd corner and the Vgs part is
   larger at ss, the tail at ss_cold is only 2.3 uA against 5.4 uA at
   ff_cold, and the ss_hot tail is only 1.55 times that at ff_cold. The hd3
   bench gave -41.6 dBc at ss_cold with that tail, so a steeper law cannot
   take more from the cold slow corner. A wider beta multiplier core (M1 and
   M2 four times wider) was tried to move the PTAT core into weak inversion,
   and it left the ss to ff ratio of the PTAT current at 0.71, so it was not
   kept.

Level of the pair sources
   A flat 5 uA through the VCM replica put the pair sources at 0.16 V at
   ff_hot and 0.30 V at ss_cold, because the tails' Vgs grows with their
   current. One load finger, which carries the tails' law, now adds its
   current to the replica's source resistor, and the pair sources sit at 0.24
   to 0.29 V over the corners.

Loads' Vsd
   The PMOS cascode bias took its drop from a tail finger's current, which
   with the new law ran from 0.11 V at ss_cold to 0.43 V at ff_hot. A PTAT
   drop still left the ss_hot cascodes with 0.09 V. The drop now comes from
   the PTAT and Vgs currents in the shares that keep it flat near 0.2 V.

Preset through the follower copy
   The replica's triode gates are driven through a copy of the PMOS follower
   between Ctune and the triode gates, so VPRESET is in the Ctune domain.
   With the replica cascode's drain on VPRESET, now one Vsg lower, the
   replica pair ran out of Vds and the preset landed 140 to 250 mV above the
   quadrature lock at tt and ff_hot. An NMOS follower now takes the servo
   node down to VPRESET. The target current scales with 1/R of the rppd
   corner while the lock scales with the cap_cmim corner, so the slow and
   fast corners land on opposite sides of the lock.

Operating point at ss_cold
   With the tails' law on VBN, the integrator's VBN-biased devices carry
   about 0.4 uA per finger at ss_cold instead of 1 uA. The quadrature and
   hd3 benches at ss_cold then reach their operating point only through
   ngspice's transient fallback, and each run takes about four times as long.
   The same deck without the integrator converges directly, so the fault
   lies with the integrator's bias, not with the OTA or the bias cell.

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
   option rshunt) lets the block benches and mismatch samples converge and
   adds about 1 pA at 1 V, far below the 1.1 nA leakage budget of Vtune. The
   whole-macro benches start instead from a 1 us supply ramp with the
   transient's initial conditions, which is the macro's real power-up.

Preset of Vtune
   The first preset replica could source 2 uA, so the 8 us preset left the
   40 pF of Ctune at 0.2 V, below the triode threshold. The master then had no
   gain and the loop drifted down to 0.1 V. Three replica units in parallel
   source 6 uA and bring Vtune to Vpreset within the preset window.

Integrator latch
   The mirror-cascode boosters returned their current through the mirror's
   degeneration resistors. When the output was driven low the booster turned
   off, the degeneration voltage fell and the mirror held the output low,
   which showed as a 4.8 mV hysteresis in a DC sweep. The boosters now return
   to VSS.

Hold switch
   A series NMOS and PMOS hold switch left the PMOS near its threshold at the
   lock voltage, and the ripple that it rectified put Vtune 30 mV above the
   integrator output. The hold switch is a transmission gate.

Benches
-------

Sequencer in AC runs
   The sequencer runs in Icarus through d_cosim, whose Icarus process serves
   one analysis only. The AC runs after the lock transient then warned of
   mismatched ports and voided the run. The benches now write Vtune to a raw
   file, and benches/slave_copy.py runs the same netlist again without the
   macro for the slave copy's AC response and the settling time.

Loop bench stimulus
   The loop bench's preset drive was inverted, so the preset switch stayed
   closed after the cold start and held Vtune near Vpreset. The bench showed
   a lock 12 mV off quadrature and 40% overshoot until the drive was
   corrected. Its change of reference frequency also slipped half a period,
   which kicked Vtune the wrong way, and is now made where both drives are
   high.

Measurement slips caught by the measurement tests
   The hd3 window held one repeated sample at its end, which let the
   fundamental leak into the third harmonic by up to 1.5 dB. The loop bench
   sampled Vtune at the old reference period after the step. A unit without
   a CMFB crossover kept the previous unit's crossover. A flat Vtune printed
   an overshoot of 0. The lock and wake benches saved only the transient's
   nodes, so the AC runs on the slave copy printed nothing. Each was fixed in
   the bench, and tests/test_measurements.py now covers it.
