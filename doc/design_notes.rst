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

Sequencer and REF detector
--------------------------

Supply current of the short-gap detector
   The first short-gap path copied the full reference current into each of
   two free-running ramps and ran its comparator from a 0.3 um wide tail. The
   refdet bench drew 124 nA at ff_hot against the 100 nA limit. Each new
   branch carried about 10 nA there, and the kit buffer on REF_OK leaked a
   further 18 nA. The ramp sources are now switched off while their ramps are
   reset, the comparator and gain stage use 0.15 um wide devices, the
   long-gap sink is 40 um long and REF_OK comes straight from the restoring
   inverter. The bench then drew 94.7 nA at ff_hot.

Leakage of the snap latch
   The short-gap latch's feedback and release devices were first drawn 0.5 um
   long to cut their off current. At ff_hot they leaked about 17 nA from
   short_detect, ten times more than the minimum-length devices of the
   long-gap latch, and are now of minimum length.

Comparator delay of the short-gap flag
   With the short-gap tail and sink 40 um long, the flag tripped 0.64 us
   after the last edge at ff_hot and 0.94 us at ss_hot. Most of the spread
   came from the comparator's delay at a few nA. At 20 um the spread fell to
   0.58 to 0.82 us for the same ramps.

Threshold divider length
   A divider of 120 um devices saved 2 nA at ff_hot, but the threshold then
   recovered slowly from the comparators' kickback after a long gap. The
   short-gap flag tripped 33 ns early on the next missing pulse at ff_hot,
   and the long gap grew to 2.68 us at ss_hot. The divider stays at 60 um.

Short-gap flag after a long gap
   With a ramp capacitor of 1.25 um the flag tripped 0.58 to 0.79 us after
   the last edge over the five corners. At ff_hot it also tripped three times
   in the first 1.5 us after the return from a long gap, with REF running.
   The return pulls bias_p down by about 17 mV and the threshold by about
   33 mV, and the beta multiplier takes several microseconds to settle, so
   the ramps run fast against a low threshold. A ramp of 1.3 um with a 30 um
   sink also tripped there. A ramp of 1.4 um trips 0.64 to 0.86 us after the
   last edge and stays high while REF runs at every corner, also after a
   return, and is the one built.

   Other cures were run at ff_hot. With the 1.25 um ramp, threshold hold
   capacitors of 6 um cut the threshold's dip to 18 mV, but the flag still
   tripped. A start-up capacitor of 6 um or 9 um left the bias_p kick
   unchanged, and at 9 um the bench drew 177 nA at ff_hot. Capacitors from bias_n to VSS and from bias_p
   to VDD stopped the reference from starting properly at tt (6 um squares
   gave a long gap of 20 us, 12 um squares no trip at all). A run with both
   long-gap ramps clamped near 0.8 V by an ideal diode fixture halved the
   bias_p kick, and the 1.25 um ramp then tripped 0.59 us after the last edge
   and no more while REF ran, so most of the kick comes from the
   long-gap ramps, which charge to the supply during a long gap. Limiting
   their swing with devices of the kit would let the short-gap ramp shrink
   back towards 1.25 um.

Unknown outputs in the timing test
   In Icarus 13.0, $isunknown returned true for outputs whose bits were all
   known, so the first timing test reported an unknown output at every
   change. The test compares the reduction of all outputs with x instead.
   It also checked only on changes at first, and so passed a design whose
   hold output had lost its reset and stayed unknown while reset was held.
   It now also checks after every REF edge.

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
