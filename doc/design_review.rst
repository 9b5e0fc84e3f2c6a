Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan, and a second reading of the plan added two cases. A second round
read the first circuit and short runs of it, and added findings 15 to 23. A third round
repeated a 16 us whole-circuit run at several solver settings and read the landed circuit
with its extracted first integrator, and added findings 24 to 36. Convert at other phases
added finding 37. This table keeps each finding with its failing case, its severity, the fix
taken, and the test or run that covers it in this project. A run named here is a bench in
``benches/`` run through ``signoff``; its figures are from the schematic unless the entry
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Overlapping transfers strand charge: with channel 2's trough 17 to 80 ns after channel
       1's transfer starts, the closing pair leaves with part of the new step (TM 0.020 high);
       the second integrator returning to y1 during a transfer costs 0.013.
     - serious
     - A mutex runs one transfer at a time, a transfer waits for the other channel's line to
       fall plus one delay, and the second integrator reconnects to y1 only while the first
       is idle.
     - ``convert_pos`` at alpha = 30 degrees, every corner, in CI (tm_error 0.0159, 0.0081
       and 0.0159 at typical, slow and fast in the CI run of 2026-12-21).
       ``follow`` at alpha = 330 degrees is stopped after 20 minutes in CI; it was run once
       outside CI at each corner (0.0081, 0.0159 and 0.0159). In the CI run of commit
       998949f, with the extracted first integrator, convert_neg gave 0.0081 at typical and
       fast; the other four Convert runs did not finish in 110 minutes. ``make alpha-sweep`` runs 40-decision runs in
       10 degree steps at typical and 30 degree steps at slow and fast, not the 5 degree steps
       of the plan.
   * - 2
     - Detector threshold errors are first order: 3.3e-3 of TM per mV; 2 mV hysteresis with
       3 mV offset gave 0.007 to 0.0085 at 500 kHz.
     - serious
     - Three preamplifier stages (gain about 1100) ahead of a stage with a cross-pair ratio
       below one; the threshold referred to the differentiator output is about 0.5 mV.
     - ``detector``: two detectors at 314 and 86 mV, 0.5 and 1 MHz, every corner; rows
       ``detector_ratio`` and ``detector_skew``. The skew misses its 1 ns budget and is
       listed in ``signoff/pending``.
   * - 3
     - Integrator1 offset enters TM five times over.
     - serious
     - The first integrator's OTA is chopped at every decision.
     - ``mismatch_ota``: the first integrator with both inputs held at 0.8 V, 20 fixed-seed
       mismatch samples at each corner (``signoff sim signoff/nenro.toml mismatch_ota --corner
       CORNER --samples 20``, schematic). Unchopped, the summing-node offset has a sigma of
       3.2 to 3.3 mV (worst sample 8.2 mV), and it shifts TM by 5.1 to 5.2 per volt (worst
       sample 0.042). Chopped, the two states' offsets leave at most 9.7e-5 of TM
       (3 sigma, fast). Row ``mismatch_int1_chopped_offset`` holds the zero-input drift over
       four chopper states, which also carries the injection of every switch: 3 sigma 0.0012
       at typical, 0.0002 at slow and 0.0013 at fast (worst samples 0.0009, 0.0001 and
       0.0010), so it misses 0.001 at typical and fast. The model is not built yet.
   * - 4
     - A window that starts at an arbitrary cycle reaches 0.012 to 0.013.
     - serious
     - A conversion counts 256 decisions from the release of the integrators' reset.
     - ``tests/test_loop.py`` sweeps the loop's difference equation over TM from -0.6 to 0.6
       in steps of 0.001: at most 0.0067 from reset, 0.0136 from any cycle. The whole-circuit
       benches print ``tm_error`` from the release and ``worst_window_error``.
   * - 5
     - bit changes after the strobe edge that clocks the decimator.
     - serious
     - An internal decide sequence fires the StrongARM; the strobe rises one delay after the
       decision is latched and falls with the comparator's reset.
     - Whole-circuit benches print ``bit_to_strobe_ns``. With a second lag cell before the
       strobe gate, convert_neg gave 3.74 ns at typical and 2.94 ns at fast in the CI run of
       commit 998949f, and ``convert_short`` 6.2 ns at slow.
   * - 6
     - A missed or extra comparator edge locks the sequencer.
     - serious
     - A trough counts only after a peak, a peak only after the comparator was high, a new
       pair that would wait on an idle channel is dropped, and reset holds while pd is high
       or the bias is not ready.
     - ``sequencer``: edges deleted and added at alpha = 30, 90, 180 and 270 degrees; row
       ``sequencer_faults`` counts decisions that did not follow one transfer per channel.
   * - 7
     - CI time was not budgeted.
     - serious
     - Every whole-circuit deck caps the step at 2 ns and skips devices whose terminals did
       not move; a 256-cycle run still takes over an hour.
     - The time of a 10-cycle ``convert_pos`` at each corner and the CI wall time are in the
       README.
   * - 8
     - Channel 2's crossing was described two ways.
     - moderate
     - One transfer table: only channel 2's input pair is crossed.
     - ``int1_transfer``: each channel with d forced to +1 and -1; row ``int1_transfer``
       (within 1 %).
   * - 9
     - TM = +/-0.6 drives the inputs to 0.48 and 1.32 V.
     - moderate
     - Switch range 0.47 to 1.33 V.
     - ``tgate``: on-resistance from 0.47 to 1.33 V at every corner; row ``tgate_ron``.
   * - 10
     - Detector noise was missing from the noise budget.
     - moderate
     - Budgeted.
     - Open: the resolve bench is not built yet.
   * - 11
     - Phase margin was planned only in the transfer phase.
     - moderate
     - The lowest margin over every switch state is reported.
     - ``settle`` reports the lowest over hold, both transfers and both chopper states.
   * - 12
     - y2 reaches 0.7 V differential with noise.
     - moderate
     - The second integrator holds its gain to 0.75 V differential.
     - Whole-circuit benches print ``y2_peak_v``.
   * - 13
     - A shared vcm_in couples the channels: at TM = 0.57 and alpha = 0 each channel's
       trough capacitors pull 1.6 pC from one reference between peak and trough, so both
       samples lose the same 15 mV and TM reads 0.593.
     - serious
     - Each channel has its own matched reference with its own divider and decoupling, so
       each channel's ripple scales with its own amplitude and cancels in the ratio.
     - ``startup`` prints each reference's ripple under its channel's draw (58 and 16 mV at
       typical, in the ratio of the amplitudes). ``convert_short`` at alpha = 0 (typical, extracted
       first integrator, commit f1f8d48) gives sampled_tm_error 0.0019 with one transfer of
       each channel per decision; 180 degrees was not run on the present design.
   * - 14
     - No block generates the power-on reset, and reset does not wait for the bias.
     - serious
     - The bias raises ready once the supply and references have settled, and the sequencer
       holds every reset while pd is high or ready is low.
     - ``power_on``: the supply ramps from zero with pd held low, and row
       ``power_on_strobes`` requires strobes afterwards.
   * - 15
     - Both detectors returned their differentiator resistors to vcm_out, which the large
       channel's current moved by about 15 mV, so the small channel's top plates opened 10 to
       35 ns away from the large channel's and the sampled values read TM = 0.581 and -0.621.
     - serious
     - Each detector has its own reference, vref1 or vref2, with no other load.
     - Whole-circuit benches print ``sample_lag1_ns``, ``sample_lag2_ns``,
       ``sample_skew_ns`` and ``sampled_tm_error``; rows ``pos_sampled_tm_error`` and
       ``neg_sampled_tm_error``. The sign-off's CI run of 2026-12-21 (redesigned sequencer)
       reads sampled TM 0.5774 and -0.5756 at typical, with median lags of 94.5 and 95.6 ns
       and at most 3.1 ns between the channels in all but one run. The figure misses 0.004
       at every corner (0.0056 to 0.0125), listed in ``signoff/pending``.
   * - 16
     - The bitstream mean sat 0.013 above the sampled values' TM, and nothing split the error.
     - serious
     - The error is split into ``sampled_tm_error`` and ``transfer_tm_error``, the latter
       against the ideal loop replayed with the circuit's own sampled values from the same
       reset.
     - Rows ``pos_transfer_tm_error`` and ``neg_transfer_tm_error`` on the Convert benches,
       computed by ``nenro/sampling.py`` and tested in ``tests/test_sampling.py``. In the
       sign-off's CI run of 2026-12-21 the replay matches the circuit's mean at typical for
       both signs and differs by one decision pair (0.0078) at +0.57 fast and at -0.57 slow
       and fast, listed in ``signoff/pending``.
   * - 17
     - A 278 us run takes 78 minutes, and follow cannot finish inside CI.
     - serious
     - The sequencer is redesigned and every line driver gives both polarities, so a switch is
       two devices. A 47 us run now takes 239 to 273 s at the three corners with six runs on
       8 cores, against 981 s for the first circuit at typical. The sequencer's logic has 477
       MOSFETs against the plan's 300, and the cap stays at 2 ns, because at 4 and 8 ns
       latches still flip with no input active.
     - The README's timing table keeps points, iterations and wall time of each whole-circuit
       run. ``make cap-check`` compares the larger caps with half of them on a 40-decision
       run; the README records the 22 us runs at 4 and 8 ns that showed the cap must stay.
   * - 18
     - A 1 ns skew budget fails by construction for a 0.5 mV threshold.
     - serious
     - Each cycle's lag is the mean of its peak's and trough's, the skew is recorded, and its
       cost is carried by ``sampled_tm_error``.
     - Whole-circuit benches print ``sample_skew_ns``. In the CI run of 2026-12-21 five of
       the six Convert runs stay within 3.1 ns; the sixth (-0.57 at fast, 596 ns) holds one
       transfer whose pair was captured at the wrong instant.
   * - 19
     - The threshold costs sin(lag)/sin(delta0) times more than planned, and a channel that
       waits for the mutex retracks at another phase of its own input.
     - serious
     - Each channel retracks 235 ns after its own trough capture, from a timer started by the
       capture, or at the end of its own transfer if that comes later. The detector's
       threshold is still about 0.5 mV referred to its differentiator output.
     - ``make alpha-sweep`` prints ``sampled_tm_error`` and ``transfers_per_decision`` over
       the channel phase. It was run in part (typical, commit f1f8d48, extracted first
       integrator): one transfer of each channel per decision at 0, 30, 60, 90 and 120
       degrees, sampled_tm_error 0.0019, 0.0060, 0.0048, 0.0055 and 0.0065; the other angles
       and the slow and fast corners were not run.
   * - 20
     - ``sampled_tm_error`` read at the pins misses the switch's tracking lag.
     - moderate
     - The figure reads the voltage across each sampling capacitor at its top-plate opening.
     - Whole-circuit benches save the plates of every sampling capacitor.
   * - 21
     - Five references at the first circuit's impedances draw the whole bias row.
     - moderate
     - Bias row 40 uA; the README states each reference's impedance, decoupling and current.
     - ``startup`` prints the bias supply current (33.4 uA at typical); row ``budget``
       (273.5 uA at typical).
   * - 22
     - CI's whole-circuit runs hold only on 8 cores and miss the 30 minute aim.
     - moderate
     - The README records the CI wall time and says that the aim is missed.
     - CI wall time in the README: 69 minutes for commit 1cd7016, about 112 minutes for
       commit 998949f, whose extracted first integrator makes each whole-circuit point about
       1.3 times as costly.
   * - 23
     - The sequencer's order depends on the step.
     - serious
     - The sequencer is rebuilt on keeper latches: each state node is held only by a keeper of
       2 to 4 uA into 20 fF, so no step can swap it, and every condition that sets or clears a
       latch stays true until that latch's own output has switched (README, Sequencer).
     - The sequencer bench with deleted and added edges is clean at typical, slow and fast
       (``signoff sim ... sequencer``, 2026-12-22, commit 731775b), as is ``convert_short``
       (40 decisions, extracted first integrator) at the three corners. In the CI run of
       commit 32ca361 every Convert run at every corner held one transfer of each channel in
       every decision (transfers_per_decision 0). The first cuts of the rebuilt sequencer
       failed in ways this bench caught; they are in ``doc/failures.rst``.
   * - 24
     - No whole-circuit figure had been checked for convergence in the step, and device bypass
       spoils finer steps: with it on, gear runs down to a 0.0625 ns cap disagree by up to
       5.7 ns.
     - serious
     - The production settings are judged against a gear reference with bypass off whose own
       halving changes nothing, and against themselves at half their cap.
     - ``make convergence`` (``nenro/convergence.py``, tested in
       ``tests/test_convergence.py``); its table is in the README. With the keeper-latch
       sequencer (all 36 runs, 2026-12-22, commit 731775b) the reference passed its own
       halving at all nine points, and the production settings missed the reference at all
       nine and their own halving at eight. Bypass off at 2 ns and at 1 ns missed too. With the earlier sequencer,
       gear with bypass off and chgtol 1e-16 at a 1 ns cap passed at convert_pos, typical, at
       4.5 times the Newton iterations. The whole-circuit figures stay unconfirmed.
   * - 25
     - Decisions after a latch swap, 1 to 9 in 256 at slow and fast.
     - serious
     - Bypass off tried first; latches whose keeper a step cannot overdrive where it does
       not cure.
     - Bypass off did not cure: ``convert_short`` (40 decisions, extracted first integrator)
       with bypass off still made one decision after a missed request at slow, and the 278 us
       runs with bypass off did not finish in 110 minutes beside seven other runs. The
       sequencer is now built on keeper latches (finding 23). In the CI run of commit 32ca361
       transfers_per_decision was 0 in convert_pos and convert_neg at typical, slow and fast.
   * - 26
     - Four of six Convert runs were stopped at 110 minutes in CI, and follow has never run
       whole there.
     - serious
     - Follow's budget sets CI's time; every main row to gate again.
     - The CI run of commit 32ca361 ran every Convert run (2,005 to 2,427 s) and follow
       (2,835 to 3,083 s) to its end with up to eight runs at once, within the 100 and 90
       minutes that CI gives them, and took about 87 minutes on 8 cores. Every main row gates
       again; those that miss (convert_pos at slow, follow at typical) stand in
       ``signoff/pending`` with their figures. The README's timing table keeps points,
       iterations and wall time of each whole-circuit run.
   * - 27
     - ``settle`` judged the schematic OTA, which since the layout had no wire loads.
     - serious
     - The phase margin is inferred from the extracted integrator's closed-loop response.
     - ``settle`` now kicks y1 of the extracted first integrator in each of seven switch states
       and fits a second-order free response (``nenro/settling.py``, tested in
       ``tests/test_settling.py``): 79.1, 74.6 and 81.1 degrees at typical, slow and fast.
       The same fit on the schematic agrees with its open loop within 0.5 degrees
       (``settle_schematic``). The schematic OTA copies carry their wiring again
       (``ota_wired``).
   * - 28
     - A detector offset costs 1 - cos(asin(Vos/A)), with A only 38 mV (1 MHz) and 21 mV
       (500 kHz) on the small channel.
     - serious
     - Offset budget 3 sigma 1.2 mV; the model's mismatch run takes each detector's offset.
     - Open: ``mismatch_detector1_offset`` and ``mismatch_detector2_offset`` (3 sigma 7.95 and
       10.07 mV at typical) stay in ``signoff/pending``; the model's mismatch run is not
       built yet.
   * - 29
     - Every kick residue put inside the 0.3 mV threshold, which no detector could meet at
       slow.
     - serious
     - Residue over slope matched between channels within 0.2 ns; only the part that does
       not scale with amplitude inside the threshold.
     - Open: the two-detector bench with the sampling network is to measure it when the
       detector is next changed.
   * - 30
     - The charge tolerance of the step control was taken as trtol times chgtol.
     - serious
     - Sizing rule dropped; the convergence check decides.
     - ``make convergence``. The candidate settings tried on its convert_pos point are listed
       in ``doc/failures.rst`` (Production settings not converged).
   * - 31
     - The 20-minute run and 100-minute CI did not follow from the data; the slow follow run
       sets CI's floor.
     - serious
     - Budget stated by the follow chain; ``make convergence`` prints points and wall time.
     - ``make convergence`` prints both for every run; CI wall time in the README. Follow ran
       whole in the CI run of commit 32ca361 (47 to 51 minutes with up to eight runs at
       once), and that run ended in about 87 minutes.
   * - 32
     - An agree bench over 128 decisions fails with a perfect model.
     - serious
     - Agree over 256 decisions, with the difference of the two replays beside it.
     - Open: the agree bench belongs to the model, which is not built yet.
   * - 33
     - Detector costs worked only at typical passives and a 34 degree lag.
     - moderate
     - Offset 3 sigma 1.2 mV; the sampled_tm_error split written at the slow lag.
     - Open: ``mismatch_detector`` rows, at typical in the sign-off and run once at slow and
       fast with ``signoff sim``; all miss.
   * - 34
     - A check at convert_pos, typical and slow alone would pass settings anywhere in a swing
       of the sampled TM error from -0.0019 to +0.0123.
     - serious
     - The check runs convert_pos, convert_neg and follow at three corners, against the
       reference and against the production settings' own halving.
     - ``make convergence`` builds all nine points; four of them were run (README,
       Convergence), and the production settings failed at each.
   * - 35
     - The check read instants and sampled values only, so the transfer could move
       unseen.
     - serious
     - Mean y1 step residual per cycle within 0.16 mV; the reference within 0.03 mV and
       0.05 ns of skew against its own halving.
     - ``make convergence`` prints the residual and judges it (known-answer test in
       ``tests/test_convergence.py``).
   * - 36
     - The mechanism of bypass was misstated, and so was the channel that moved 5.7 ns.
     - moderate
     - Mechanism and channel corrected; bypass off is the first candidate.
     - Bypass off at the 2 ns cap on the convert_pos point at typical took 10,240 points
       against 10,086 and read the sampled TM 0.00053 and the y1 residual 0.27 mV from the
       reference, against 0.00026 and 0.12 mV with bypass on; at a 1 ns cap it moved by
       0.0019 from itself, so bypass off alone does not make the settings converge
       (``doc/failures.rst``, Production settings not converged).
   * - 37
     - Held bottom plates of the two channels coupled 15 to 17 fF in the drawn integrator;
       Convert missed 0.02 at 90 degrees.
     - serious
     - Bottom-plate shields in the MIM array; vcm_in decoupling doubled.
     - ``convert_pos90``, every corner, and ``convert_edge``, in CI.
