Design notes
============

Each entry records a failure met while the circuit was designed, with its
cause and its fix, or the fix still planned where the failure is open. The
figures come from the schematic, in the design runs of each block or of the
whole macro at the corner named, which are not kept. The figures of the
circuit as it stands are those of the README.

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

Gain-boosted cascodes at the hot corners
   A boosted unit with a 16u/1u pair, a 10u/0.5u NMOS cascode and a
   five-transistor booster of 0.4 uA a side gave Gm Rout of 49 at ff_hot
   and 32 at ff, 1.08 V, 125 C against 400 (cmfb bench, schematic). At
   ff_hot the booster's input device on the pair drain ran in triode, so
   the booster's gain was 10, and the fixed PMOS loads stood near triode on
   their flat 0.2 V. A narrow and long booster input, a wider cascode, a
   PTAT drop under the loads and a longer PMOS cascode raised it to 373 at
   ff_hot and 213 at 1.08 V, still short, because the pair and the NMOS
   cascode share the pair's Vgs of about 0.24 V there. With the translinear
   tail law the ff_hot tails reach 20 uA and Gm Rout falls to 163, and at
   1.08 V the fixed loads run in triode. Wider loads lift it to 407 at
   ff_hot but cut the CMFB margin to 29.7 degrees. At ss_hot and 1.08 V the
   PMOS load and cascode share about 0.52 V and each needs about 0.24 V, so
   Gm Rout there falls to 115 with tails of 10.5 uA, against 343 with the
   8.3 uA tails of the bias as built. The unit as built keeps
   its unboosted cascodes. The attempts, their sizes and figures are in
   runs/attempts/gm_rout.md, with the circuit and drawing of the last one
   kept as patches beside it.

Excess delay of a pair out of saturation
   The boosted units lagged 0.9 to 2.1 ns at 1 MHz, though their boosters
   held the pair drains. A copy of the unit with a probe in the pair drain
   put the lag in the pair itself: with 0.105 V across a pair whose
   saturation voltage is 0.17 V at ff_hot, its gate-drain capacitance is a
   large part of its channel's, and that capacitance over the unit's G of
   12.5 uS is the lag. Giving the pair 0.15 V brings the lag under 0.5 ns at
   ff_hot but takes the room from the cascode, so the delay and Gm Rout
   bounds trade against each other within the pair's Vgs
   (runs/attempts/excess_delay.md).

Booster loop margin from a single-sided test current
   The booster loop's margin was read from two units that take a small test
   current into one side, at the cascode gate in one and at the pair drain
   in the other. Part of that current is common mode, and on the drawn unit
   the reading stayed within a few dB of 0 dB from 0.1 to 3 MHz, with its
   crossing moving from 0.02 to 2.6 MHz on small changes. The transconductance
   into held outputs showed at most 2% of peaking at ff_cold and tt. The
   margin is to be read with a differential test current.

Bias
----

Temperature law of the tails
   The tails took 3.5 copies of the PTAT current less one copy of the Vgs
   current, which rises 2.9 times from -40 C to 125 C at the typical process.
   Since both parts scale with 1/R of the rppd corner and the Vgs part is
   larger at ss, the tail at ss_cold was only 2.3 uA against 5.4 uA at
   ff_cold, and the ss_hot tail only 1.55 times that at ff_cold. The hd3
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
   lies with the integrator's bias, not with the OTA or the bias cell. The
   integrator was built again since (Tuning loop below), with
   its VBN-biased sink now one device instead of two in series. The CI runs
   of runs/ci.md with every leaf extracted printed no operating point found
   through the transient fallback at any corner or sample. No run isolated
   which change removed the fault.

Settling of the cascode lines on wake
   A wake bench run at tt and 125 C, with the sleep shortened to 10 us and
   the bias lines saved, put READY 6.5 us after EN on an output still at
   zero. VBCN rose from 0.08 V to its final 0.57 V only 4 us after the
   enable, because its branch charges the gates of the 24 pair cascodes,
   about 29 pF, from a current near 1 uA. VBCP follows VBCN, and while it
   was still near VDD the load replica's cascode was off, so VBP fell to
   0.01 V, every load ran fully on and VCM rose to 1.13 V before it settled
   6 us after the enable. The slave's response at the highest Vtune of that
   window is 1.26 MHz. The cold path is not affected, since its clamp is
   released 120 us after the enable. VBCN is now driven by a unity-gain
   buffer from its reference, which stands on 370 kOhm, and EN starts the
   bias at once instead of at the fourth REF edge. In the bias bench VBCN
   then settles within 5 mV 2.3 us after the enable at tt, against 11.4 us
   before, and the wake bench at 125 C gives an edge of 0.951 MHz at ff_hot
   and 0.977 MHz at tt with an output error at READY of 0.06 and 0.01 mV.
   At ss_hot VBN itself takes 3.0 us and VBCP 3.7 us to settle within 5 mV,
   so the bias_lines row is missed there.

Offset of the cascode buffer
   With the pull-up copying its diode four times and the sink made of two
   tail fingers, the sink's higher Vds left VBCN 2.3 to 10.8 mV under its
   reference over the corners (bias bench). A five-fold copy moved it to 3
   to 25 mV over the reference. The four-fold copy stays, and the sink now
   stands under a diode at the pair's density, so that its Vds equals the
   buffer tail's. VBCN then sits within 3.5 mV of its reference at every
   corner, and the lines settle within 5 mV after 3.11 us at ss_hot, where
   VBCP is the slowest, so the bias_lines row is still missed there.

Tail law from a translinear loop
   A loop of weakly inverted NMOS that gives PTAT squared over the Vgs/R
   current, with no difference of currents, first spread 1.44 times from
   ss_cold to ff_cold in its PTAT input alone, because the beta
   multiplier's M2 read the kit's drain-induced barrier lowering as
   current. Cascodes that hold the multiplier's drains level bring that
   spread to 1.28, near rppd's 1.22. The law then gives 2.47 uA at ss_cold,
   6.58 uA at tt and 20.4 uA at ff_hot (bias bench), a rise of 2.53 times
   from ff_cold to ss_hot against the 3.1 asked for and a pair gm ratio of
   1.22 against 1.4. The Vgs/R current carries the Vth corner as well as
   rppd, so the fast corners run 1.8 times above the slow ones at each
   temperature. Half the PTAT current added to the denominator gives 2.93
   uA at ss_cold and 17.0 uA at ff_hot, but a ratio of only 1.03. The bias
   as built keeps its subtracted law (runs/attempts/pair_gm_ratio.md).

HD3 at the locked Vtune
   The lock bench now carries the hd3 row's tone after READY, and at ss_cold
   it gave -39.91 dBc, where the hd3 bench, which holds Vtune at the master's
   quadrature, gave -40.2 dBc. The loop locks 11 mV above quadrature there
   (residual tuning error +2.82%), and on tails of 2.28 uA the unit's HD3
   worsens by about 0.03 dB per mV of Vtune. The tail law now subtracts 0.96
   of the Vgs current, so the tails rise 9.2% at ss_cold, 2.5% at tt and 0.7
   to 3.3% at the other corners. The locked HD3 at ss_cold is then -42.0 dBc,
   the residual falls to +2.19%, the hd3 bench gives -42.2 dBc and the cm_hd3
   row is met with -40.7 dBc at ss_cold and the input 30 mV low. The supply
   at tt rises by 5.8 uA to 256.4 uA. These figures come from ``signoff sim``
   runs of the lock, hd3 and quadrature benches at each corner, with the unit
   OTA and the capacitor arrays extracted.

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
   integrator output. The first circuit's hold switch was therefore a
   transmission gate.

Gate follower level
   The triode gates are driven from Ctune by a PMOS source follower. The
   first follower, one device of W/L 1 and 1 um2 of gate at 1 uA, needed a
   Vsg of 0.38 V at ff_hot to 0.55 V at ss_cold in an operating point of the
   follower alone at the five corners. With the gates locked near 0.6 V that
   left Ctune between 0.05 and 0.22 V, below the reach of a cascoded output.
   The follower is now W/L 16 with the same 1 um2 of gate (w=4u l=0.25u),
   which needs 0.23 to 0.46 V.

Output stage near the low rail
   Over the corners and both ends of the lock range Ctune runs from 0.14 to
   0.89 V. The first
   output stage, a wide-swing cascode mirror with its drains about 4 Ut above
   VSS, gave A0 of 1214 at tt with Ctune at 0.234 V in the integrator bench,
   since its NMOS cascode had 0.115 V and a gm/gds of 21. A booster with a
   PMOS pair, which senses the mirror drains near 0.1 V and holds the output
   side at the diode side, raised A0 to 11500 there.

Booster offset
   The booster's load diodes first ran at about twice the density of the
   cascode reference. Its output then sat 70 mV from its diode side, and at
   ff_hot the mirror drains stood 5.5 mV apart, which put the input offset at
   -574 uV at the low end. Diodes at the cascode reference's density brought
   it to -413 uV.

Sleep switches of the output stage
   The switches that hold the output stage's gates at the rails in sleep
   were first of one square. At ff_hot the one on the mirror gate still
   conducted a few nA while the bias ran, since a kit NMOS of one square
   conducts about 10 nA at zero Vgs there. The input offset at the low end
   moved by 70 uV. A switch of W/L 0.075 still left -343 uV, and without any
   switch on the mirror gate the offset is -77 uV. The other gates keep
   switches of W/L 0.075.

Sleep keeper on the output
   The keeper first held the parked output itself. At ff_hot the output
   stage, off with its gates at the rails, still sank tens of nA, and the
   keeper, whose tail carries 65 nA there, stood 400 mV below Ctune in the
   hold case of the integrator bench. The hold switch is now two NMOS devices
   in series, and the keeper holds their middle node and the preset switch's.
   Its only loads are the off currents of the long outer devices, and it
   stands 60 mV below Ctune at ff_hot, which leaves the inner devices' gates
   0.57 V below both of their sides. Ctune then loses 0.03 nA.

Operating points of the integrator bench
   With the hold case's Ctune floating at time zero, every operating point of
   the bench at ff_cold failed and fell back to a transient one, which left
   the gain circuit's output latched at VSS. The hold case now presets Ctune
   from time zero.

Loop time constant over the corners
   The integrator's unity-gain frequency on Ctune spans 2.5 times over the
   corners, since the pair runs in weak inversion on the bias's flat tail
   current. With Ctune of 40 pF it was 119 kHz at ss_hot, and in the loop
   bench at ss_hot, with the first OTA's K_t of 1.9 per V, Vtune settled
   with a time constant of about 26 us. It was still moving when the
   reference stepped, and the bench read a step of -5.8 mV where +10 mV was
   due. Ctune is now 32 pF, which puts the unity gain between 149 and
   369 kHz. With the detector's 0.42 mV per 1% and the 100 kHz ripple pole
   that gives a time constant of about 15 us at K_t of 2 per V and about 14%
   of overshoot at 5 per V, by calculation. A tail current that rises with
   temperature, as the unit OTA's will, narrows the span.

Random offset of the integrator
   In 20 mismatch samples of the integrator bench at tt the input offset has
   a sigma of 255 uV, so 0.77 mV at three sigma against the 0.63 mV budget.
   The pair alone gives 208 uV at 700 um2 a device, and the folding sources,
   the output mirror and the booster pair add the rest. The budget leaves no
   room for them at this pair area. Folding sources of twice the length, for
   less gm against the pair, took 0.1 V from the PMOS cascodes and lowered A0
   at the upper end at ss_hot from 5417 to 2432. A mirror of 432 um2 and a
   booster pair of 32 um2 brought the sigma to 234 uV, but the mirror's pole
   moved down and the loop bench overshot by 17.1% at tt and 31.7% at
   ff_cold, against 14.4% and 29.5%. Neither change was kept.

Loop bench with the first unit OTA
   The loop bench still runs the first circuit's unit OTA, whose gates lock
   between 0.38 and 0.56 V. Ctune then sits at 0.06 to 0.22 V, below the
   output's range, and the loop locks on the output stage's reduced gain.
   With K_t of 13.9 and 19.5 per V at ss_cold and ff_cold, two to four times
   the new bound, the 2% step overshoots by 31.0% and 29.5% there. The bias
   still presets in the gates' domain, so Ctune starts one follower Vsg
   above its lock, and at ss_hot Vtune is still settling when the reference
   steps, which reads as a step of 4.9 mV where 10 mV is due.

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

Unit OTA layout
---------------

Metal2 area at the tie contacts
   The substrate and N-well ties reach their spines through a stacked Via1
   and Via2. A Metal2 pad of 0.3 um square there has 0.09 um2, under the
   0.144 um2 of rule M2.d, and DRC flagged all eight. The pads are now
   0.6 um long.

Coupling into the bias lines
   In the first layout each channel ran its nets' tracks side by side. The
   SENSEP track of the sense row lay between the VBN and VCM tracks, and the
   extraction gave 3.8 fF from SENSEP to VBN and 4.1 fF to VCM, against 0.26
   and 0.02 fF from SENSEN. The cmfb bench then read a common-mode crossover
   of 4 kHz and 33 degrees of margin at the typical corner, where the
   schematic gave 62 degrees (see Benches, Shared bias in the cmfb bench).
   Every channel now has a VSS or VDD track between any two others, VBN runs
   outside the VSS spine, and the two nets of each matched pair have tracks
   of equal length. The couplings from the sense and input nets into the
   bias lines fell to 0.1 fF or less, and the larger ones that remain, such
   as the cascode gate VBCN to its own drain and source, agree between the
   sides within 0.05 fF.

Wiring capacitance of the shielded channels
   With shield tracks at a track pitch of 0.62 um the outputs carried 46 fF
   of wiring each, against the 30 fF that the schematics estimate, and the
   cell 830 fF in all. At a pitch of 0.8 um the outputs carry 36 and 37 fF
   and the cell 612 fF, and the cell grew from 118 to 133 um in height. The
   two nets of each matched pair also take neighbouring tracks, and their
   wiring then agrees within 3% on the outputs and within 10% on the load
   nodes cp and cn.

Slave edge with the unit OTA extracted
   With every unit OTA simulated from its extracted netlist, the slave edge
   with the master at quadrature fell by 1.9% at ff_hot, to 0.930 MHz with
   the input common mode 30 mV low, and rose by 0.5% at ss_cold, to
   1.031 MHz with it 30 mV high (quadrature bench). The OTA's wiring adds
   about 240 fF a side to the slave's first node, where five units meet,
   and 120 to 135 fF to each of the other slave and master nodes
   (runs/ota_in_macro.md). A common trim of the three arrays moves every
   corner alike and cannot bring both ends inside the limits, so the edge,
   wake_edge and cm_edge rows stand in signoff/pending. The planned fix
   sizes the ladder and master capacitors each less the extracted
   capacitance of its own nodes, and then looks for the part of the shift
   that differs between the corners.

Slave capacitors
----------------

Plate-to-plate coupling of small units
   The first arrays held 24, 16 and 20 units of 9.25 to 9.40 um in four
   columns, with a P bus and an N bus in each channel between the columns.
   The extracted C2 then carried 68 fF between P and N beside its units,
   2.9 to 3.5% above them over the corners against the 1% row. A unit alone
   adds about 0.6 fF, where its TopMetal1 edge faces its own Metal5 margin,
   and the buses added the rest wherever they ran beside a plate of the
   other net. Wider channels and row gaps brought the coupling down to
   20 fF only at three times the area. Each array is now a row of four units
   of 18.9 to 22.7 um with one strap above and one below, and the coupling
   is 0.47 to 0.65% at the worst corner.

TopMetal1 of the kit's cmim
   The cmim PCell draws its TopMetal1 from 0.4 um inside the MIM to 25 nm
   outside it, as its Vmim array happens to fit the size. With the VSS ring
   1.5 um from the MIM, the C2 dummies of 18.855 um left 1.48 um of
   TopMetal1 space (TM1.b). The ring now stands 2 um off. The tabs at the
   centre of such a unit also fell off the 5 nm grid, and the script now
   snaps every box and via to it.

PCell parameters of the via stack
   The via stack PCell read its via counts as strings, failed inside the
   kit's code, and KLayout went on with the cell. The script now passes
   counts as numbers and sizes as strings with units, and stops on a PCell
   that draws nothing.

Reference of the capacitor benches
   The first runs of the row arrays still compared each with the units of
   its first array, so C1 read 0.42% at tt where its own units give 0.47%. The
   reference in each bench now has the count and size of its cell's
   schematic, and a schematic run of each bench reads 0%.

Edge after extraction
   With the arrays simulated extracted, the slave edge with the master at
   quadrature fell from 0.948 to 0.939 MHz at ff_hot with the input common
   mode 30 mV low, under the 0.94 MHz limit. The extraction adds the
   coupling between the plates and 17 to 23 fF of bottom plate on each
   node, against the 10 fF share that the wire estimates gave up. The
   arrays now aim 1.5% under the ladder's values, which centres the edge
   between the ff_hot and ss_cold corners (see runs/attempts/cm_edge.md).

Common-mode capacitance of n2
   The slave's second node carries the floating C2 array and only
   parasitic capacitance to ground, and its common-mode loop, driven by the
   CMFB of two unit OTAs together, had 42 to 44 deg of phase margin at
   ff_cold against at least 45. The C2 array now holds one grounded unit on
   each side at the ends of its row, PABBAN, with the MIM's bottom plate on
   VSS so that the node sees the top plate. Each grounded bottom plate joins
   the end dummy's, whose tab runs on to the VSS ring, and each strap stops
   short of the other side's grounded unit. The two grounded units count
   half a unit differentially.

   A unit of 17.64 um meets the 2.1134 pF target with four and a half units
   by the kit's area and edge terms. The four 18.77 um units of the former
   array held 2.1259 pF by the same terms, where the table of
   cells/capacitors.py gave 2.1139 pF from the area term alone. With
   17.64 um the extracted array held 0.35% less differentially, and the
   quadrature edge rose 0.20% at tt and 0.18% at ff_hot. The unit is now
   17.67 um, which keeps the extracted differential capacitance within
   0.02%.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Former array
        - Grounded units
      * - Plate-to-plate, extracted, tt
        - 2.1352 pF
        - 1.8974 pF
      * - Each plate to ground, extracted, tt
        - 16.5 to 17.7 fF
        - 492 fF
      * - Differential, extracted, tt
        - 2.1438 pF
        - 2.1434 pF
      * - Quadrature edge, tt, input at VCM
        - 0.9916 MHz
        - 0.9917 MHz
      * - Quadrature edge, ff_hot, input at VCM
        - 0.9346 MHz
        - 0.9346 MHz

   Each plate's 492 fF is its grounded unit of 471 fF and 21 fF of bottom
   plates and straps beside it (cap_c2 bench). The array measures
   177.4 x 77.0 um, and its plate-to-plate row reads 0.75% at ff_cold. The
   model reads the grounded units through each plate's ground term of its
   loads run, and its mismatch scales the floating units only.

   The cmfb bench then gives n2 at least 65.0 deg, at ff_cold, its worst
   corner. The worst node is now n1,
   with 49.4 deg at ff_cold and Vtune 0.55 V (``signoff sim`` of the cmfb
   bench at each corner, unit OTA and arrays extracted).

Benches
-------

Sequencer in AC runs
   The sequencer runs in Icarus through d_cosim, whose Icarus process serves
   one analysis only. The AC runs after the lock transient then warned of
   mismatched ports and voided the run. The benches now write Vtune to a raw
   file, and benches/slave_copy.py runs the same netlist again without the
   macro for the slave copy's AC response and the settling time.

Copies in the whole-macro transients
   The slave copy and the master copy stood in the transient decks, with
   their bias off, so that the copy run could reuse the deck. Their devices
   were still evaluated at every time step, 12 of the lock deck's 24 unit
   OTAs and 8 of the wake deck's 20, and the whole CI run took 60 minutes.
   The copies' fixtures now live in benches/copy_slave.cir and
   benches/copy_master.cir, which benches/slave_copy.py adds to the copy
   run only. The lock run at tt took half its former time with every figure
   unchanged within 0.02% (runs/copy_run/), and the whole CI run took 37
   minutes with every row's figure as before (runs/ci.md).

Time step stop in the refgap run
   The refgap run at tt stopped with a time step too small at 200.7 us, on
   the REF node, in the CI run of the drawn leaves. That is the instant at
   which the short-gap flag's snap latch trips after REF stops together with
   EN, and the flag then fell in 0.2 ns on a line with no load but the gates
   it drives, while the sequencer's bridges and the hold gate switched with
   it. The control lines between the sequencer, the detector, the gates and
   the blocks that they switch now carry 10 fF of estimated routing each,
   and the refgap run at tt passes that instant and meets its three rows.
   The short-gap trip time at tt moved by less than 2 ns (refdet bench).

Loop bench stimulus
   The loop bench's preset drive was inverted, so the preset switch stayed
   closed after the cold start and held Vtune near Vpreset. The bench showed
   a lock 12 mV off quadrature and 40% overshoot until the drive was
   corrected. Its change of reference frequency also slipped half a period,
   which kicked Vtune the wrong way, and is now made where both drives are
   high.

Time step of the lock bench
   The lock bench at ff_cold stopped at 67.5 us with a time step too small,
   on a REF edge, with a largest step of 20 ns. The same run with Gear of
   second order stopped at the same point, and the run with a largest step
   of 10 ns ran through. The lock bench now uses 10 ns.

Measurement slips caught by the measurement tests
   The hd3 window held one repeated sample at its end, which let the
   fundamental leak into the third harmonic by up to 1.5 dB. The loop bench
   sampled Vtune at the old reference period after the step. A unit without
   a CMFB crossover kept the previous unit's crossover. A flat Vtune printed
   an overshoot of 0. The lock and wake benches saved only the transient's
   nodes, so the AC runs on the slave copy printed nothing. Each was fixed in
   the bench, and tests/test_measurements.py now covers it.

Shared bias in the cmfb bench
   The cmfb bench ran its common-mode loops, its open-loop gain units and
   its transconductance units in one AC run on one bias. The gain units
   swing their outputs by Gm Rout, 390 to 550 at the typical corner, and in
   an extracted unit a difference of a fraction of a femtofarad between the
   P and N nets' coupling into VBN and VCM carries part of that swing into
   every common-mode loop. With the first shielded layout the loop gain
   still fell to 11 dB near 30 kHz and rose again, and the unwrapped phase
   put the margin at 423 degrees. With the differential drives at zero the
   same netlist gave a clean loop. The differential tests now run on a bias
   of their own. The schematic's margin at the typical corner moved from
   62.1 to 65.7 degrees, since the common-mode units' bias now serves six
   units instead of sixteen.

Common-mode loops in place
   The cmfb bench first read one unit's loop with its inputs at VCM and its
   outputs loaded by one unit's input and 30 fF, or by 1 pF. In the slave
   two units, xg21 and xg23, drive n2, and their loops act on that node
   together. The bench now reads every node of the slave and the master in
   place, in copies of both cells whose units sense on nets of their own,
   by Middlebrook's double injection at both window ends. n2 is the worst
   node at every corner, with 41.5 degrees at ff_cold and Vtune 0.94 V.
   With n2's own loops open, the node's admittance at DC at ff_cold is
   -0.23 uS against 33 uS from the two units' loops, since its common mode
   comes back in phase from n1 and the output through the pairs'
   common-mode gain. Its loop gain therefore starts from -180 degrees, and
   with n1 and the output held in the AC run it starts from 0 degrees.

Model block runs on the bias's VCM
   The model's unit fixtures first held the unit's ports on sources
   referenced to the bias's VCM output. The held outputs then sank the
   unit's DC imbalance into VCM, a few tens of nA, which moved VCM by up to
   4 mV between runs. A Vth step of 1 mV on a PMOS load, which cannot change
   the differential Gm into held outputs, seemed to change it by 1.1%, and
   the model's edge sigma at tt came to 1.75% against 0.94% in the
   quadrature bench's 30 mismatch samples (``signoff sim`` of both benches
   at tt). The fixtures now hang on an ideal copy of VCM, the PMOS steps
   move Gm by under 0.001%, and the model's sigma at tt is 0.96% in the
   same run.
