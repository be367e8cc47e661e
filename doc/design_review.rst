Design review
=============

The plan was reviewed before design work began, and the failing cases below
were found by working them through the plan. The fixes are part of the
architecture as built. The last column names the bench, row or run that
covers each case. A case whose test is not built yet says so, and the test is
listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A unit OTA with Gm Rout of 40 pulls the locked edge to about 0.87 MHz,
       and even Gm Rout of 200 leaves it 2% low.
     - high
     - The input pair and the loads are cascoded with long channels, and the
       ladder capacitors and Cm are sized with the measured node loading.
     - cmfb bench prints ``gm_rout_low`` and ``gm_rout_high`` at the window
       ends. Rows edge and mismatch_edge at every corner, and row model_edge,
       whose model takes each unit's output conductance from its block run.
       Gm Rout stays under 200 at the hot corners and is listed as open.
   * - F2
     - A master section made of a single OTA fed back to its own input is a
       conductance, so the detector sees the square wave at any Vtune.
     - high
     - Each master section is an input OTA and a fed-back OTA, 12 unit OTAs in
       all.
     - quadrature bench prints each section's gain and phase at 1 MHz.
   * - F3
     - NMOS beta falls 3.6 times from -40 C to 125 C, so a window sized at one
       temperature rails at the other.
     - high
     - The triode size is chosen so that the slow hot corner locks under the
       window top of VDD - 0.1 V.
     - lock bench prints ``vtune_v`` at every corner. The README gives its
       distance to the window ends.
   * - F4
     - A stopped REF freezes drive and commutation, Vtune slews to a rail, and
       the REF-clocked sequencer keeps READY high.
     - high
     - refdet flags a gap of more than 3 us. Its ref_ok opens the hold switch
       and lowers READY through kit gates, and it resets the sequencer so that
       the return of REF takes the cold path.
     - refdet block bench, the sequencer bench with ref_ok low in every
       state with REF running and with REF stopped (row sequencer_bench),
       sequencer smoke run with REF stopped awake, and the refstop bench,
       which stops REF for 20 us in the whole macro (rows refstop_ready_low,
       refstop_cold_path and refstop_edge).
   * - F5
     - A wake allowed after 1024 sleeping cycles meets a 10% Vtune droop.
     - medium
     - Hold limit of 128 cycles, sleep count kept over short wakes.
     - rows wake_edge and wake_ready. The sequencer bench's hold-limit cases
       at 127, 128 and 129 cycles asleep and its repeated sleeps (row
       sequencer_bench, planted fault hold_limit_one_late). Sequencer smoke
       run.
   * - F6
     - The rated 1 pF load on each output moves the edge to 0.966 MHz when
       C3 ignores it.
     - medium
     - C3 is reduced by the 0.5 pF differential of the load.
     - lock, wake, quadrature and hd3 benches carry 1 pF cap_cmim on each
       output.
   * - F7
     - 380 um2 input devices and an integrator A0 of 300 spend 2.0% and more
       of the edge budget on loop offset.
     - medium
     - About 690 um2 per integrator input device and A0 of at least 2000 over
       the window.
     - integrator block bench prints A0 at three output levels. The model
       bench prints the residual tuning error that the integrator's offset
       and gain give at each corner's lock (``model.residual_error_pct``).
   * - F8
     - At ss_cold the tails sag to 0.06 V on the negative signal peak.
     - medium
     - VCM comes from a replica of the input device that tracks Vgs, and the
       input common mode is kept within 30 mV.
     - hd3 bench prints ``vcm_v`` and ``tail_vds_min_v``.
   * - F9
     - The edge budget was summed to 5.2% instead of 4.6% locked and 5.6% at
       wake.
     - medium
     - Totals corrected and kept apart.
     - rows model_yield, mismatch_edge and wake_edge.
   * - F10
     - At an OTA noise factor near 5 the output noise is about 160 uVrms at
       ff_hot.
     - stretch
     - None yet.
     - quadrature bench prints ``noise_uvrms`` from .noise.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - REF returns with EN high after a loss, and READY rises on a detuned
       filter without a preset.
     - high
     - A low ref_ok resets the whole sequencer, and its release is
       synchronised to REF, so a returning REF starts the cold path.
     - Sequencer smoke run and the refstop bench, lost REF with EN high.
   * - R2
     - A window top of 0.98 V leaves the integrator's cascoded output no
       headroom at ss_hot.
     - medium
     - The OTA's triode size puts the ss_hot lock at 0.54 V, under the 0.72 V
       up to which the integrator keeps A0 above 2000 at ss_hot.
     - integrator block bench at ss_hot, lock bench at every corner.
   * - R3
     - The detector's filter loads the master's last section and moves the
       lock by about 6%.
     - high
     - Cm is sized with the filter and the integrator gates in place, and the
       quadrature bench carries the same load.
     - quadrature bench. The model takes the detector and integrator load
       on the master's second section from its own block run, and its edge
       agrees with the transistors' (row model_edge).
   * - R4
     - REF stops together with EN, and the sequencer never reaches sleep.
     - high
     - A low ref_ok resets the sequencer to its sleep state, which lowers
       bias_en without REF.
     - Sequencer smoke run, and the refgap bench, in which REF stops as EN
       falls (project row refgap_sleep).
   * - R5
     - Two 100 us sleeps with a 45 us wake between them take the cold path on
       the second wake.
     - medium
     - The sleep count is halved for every 10 cycles run with the hold switch
       closed.
     - The sequencer bench around a reference model, with two 100 us sleeps
       and a 45 us wake between them, which take the wake path, and a 100 us
       sleep, a 20 us wake and a 40 us sleep, which take the cold path (row
       sequencer_bench). The Icarus timing test of
       tests/test_sequencer.py.

Review of the first circuit
---------------------------

The first circuit was reviewed as built, with its figures taken again from a
fresh sign-off run. The fixes below changed the unit OTA's operating point,
the bias, the integrator, the REF detector and the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C0
     - The triode devices lock near their threshold, so K_t runs from 1.9
       to 19.5 per V and the ss_cold mismatch samples spread with a sigma of
       5.7%.
     - high
     - Triode in moderate to strong inversion at every lock, a tail current
       that rises with temperature, a follower between Ctune and the triode
       gates, and VCM from a replica of the unit's output branch.
     - lock prints ``kt_per_v`` at every corner. Row mismatch_edge at ss_cold
       and ss_hot. ``make mc`` with 200 samples at each, recorded in
       runs/mc/.
   * - C1
     - With the bias off, Vpreset and the parked integrator output fall to
       0 V and the off switches leak about 12 nA from Vtune at 125 C.
     - high
     - A keeper, a follower of Ctune from its own always-on reference, holds
       the middle nodes of the hold and preset switches at Ctune in sleep.
     - wake bench prints ``droop_mv`` on Ctune at tt, ss_hot and ff_hot at
       125 C. The integrator block bench's hold case with the real bias off.
   * - C2
     - The closed loop locks 1.4 to 4.4% below the master's AC quadrature.
     - high
     - C0.
     - lock prints ``residual_error_pct`` from a copy of the master bisected
       to its detector null (project row residual_error).
   * - C3
     - The clamp is released on the same REF edge as READY rises.
     - medium
     - The clamp is released at least 3 us before READY on both paths. EN
       starts the bias at once, and a buffer drives the cascode line VBCN,
       so that the bias lines settle by the clamp's release on a wake.
     - wake bench with a 50 mV DC input prints ``output_error_mv`` at READY
       (project row wake_output_error). Sequencer smoke run. bias bench
       prints the lines' settling and the buffer's offset (project rows
       bias_lines and cascode_buffer_offset), and the planted fault
       cascode_buffer_length collapses VBCN.
   * - C4
     - One missing REF pulse lets 95 mV of detector error reach Ctune with
       READY high.
     - medium
     - A short-gap flag in refdet opens the hold at once, and the hold
       closes again 10 REF cycles after edges return.
     - refgap bench with one missing pulse (project rows refgap_ready and
       refgap_edge). refdet bench prints the short gap at every corner.
   * - C5
     - The internal units sit 4.1 mV below VCM while the input units take
       the driver's common mode, and HD3 at ff_cold fails at the low end of
       the input window.
     - medium
     - C0, and VCM from a replica of the output branch.
     - hd3 and quadrature benches with the input common mode at VCM - 30 mV
       and VCM + 30 mV (project rows cm_hd3, cm_edge and cm_ripple).
   * - C6
     - The wake edge is taken at the instant of READY only.
     - medium
     - The edge at the lowest and highest Vtune from READY to 20 us after it.
     - wake bench, row wake_edge.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The triode alone would have to span 4.75 times from ff_cold to
       ss_hot, and a fixed-current pair loses another 1.7 to 2 times of gm.
     - high
     - A tail current that rises at least 2.3 times from -40 C to 125 C,
       set by the bias and never tuned.
     - lock prints ``kt_per_v`` and ``vtune_v`` at every corner, bias bench
       prints ``tail_ua``, and ``make corners`` runs the crossings.
   * - P2
     - A weakly inverted output device needs 0.27 V for A0 of 2000 at 125 C.
     - high
     - A PMOS follower inside the loop drives the triode gates from Ctune.
     - integrator block bench prints A0 at the lowest and highest lock, and
       lock prints ``residual_error_pct``.
   * - P3
     - A floating integrator output settles near 27 mV in sleep.
     - high
     - The keeper of C1.
     - wake bench ``droop_mv`` at tt, ss_hot and ff_hot at 125 C.
   * - P4
     - The triode gates on Ctune leak about 10 nA in sleep.
     - high
     - The follower keeps the triode gates off Ctune, with its own input
       gate near 1 um2.
     - wake bench ``droop_mv``, integrator block bench ``follower_gate_um2``
       and its hold case.
   * - P5
     - The hold closes while the ripple filter still holds detector error,
       after a missing pulse and on wake.
     - medium
     - Short-gap flag, hold closed again after 10 clean REF cycles, READY on
       the held Vtune at cycle 7 of a wake.
     - refgap bench, and the wake bench's edge over 20 us from READY.

Review of the drawn core
------------------------

The circuit with the unit OTA and the slave's capacitor arrays drawn and
extracted was reviewed as built, with its figures taken again from a fresh
CI run. The fixes below are the revised plan's, and only the split of the
edge error into its causes is in the circuit so far.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The pair and its NMOS cascode share the pair's Vgs, so Gm Rout falls
       to 44 at ff_hot and the locked edge to 0.936 MHz.
     - high
     - A gain-boosted NMOS cascode with Gm Rout of at least 400 at both
       window ends.
     - cmfb bench prints ``gm_rout_low`` and ``gm_rout_high`` at 1 MHz, the
       rows gm_rout and gm_rout_low_supply, and the rows edge, wake_edge and
       edge_low_supply (quadrature bench at ff_hot with
       the supply at 1.08 V). The boosted cascode is not built yet, and the
       boosted units tried on the schematic are in runs/attempts/gm_rout.md.
   * - D2
     - The tail law starves ss_cold (2.3 uA), where the square drive
       compresses the master's Gm and the loop locks about 1.9% high.
     - high
     - Tails from a translinear loop with no subtraction.
     - bias bench prints ``tail_ua``, and the rows residual_error and
       cm_hd3. The new tail is not built yet, and the translinear law tried
       on the schematic is in runs/attempts/pair_gm_ratio.md.
   * - D3
     - The pair-cascode node gives 2 to 3 ns of excess delay at ss_cold.
     - high
     - The small boosted cascode and the larger cold tail, at most 0.5 ns.
     - cmfb bench prints ``delay_ns``, the row excess_delay. The boosted
       units tried on the schematic and their delays are in
       runs/attempts/excess_delay.md.
   * - D4
     - The ripple filter loads the master's second section by 6.7% of G,
       and extraction loads the slave's first node twice as much as the
       master's.
     - medium
     - Followers on the master outputs, and every capacitor sized less the
       extracted capacitance of its own nodes.
     - quadrature bench prints the phase of each master section. The
       residual split and the resized capacitors are not built yet.
   * - D5
     - The drive switches run near threshold at ss_cold and delay the
       master drive by 0.5 to 2 ns.
     - medium
     - Larger drive switches, and a residual split that sees the drive.
     - The residual split of the lock bench is not built yet.

Review of the revision for tracking
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A PMOS follower on a master output does not fit at ss_cold, and an
       NMOS follower leaves the integrator's NMOS pair too little room.
     - high
     - NMOS followers of at most 0.3 ns, and a PMOS input pair in the
       integrator.
     - Not built yet.
   * - T2
     - The PTAT-squared tails leave the W/L 4 pair's gm rising only 1.05
       times from ff_cold to ss_hot.
     - high
     - A pair of about 16u/1u and a tail rising about 3.1 times.
     - Not built yet. The review row pair_gm_ratio in ``signoff/pending``
       holds today's figure, and the law tried on the schematic is in
       runs/attempts/pair_gm_ratio.md.
   * - T3
     - A parked integrator output on an undriven Vpreset shares charge into
       Ctune when the hold closes.
     - medium
     - Park on a follower of Ctune powered with the bias.
     - Not built yet.
   * - T4
     - The copies of slave and master in the transient decks are evaluated
       at every step, and CI would grow past an hour.
     - medium
     - The copies live only in the copy run.
     - The copies' fixtures are in benches/copy_slave.cir and
       benches/copy_master.cir. The lock run at tt with and without them is
       compared in runs/copy_run/, and the whole CI run is timed in
       runs/ci.md. The shorter lock transient is not built yet.

Cases found in later runs
-------------------------

These cases were found in runs of the macro as built, after the reviews
above.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The loop locks 11 mV above quadrature at ss_cold, and the locked
       macro gives HD3 of -39.9 dBc.
     - low
     - The tail law subtracts 4% less of the Vgs current.
     - Row locked_hd3 in the lock bench.
   * - L2
     - Two units drive the slave's n2, whose floating C2 leaves only
       parasitic common-mode capacitance, and its common-mode loop has
       41.5 deg at ff_cold.
     - low
     - One grounded C2 unit on each side.
     - Every node in place, cmfb bench.
