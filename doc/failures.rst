Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and the fix that is
now in the design, or the attempts made where it is not fixed. Figures are from schematic
simulations at the corner named unless an entry says that the first integrator was
extracted.

Sequencer and simulation
------------------------

Edge pulses lost between time points
   The first sequencer caught comparator edges with pulses a few nanoseconds wide, made by an
   RC delay and a gate. With the default step control ngspice took 20 ns steps across a
   switching gate, so the pulse was never seen and peaks were taken at the wrong edge. The
   error control is relative to each capacitor's current, so a fast edge on a node of a few
   femtofarads never forces a short step. Fix: every whole-circuit deck caps the step at
   2 ns, the sequencer uses level-set latches instead of edge pulses, and every internal
   pulse lasts at least two delays of about 5 ns.

Done latch lost its set pulse
   The transfer timer set the done latch, and the done latch ended the grant, which ended the
   transfer, which reset the timer. The loop closed in under a nanosecond, faster than the
   latch settled, so a channel sometimes finished a transfer without being marked done and
   transferred the same pair twice. Fix: the timer runs on the transfer line extended by one
   delay, so its output outlasts the transfer by about 5 ns.

Chopper toggled twice
   An edge-triggered flip-flop clocked by the strobe toggled and toggled back when a 2 ns
   step spanned the strobe edge, because the solver found both states consistent inside the
   step. Fix: a master latch that follows the inverse state before the strobe and a chopper
   latch that takes it over one delay into the strobe, so the two are never open together.

Comparator decided by the solver
   The first StrongARM regenerated in about 100 ps. Inside a 2 ns step the solver settled the
   latch from its starting point, not from the 40 mV input, and gave wrong decisions.
   Fix: 0.2 pF on each output stretches regeneration to a few nanoseconds, and low-threshold
   detectors read the outputs, so their common fall before regeneration is not taken as a
   decision.

Comparator held at its balance point by the solver
   A leaner quantizer first had 50 fF from each StrongARM output to ground instead of 0.5 pF.
   In the quantizer bench at the fast corner with a 2 ns step cap, five of twelve decisions
   gave no strobe while dec was high and three gave the wrong sign, all at 2 mV. The outputs
   sat near 1.0 V for 35 ns with a difference of about 30 mV that changed sign at every step.
   Cause: with a step longer than the regeneration time constant, the damped trapezoidal
   rule turns the latch's growing mode into one that flips sign each step, and the step
   control, whose tolerance is relative to each capacitor's charge (here about 50 fF times
   1 V), accepts such steps. Fix: the comparator's capacitance is placed across its outputs
   (two 50 fF units, one each way round). That capacitor holds almost no charge near the
   balance point, so the step control follows the regeneration from a few millivolts on.
   The bench then decided all twelve cases with one strobe each at the three corners, at
   step caps of 2, 4 and 8 ns, with device bypass on and off.

Small channel sampled late, moved by the large channel
   Both detectors returned their differentiator resistors to vcm_out. The large channel's
   differentiator current (about 2 uA at 1 MHz) moved vcm_out by about 15 mV, and the small
   channel's detector took that as input. Its top plates opened 10 to 35 ns away from the large
   channel's, depending on the phase between the channels, and the sampled values alone read
   TM = 0.581 and -0.621 in the typical Convert runs. Fix: each detector has its own reference,
   vref1 or vref2, with no other load. In 40 us typical runs of the Convert benches (schematic)
   the sampled values now read 0.5736 and -0.5729, with median lags of 93.8 and 95.1 ns and at
   most 2.7 ns between the channels.

Convert mean moved by +0.016
   The first whole circuit gave a typical Convert mean of 0.578 (tm_error 0.0081). After the
   power-down fixes (0.25 um logic pfets, a held ramp node, a cleared master latch), the 9 ns
   delay, the trough capture on the delayed peak and 0.5 pF on the comparator outputs, the
   mean was 0.594 (tm_error 0.0238) at the typical and slow corners, with both a 2 ns and a 4 ns
   step cap. Cause: mostly the sample instants, through the shared detector reference above.
   With its own reference for each detector, the sign-off's typical run of 2026-12-21 gives
   0.5859 (tm_error 0.0159) from sampled values that read 0.5723, and the bitstream is within
   one decision pair of the ideal loop replayed with those values. The same deck run with
   ngspice's default settings gave 0.5781. Which of the earlier changes moved vcm_out's ripple
   was not traced, because the shared reference is gone.

Decision lost in one solver step at ff, 1.7 V, 85 C
   ``make crossings`` found one decision that followed two transfers of each channel in the
   sequencer bench at fast_hot_low (alpha = 180 degrees). A rerun of that deck with every node
   saved showed no logic race: the solver took one 1.1 ns step across the rising edge of dec,
   which the last transfer's end forms directly, and at its end several cross-coupled latches
   (both done latches, the chopper, the second integrator's transfer latch, a peak latch) had
   moved with none of their set or reset inputs active. Most steps of that run are over 1 ns,
   because the default chgtol (1e-14 C) exceeds the whole charge on a logic node. A 1 ns or
   0.5 ns cap, or chgtol = 1e-16, passes the case at 1.8 times the points; a decision held in a
   latch until the clear moved the failure to the slow corner. The same runs found that the
   second integrator's transfer latch is reset by its own timer through a pulse under 0.5 ns
   wide, a real minimum-width hazard. Fix: the sequencer was redesigned (the entries below);
   its second integrator's transfer latch is now cleared by a timer held through the gap
   after the transfer.

Trough taken just after the peak
   In the 278 us runs a transfer now and then carries a trough captured about 2 ns after its
   peak (convert_pos at typical with ngspice's default settings, 182.35 us: peak line falls at
   182.3449 us, trough line at 182.3467 us, transfer at 182.3725 us), so that transfer holds
   almost no signal and the cycle loses its input. It happens up to three times a run, and
   the sign-off's runs show it as sample skews of 297 to 698 ns. The larger step caps of
   ``make cap-check`` also move captures to other cycles. Fix: in the redesigned sequencer a
   trough needs the peak held through a blank from a timer that starts at the peak capture,
   so a peak taken right at the end of the previous blank still gets a whole blank.

The slow Convert run ended one decision short
   At the slow corner the integrators leave reset later, and a 268 us run held 255 decisions.
   Fix: the Convert runs last 278 us.

Arm and peak latches raced
   The peak latch cleared its own arm latch, and inside one step both settled to zero, which
   loses the peak. Fix: the arm clears on the peak delayed by one delay.

Peak and trough taken in one step
   With a 4 ns step a channel's first pair after reset was a peak and a trough latched at
   the same time point: the trough latch was set from the peak latch itself, and inside the
   step the solver left it set. The transfer then carried no signal. Fix: a trough needs the
   peak held for one delay, and the short delay is about 9 ns, at least two steps, so no
   latch's set input moves with its own effect inside one step.

Bottom plates opened with the top plates
   The bottom-plate line was a gate of the pair latch and its delayed copy, so it fell with
   the top-plate line. Fix: the bottom-plate line follows only the delayed copy.

Second integrator sampled a stale y1
   With the second integrator's capacitors taken off y1 during every first-integrator
   transfer, they reconnected and were opened again by the decision within a few
   nanoseconds, so the second integrator missed most of the last step of y1. Fix: they stay
   on y1 through the transfers, open at the decision, and reconnect after their own transfer
   only while the first integrator is idle.

Power-down current 8.2 uA at the fast corner
   Three causes, found with a separate supply per block. Logic pfets 0.15 um long leak
   about 45 nA per um with the full supply across them at ff and 85 C. The long delay's ramp
   node floats to mid-supply when its current sources are off, and its inverter conducts.
   The chopper's master latch, with no reset, came out of the operating point balanced at
   0.84 V. Fix: every logic pfet is 0.25 um long, the ramp node is held low in reset, and
   the master latch clears in reset. The whole circuit now draws 0.10 uA powered down at
   the fast corner.

Redesigned sequencer lost its retrack inside one step
   The redesigned sequencer first ended its retrack when the pair-used latch cleared, and
   that latch was cleared by the peak latch the retrack resets. In the sequencer bench at
   typical a 2 ns step took the timer's edge, and at its end the pair-used latch had cleared
   while the peak latch had not, so the pair was transferred twice. chgtol = 1e-16 did not
   help. Fix: a retrack latch that holds until the blank after the retrack has run, and the
   pair-used and arm latches clear from the 100 ns delayed peak line, so every loop of set
   and clear runs through a node that no single step can move.

Trapezoidal ringing flipped latches
   With the loops above closed through slow nodes, the plain trapezoidal rule still rang on
   the logic nodes for a few steps after an edge (plus and minus 60 mV, alternating), and in
   the sequencer bench a transfer latch set itself with its grant low. Gear integration and
   the damped trapezoidal rule (xmu = 0.4) both ran the case clean; the damped rule took 46 s
   against 43 s plain and 64 s for gear on the same 6.2 us whole-circuit run. Fix: the whole
   circuit and sequencer decks set xmu = 0.4.

Latches flipped by the gates they drive
   In a 22 us whole-circuit run at typical the pair-used latch of channel 2 set with its
   input low in the step where its request gate switched, so channel 2 lost a transfer.
   Fix: 10 fF of MIM on every latch's state nodes. The same run is then clean at a 2 ns cap
   (15,852 points, 217 s). At a 4 ns cap a done latch still set itself, and at 8 ns strobes
   went missing, so the step cap stays at 2 ns.

A line driver's output tied to its input
   The xfn gate output and the xfn line had one net name, so the feedback pair of a channel
   never reached the summing node at d = -1, and the 40-decision run gave a mean of 0.15
   against 0.60 replayed. Fix: the gate output is renamed.

False operating point in the sequencer bench
   ngspice's dynamic gmin stepping failed on the sequencer bench and its true gmin stepping
   ended with the logic at mid-supply (the reset line at 0.56 V with pd high), so both
   transfer lines pulsed at the start and every run counted one bad decision. Fix: the bench
   sets gminsteps = 50, whose fixed ladder finds the reset state. The whole-circuit decks'
   operating point was found correct and is left at the default.

Grant met a transfer latch still held in reset
   At the slow corner (convert_short, 15.04 us) and at typical with alpha = 120 degrees, a
   decision came after the first channel's transfer but before the second's. The second
   channel's request rose as soon as the first transfer's gap ended, while the shared
   transfer timer was still discharging, so its transfer latch was set against a reset that
   had not fully gone. The latch gave a runt, the runt set the done latch through the held
   transfer line, and dec fired. Fix: each request also waits for the transfer timer to
   clear.

StrongARM offset past 20 mV with the new switch lines
   With both gate polarities driven by the line driver, the top-plate switches' charge
   injection into the comparator inputs changed, and the 3 sigma offset of 20 samples at
   typical went from 19.65 to 20.59 mV. Fix: an 8 um input pair (4 um before).

Transfers never end at the slow corner
   In 47 us runs of ``convert_short`` at the slow corner (TM +0.57, alpha = 30 degrees),
   xf1 and xf2 rise at the first transfers (5.86 and 5.99 us) and never fall. The second
   channel transfers while the first still does, one decision follows (strobe at 6.17 us),
   and every later pair is retracked without a transfer, so the run holds one decision
   instead of 40. The circuit does the same with the small and with the wide sampling
   switches. The sequencer bench's row is judged at typical only, where it passes. Cause:
   the delay cell that holds the transfer switches back after the grant had a feedback
   nfet to finish its slow falling edge; at ss and -40 C it overpowered the cell's pfet, so
   the cell latched with its output high and the transfer line never fell. Fix: the
   feedback device is gone from that cell.

Sequencer locked up with both troughs in one step
   At alpha = 0 (``convert_short`` at typical) both channels captured their troughs in the
   same time step at 34.843 us. Both requests rose together, the mutex's two nand gates stayed
   balanced with no noise to tip them, neither channel was granted, and no decision followed
   for the rest of the run. Fix: a 1 um square MIM on one of the mutex's nodes breaks a tie
   toward the first channel. The same run then made 40 decisions with one transfer of each
   channel in each.

Strobe less than 2 ns after bit
   When the quantizer's RC delays became lag cells, strobe rose 0.06 ns (fast) to 2 ns (slow)
   after bit settled, because bit settles up to 2.3 ns after the comparator's done signal.
   Fix: a second lag cell before the strobe gate. ``convert_short`` then gives 3.9, 6.2 and
   4.0 ns at typical, slow and fast.

Done latch set in the trough capture's step
   In ``convert_short`` at the slow corner, three of 40 decisions came after one channel's
   transfer only. In the 2 ns step in which the first channel's trough latch was set, the
   solver also set that channel's done latch, with no grant and no transfer, so its request
   never rose and the decision waited only for the other channel. The done latch was set
   from the transfer line's fast path, which the grant raises within the same step. Fix: the
   done latch is set from the transfer line behind its lag cell, which no step can raise
   before the grant has been held for 3 ns. The same run then had one bad decision, from the
   next entry.

Done and pair-used latches cleared as the transfer ended
   With the done latch set from the delayed transfer line, the same slow run had one bad
   decision (23.32 us): the first channel transferred twice and the second waited. In the
   2 ns step in which the transfer timer expired and the transfer line fell (22.978 us),
   the solver cleared both latches that the delayed line sets, the done latch and the
   pair-used latch, with neither of their clears active, so the channel requested again.
   Each latch's two state nodes swapped within the one step. That needs only 7.5 uA into
   their 10 fF, and the gates give ten times as much, so the swapped state solves the step's
   equations as well as the held one. Attempts: ``chgtol = 1e-15`` (the charge tolerance of
   the step control, 1e-14 by default, is about the whole charge of such a node) and
   ``trtol = 3`` each removed it from the 47 us slow run, at 1.57 and 2.13 times the run
   time (1,051 and 1,423 s against 668 s, one run each). Neither fits the CI time, so
   neither is in the decks. A latch whose state node is held only by a keeper of at most
   4 uA into 20 fF, behind strong set and clear devices, cannot swap within one step. With
   it (branch ``latch``) the sequencer bench was clean at three corners, and
   ``convert_short`` with the extracted first integrator made 40 decisions with one
   transfer of each channel in each at typical, slow and fast (sampled_tm_error 0.0062,
   0.0056 and 0.0084). It also took about 1.25 times as long (1,187 to 1,223 s against 845
   to 1,054 s for the same runs with the latches of the time, eight runs at once), which
   would have put the 278 us slow Convert run near two hours, so it was not merged then. A
   4 ns step cap saved only 4 to 6 % with it (1,117 and 1,148 s at fast and slow), because
   switching events, not the cap, set most steps. Fix: the sequencer was rebuilt on keeper
   latches with 298 MOSFETs of logic against 477 (the four entries below record what its
   first cuts did wrong). Its ``convert_short`` runs took 5.2 to 6.3 minutes with six to
   seven runs at once (2026-12-22), against 5.2 minutes for the earlier sequencer beside
   them.

Request ended the grant before the done latch set
   The first cut of the keeper-latch sequencer let the transfer timer drop the granted
   channel's own request, so that the grant ended as the timer expired. In the sequencer
   bench at typical (2 ns cap) ten decisions followed two or three transfers of one channel:
   in one step the timer expired, the request and the grant fell, and the done latch, whose
   set stack needs the timer and the grant together, saw neither at either end of the step
   and never set. A second cut blocked the request on the timer only while the channel held
   no grant; that made a loop through the grant with two consistent states once the timer
   or the pair-used latch was up, and the solver took the one without a grant (one bad
   decision at typical). Fix: no term of a request depends on its own grant. The request
   falls through the done latch alone, so the grant, which gates the done latch's set
   stack, ends only after that latch has switched; each channel's transfer line is held a
   few nanoseconds by a lag cell, and the other channel's request waits for it, which also
   gives the shared timer its 1 ns to clear.

Blank after a retrack ended by its own retrack latch
   The blank timer after a retrack first ran from the retrack latch's state node. At the
   fast corner the latch began to clear at the blank's end, the node's first few hundred
   millivolts reset the timer, the clear stopped, and the keeper pulled the latch back: the
   latch and the timer oscillated with a period of about 100 ns, and six of 26 decisions in
   the sequencer bench missed a channel (the channel lost every other pair). Fix: the blank
   is timed from the peak latch, which the retrack clears and the next peak sets, so ending
   the retrack does not end the blank.

Transfer closed before the bottom plate opened
   With the transfer switches driven from the grant without the earlier 2.4 ns lag cell,
   the transfer of a channel that had no wait began in the same nanosecond as its trough
   top plate opened, while its bottom-plate switch still tied the capacitor to the input. In
   ``convert_short`` at typical the large channel's input pair then read 0.434 V and its
   feedback pair 0.420 V against 0.460 V for both with the earlier sequencer, and the
   sampled TM fell to 0.559 (0.576 before). Fix: the request waits for the trough
   bottom-plate line itself to fall. The same run then read a sampled TM of 0.5741
   (sampled_tm_error 0.0041).

Retrack cleared the pair-used latch before the request was blocked
   With the request taken from the trough bottom-plate line, the retrack cleared the
   pair-used latch about 1 ns before its driver raised that line, and in that nanosecond the
   request rose again: thirteen of 37 decisions in the sequencer bench at fast, and one at
   typical, followed a second, 0.3 ns transfer of the same pair. Fix: the pair-used latch
   clears only once the bottom-plate line is back up. The sequencer bench was then clean at
   typical, slow and fast (bad_cycles 0, 37 decisions), and ``convert_short`` (40 decisions,
   extracted first integrator) made one transfer of each channel in every decision at
   typical, slow and fast, with sampled_tm_error 0.0041, 0.0064 and 0.0021 and sample_skew
   2.16, 1.83 and 2.60 ns (2026-12-22, commit 731775b).

Production settings not converged
   ``make convergence`` first ran at the convert_pos operating point at typical (commit
   3f6c0a5, the first 16 us, openings after 4 us). The gear reference with no device bypass
   at 0.125 ns and at 0.25 ns agreed within 0.03 ns, 1e-5 of sampled TM and 0.005 mV of y1
   residual, so it serves. The production settings (trapezoidal, xmu = 0.4, bypass on, 2 ns
   cap) opened both channels 1.1 and 1.0 ns early and read the sampled TM within 0.00026
   and the residual within 0.12 mV of it, but at half their cap they moved the sampled TM by
   0.0019 and the residual by 0.34 mV, so their closeness to the reference is one point of
   an error that does not converge. Attempts, each a 16 us run at the same point against
   the same reference: bypass off at 2 ns read 0.00053 and 0.27 mV away, and 0.0019 and
   0.17 mV away from itself at 1 ns; the plain trapezoidal rule (xmu = 0.5) with bypass off
   read 0.0018 away; gear with bypass off at a 4 ns cap left three openings more than 100 ns
   from any of the reference's. Gear with bypass off and the default chgtol (1e-14) at a 1 ns
   cap opened both channels within 0.13 ns of the reference and read the residual within
   0.08 mV, but the sampled TM 0.00055 away, and 0.0006 at 0.5 ns, although the 1 ns and
   0.5 ns runs agreed with each other within 0.00005; they took 107,911 and 131,920 Newton
   iterations against the production settings' 45,039. With the reference's chgtol of 1e-16
   the same gear runs passed: at 1 ns within 0.06 ns, 0.00002 of sampled TM and 0.003 mV of
   the reference, and within 0.04 ns and 0.00004 of the 0.5 ns run, at 203,959 iterations.
   Not tried beyond that one point. At convert_neg and follow at typical and at convert_pos
   at slow the production settings failed too, worst at slow, where the sampled TM moved by
   0.0071 at half the cap. Not fixed: no setting that the CI time allows passes,
   and the plan's means (fewer devices and events) are the way on. The check's table is in
   the README.

Error-controlled steps lost the sequence
   With the cap raised to 20 ns, so that the error control sets most steps, the convert_pos
   point at typical took 2,961 points with the damped trapezoidal rule and bypass off, but
   37,500 Newton iterations (255 s against 212 s for the production settings), and no cycle
   after 4 us held one transfer of each channel. Gear (maxord 2, bypass off) took 7,133
   points and 67,046 iterations (486 s) and read a sampled TM of 0.649 for 0.577. At a 4 ns
   cap the damped rule with bypass off took 5,694 points (279 s) and read 0.0085 of sampled
   TM away from the reference. Without a cap the iterations per point, not the points, set
   the time, and the logic edges that a large step crosses are not resolved. Not fixed.

Device bypass off did not end the latch swaps
   Bypass off was the first candidate for the decisions that follow a latch swap, because one
   26 us run with a swap had run clean without it. ``convert_short`` with the extracted first
   integrator and bypass off (2026-12-22, 40 decisions, beside nine other runs) still made
   one decision after a missed request at slow, and none at fast, where one channel's lag
   jumped by half a period once (sample_skew_ns 598, sampled_tm_error 0.016), which was not
   traced. The 278 us convert_pos run at slow and convert_neg run at fast with bypass off did
   not finish in 110 minutes. Not fixed: the latches with weak keepers of "Done and pair-used
   latches cleared as the transfer ended" are the next step.

Gear with a tight charge tolerance, at coarser caps
   Against the gear reference of commit 3f6c0a5 at the convert_pos point at typical (the
   first 16 us, openings after 4 us), gear with maxord 2, bypass off and chgtol 1e-16 passed
   at a 2 ns cap (42,477 points, 194,153 iterations) and at 4 ns (38,572 points, 185,314
   iterations, within 0.05 ns, 1.2e-5 of sampled TM and 0.07 mV of residual), but at 20 ns a
   channel's openings moved by up to 22 ns and the sampled TM by 0.004. With chgtol 1e-15 at 4
   ns it passed at that point (23,726 points, 130,314 iterations), but missed at convert_neg
   typical (residual 0.73 mV, one opening 4.6 ns off), follow typical (skew 1.9 ns, sampled
   TM 0.003) and convert_pos slow (residual 0.23 mV). The damped trapezoidal rule with
   chgtol 1e-16 and bypass off at 4 ns opened the channels 3.0 and 4.1 ns early and read
   the sampled TM 0.009 away. The references predate the second integrator's wiring estimate
   and the merged extraction, so these runs (2026-12-22, commit a5f5566, one core each beside
   other runs) are a guide, not a verdict. With chgtol 1e-16 the median step is 22 ps, and
   the points gather at the switching events: about 1,100 in the first 100 ns of each cycle,
   against 13 in a quiet 50 ns. The time therefore follows the number of separate events,
   not the cap. Not fixed: the production settings stay as they were until the check is run
   again on the present circuit.

Production settings not converged with the keeper-latch sequencer
   With latches that no step can swap, the production settings (trapezoidal, xmu = 0.4,
   bypass on, 2 ns cap) still miss their own halving. Runs of 2026-12-22 on commit 731775b
   (the circuit of commit 32ca361), the first 16 us or 28 us of each point, openings after
   4 us, compared with ``nenro.convergence``: at 1 ns the sampled TM moved by 0.0011
   (convert_pos, typical), 0.0036 (convert_pos, slow) and 0.0038 (follow, slow), the y1
   residual by up to 4.1 mV (follow, typical), and follow's second channel opened 4.8 to
   5.6 ns earlier at typical and slow; only convert_neg at fast passed. Against the gear
   reference (which passed its own halving at convert_pos, typical and slow) the production
   settings opened both channels 0.7 to 1.3 ns early and read the sampled TM within 0.00002
   and 0.00087, but the residual 1.8 and 0.7 mV away. Attempts at convert_pos and follow at
   typical, each against the same reference: bypass off at the 2 ns cap removed follow's
   5 ns shift (0.05 ns against its halving) and cost 3 to 5 % more Newton iterations but
   1.4 to 1.6 times the wall time, and read the sampled TM 0.00073 from its halving and
   0.00093 from the reference, the residual 0.25 mV from the reference; bypass off at a 1 ns
   cap passed against the reference at convert_pos (0.08 ns skew, 0.0002 of TM, 0.145 mV)
   but missed its own halving (0.77 mV of residual, and 0.0017 of TM at follow). Not fixed:
   no setting tried passes both comparisons, and the trapezoidal rule at 0.5 ns moves away
   from the reference, as it did with the earlier sequencer. All 36 runs of
   ``make convergence`` were then made on the same commit: the reference passed its own
   halving at all nine points, and the production settings missed it at all nine (y1
   residual 0.25 to 1.8 mV) and their own halving at eight; the table is in the README.

Detector with a large input pair, not taken
   A detector with a 14/14 um first pair, its reference gate on a twin of the
   differentiator network, a 20 kOhm differentiator resistor and long bias mirrors met the
   mismatch offset rows at typical (1.41 and 1.33 mV) and both mismatch skew rows at every
   corner (0.67 to 0.95 ns) on its own benches, with detector_ratio 0.0019 to 0.0037 and
   detector_skew still 2.4 to 3.2 ns. In ``convert_short`` at typical (extracted first
   integrator) the small channel's samples then came 21.6 ns after the large channel's
   (lags 86.3 and 107.9 ns) and sampled_tm_error rose from 0.0060 to 0.030, 0.032 at fast,
   and the slow run made 39 decisions instead of 40. The whole circuit loads the detector
   differently from its bench, and that was not traced. The design stays on the earlier
   detector; this one is kept on the branch ``det2``. An earlier cut that stored the first
   stage's offset after every falling edge (branch ``det``) was not taken because its
   storage switch puts a switched load on vref.

Blocks
------

StrongARM slow at the slow corner
   With its capacitance across the outputs, the StrongARM took 27 ns from its clock to a
   0.9 V split at 2 mV at the slow corner. At the balance point the outputs sat at 0.78 V
   from 1.7 V, which leaves the cross-coupled nfets and pfets both near threshold, and the
   latch regenerated with a time constant of 4.4 to 4.6 ns. A low-threshold input pair did
   not change it. Fix: a low-threshold cross-coupled pair (nfet 1/0.15 um, pfet 1/0.35 um),
   which splits in about 11 ns.

StrongARM offset past 20 mV with low-threshold devices
   The 3 sigma offset of 20 samples at typical was 47.5 mV with a low-threshold input pair
   (8/0.5 um) and cross-coupled pair, 26 mV with the standard 8/0.3 um input pair, and 45 mV
   with standard cross-coupled nfets. With only the capacitance across the outputs the
   common-mode fall, in which only the input pair acts, is short, so the cross-coupled
   pair's mismatch is divided by little gain. Fix: the standard input pair, the
   low-threshold cross-coupled pair, and 50 fF from each output to ground as well, which
   gives -16.8 and +17.7 mV.

Sampling switch 14.3 kOhm at the slow corner
   The 8/0.35 um lvt nfet and 8/0.15 um pfet gave 1.29 kOhm typical but 14.3 kOhm at ss,
   1.7 V and -40 C. With their bodies on the rails, body effect leaves both devices with
   almost no overdrive near 1.0 V, so a channel sampled there lags its input more than the
   other channel. Three ways were tried:

   - a shorter lvt nfet, 0.15 um at the old width, gave 21.5 kOhm, because the short lvt
     bins have a higher threshold at ss;
   - bodies tied to the signal were ruled out, because an off bottom-plate switch holds up
     to 0.63 V either way round and one of its junctions would conduct;
   - wider devices on the tracking switches only: a 40/0.35 um nfet in 5 um fingers and a
     96/0.15 um pfet in 6 um fingers give 1.63 kOhm at slow.

   Fix: the last, with the transfer, chopper, reset, second integrator and quantizer
   switches kept at the old size as ``tgate_small``. The tracking lines get ``drv2s``,
   whose edges into two of the new switches are 0.30 to 0.33 ns at slow, where ``drv2``
   would give 0.95 ns.

Detector mirrors copied wrong ratios
   A 2 um pfet mirroring an 8 um one gave 1.5 uA instead of 1 uA, a narrow-width effect, so
   the tails ran at 7 uA. Fix: mirrors ratio whole units of one width.

Detector decision stage slow and slope-dependent
   A first decision stage with 4 um pfet loads at 2 uA gave 23 and 30 ns of delay for the two
   amplitudes, 7.6 ns of skew and a 1 mV threshold. Fix: smaller devices, a third preamplifier
   stage and a cross-pair ratio below one.

Bias ready rose during the supply ramp
   The ready timer's input node was undriven at low supply and ready reached 0.81 V at
   vdd = 0.9 V. Fix: an 8 x 8 um MIM from that node to vdd.

Bias power-down current 1.26 uA at the fast corner
   Off pfets of length 0.15 um leak strongly at ff and 85 C, and the divider cut pfets fed
   the vss hold. Fix: every pfet in the bias is at least 0.25 um long; the block now leaks
   1.5 nA.

Bias references settled off value
   The first fast-charge scheme shorted divider segments with switches, and the unequal pfet
   and nfet resistance set vcm 18 mV low, with a kick of up to 1 % when they opened. Fix: a
   separate low-resistance start-up divider charges the references until ready rises.

Bias node name shared by two nets
   An internal node of a gate and the start-up divider were both named boost_mid, which held
   the references at 0.34 V. Fix: renamed.

Bias pfet given a negative pclm by the slow model
   A single pfet of w = 0.42, l = 20 gets a negative pclm in the ss model card, fatal in a
   model check. Fix: two l = 10 devices in series.

OTA bench servo found a false operating point
   The bench's common-mode servo was unbounded and the operating point landed at -23 V.
   Fix: the servo is bounded.

OTA cascode bias with a zero-current state
   A cascoded diode on ib made the cascode bias depend on itself. Fix: a plain diode.

OTA top sources 20 % low
   The pfet mirrors' top sources sat at a much lower drain voltage than the ib diode. Fix:
   the top sources are 6.25 times the diode.

OTA bias node at 0.54 V at the slow corner
   The pfet threshold is about 1.0 V at ss and -40 C for L >= 0.35 um. Fix: a 40/0.35 diode,
   0.615 V.

OTA output common mode 70 mV low at the fast corner
   8 um transmission gates injected too much charge onto the 100 fF CMFB capacitors. Fix:
   small single-device switches in the CMFB; the common mode is within 2 mV.

Second integrator hold phase margin 56 degrees
   Fix: 0.5 pF on each output of the second integrator gives 65 degrees.

OTA gain 58 dB at the fast corner
   Raising the cascode current to speed up slewing cost gain. Fix: the original current split.

Layout
------

Placement of the first integrator never ended
   The layout script places each transistor where its gate, source and drain find free
   columns under their straps. A 0.5 um device's straps covered only two column positions, so
   the search moved it along the row for ever. Fix: straps are at least 2.75 um long, and
   1.2 um longer for each net that needs shield columns.

Dummy top plates not enclosed at their vias
   The met4 tabs from the dummy ring's top plates ended at the centre of their via3 on the
   frame. KLayout reported 28 m4.3_a errors and Magic 140 met4.3 errors. Fix: each tab runs
   0.3 um past its via.

Extracted integrator stepped 2.6 to 3.4 % short
   The first drawn integrator passed DRC and LVS, but ``int1_alone`` gave err_pct_max of
   2.83 % at typical, 2.62 % at slow and 3.39 % at fast on the extracted netlist, against
   0.04 % on the schematic at typical. Every net had one met3 track in a shared channel and
   one met2 column per pin, so held top plates and summing nodes ran beside moving bottom
   plates and switch lines: 17 fF from bin_tr2 to tfb_pk1 on neighbouring tracks, 16.6 fF
   from bfb_tr2 to sum_b, 12.3 fF from xf2 to tin_pk2 against 2.1 fF to tin_tr2. A vss
   shield between every two tracks alone made it worse (6.9 % at typical), because the taller
   channel lengthened the neighbouring columns. Fix: the shield tracks, and a vss shield
   column on each side of every column of a top plate, summing node or OTA input, tied to the
   shield next to its net's track. The extracted step error is 0.34 % at typical. Shielding
   only the held nets' tracks, which shortens the channel by 58 um, gave 3.7 % at typical
   (channel 2's steps 3.6 % long), so every track keeps its shields.

Extraction held five times the schematic's transistors
   Magic extracts one device per finger, and the first drawing used fingers of at most 6 um
   with the sampling switches' 8 and 16 fingers, so the extracted integrator held 675
   MOSFETs for 132 in the schematic. Every whole-circuit time point loads every device, so
   that would have added about 45 % to the 1,180 MOSFETs of the Convert runs. Fix: fingers
   of up to 12 um, and the sampling switch in 4 fingers of 10 um (nfet) and 8 of 12 um (pfet),
   schematic and layout alike. The extraction holds 354 MOSFETs, and the switch's
   on-resistance at slow went from 1,628 to 1,708 Ohm (``signoff sim`` of ``tgate``).

Extracted integrator misses int1_transfer at the slow corner
   In the CI run of 2026-12-21 (commit 998949f) ``int1_transfer`` on the extracted first
   integrator gave err_pct_max of 0.67 % at typical, 1.18 % at slow and 0.42 % at fast,
   against 0.14, 0.52 and 0.11 % on the schematic before the layout. The extraction adds
   about 0.56 pF of wiring to each summing node (0.41 pF of it to the vss shields) and
   0.24 pF to each OTA output. That lowers the feedback factor of a transfer and so its
   settling, most at slow, where the OTA is weakest; this was not traced further. Not fixed:
   narrower shields, or shield
   columns only beside the nets that move, would take wiring off the summing nodes; the row
   is listed in ``signoff/pending``.

Convert one or two steps high with the channels 90 degrees apart
   Convert at TM = +0.57 with channel 2 lagging 90 degrees read 0.0238 at typical, 0.0159
   at slow and 0.0238 at fast, and at TM = +0.6 0.025 at typical (``signoff sim``
   convert_pos90 and convert_edge, 2026-12-23, extracted first integrator). Cause, in the
   extraction: a held bottom plate floats
   until its transfer, and channel 1's bottom-plate columns ran beside channel 2's input
   bottom-plate columns in the MIM array's gaps (15 to 17 fF) but not beside its feedback
   ones (under 2 fF), so channel 1's swing moved channel 2's input samples and not its
   feedback samples, by an amount that follows the phase. Second, the vcm_in ripple (115 mV
   peak to peak) reaches the transfer through each top plate's wiring, which is about 50 fF
   larger on a feedback plate (two transfer switches) than on an input plate. In
   40-decision runs at fast and 90 degrees the y1 step per decision, fitted as A - d B,
   gave A / B = 0.5850 against a sampled TM of 0.5769.
   Attempt 1: vss shields beside every bottom-plate column, in the array and down to the
   switches, and on each input top plate an off switch to the other summing node, the image
   of the feedback pair's unselected switch, which brought the top plates within 8 fF of
   each other. Convert read 0.0081, 0.0159 and 0.0081 at 30 degrees (typical, slow, fast),
   0.0075, 0.0159 and 0.0159 at 90, 0.0159 at 315 degrees at typical and 0.0016 at +0.6,
   but the cell grew from 492 to 587 um wide, and int1_transfer, a
   listed miss, rose from 1.17 to 1.40 % at slow, so it was left out. Shields beside the
   bottom-plate columns in the array's gaps alone: 505 um, int1_transfer 1.26 %, A / B
   0.0065 above the sampled TM; with the off switches added, int1_transfer 1.42 %.
   Fix: the shields in the array's gaps, and the vcm_in decoupling doubled to 24 pF, which
   halves the ripple: A / B 0.0040 above the sampled TM. Convert then read 0.0159 at 30
   degrees at every corner, 0.0159, 0.0159 and 0.0081 at 90 (typical, slow, fast), 0.0159
   at 315 degrees at typical and 0.0172 at +0.6, with pos_sampled_tm_error 0.0019, 0.0039
   and 0.0019 (``signoff sim``, 2026-12-23, production settings).

Rows missed after three attempts
--------------------------------

These rows stay in ``signoff/pending`` with their best figures. Each is listed with the
entries above that record its attempts.

pos_transfer_tm_error
   The decisions that did not follow one transfer of each channel, traced to steps that
   swapped a sequencer latch, are gone with the keeper-latch sequencer ("Done and pair-used
   latches cleared as the transfer ended" and the entries after it): in the CI run of commit
   32ca361 every Convert run held one transfer of each channel in every decision. The row
   still misses by one decision in 256 (0.0078) at every corner (``signoff sim``
   convert_pos, 2026-12-23; neg_transfer_tm_error reads 0 at every corner), with every
   decision right in count: the circuit's y1 and the ideal loop replayed with its own
   sampled values part by a fraction of a step, and once a decision near the threshold
   differs the two bitstreams' end states are unrelated (plan, Simulation time). Attempts:
   the three recorded under "Done latch set in the trough capture's step", "Done and
   pair-used latches cleared as the transfer ended" and the rebuilt sequencer. The plan's
   agree bench over 256 decisions, with the replay difference beside it, is the test that
   tells a transfer error from this end-state term.

neg_sampled_tm_error
   The row reads 0.0043 at typical, 0.0014 at slow and 0.0016 at fast (``signoff sim``
   convert_neg, 2026-12-23); pos_sampled_tm_error is met since the bottom-plate shields and
   the doubled vcm_in decoupling ("Convert one or two steps high with the channels 90
   degrees apart"). A threshold of V referred to the differentiator output costs about 4e-3
   of TM per mV at the measured lag (95 ns at 1 MHz, typical), and a skew of 1 ns about 1.4e-3. The present
   detector's threshold (about 0.5 mV) and the measured skew (1.5 to 2.1 ns in 47 us runs)
   give 0.004 to 0.005 by estimate. Attempts: each detector on a
   reference of its own and a retrack at a fixed time after each trough ("Small channel
   sampled late, moved by the large channel"), the sampling switch widened to meet
   tgate_ron ("Sampling switch 14.3 kOhm at the slow corner"), and a detector with a large
   input pair ("Detector with a large input pair, not taken"), which read 0.030.

the Convert run time
   A 278 us Convert run at the production settings took 2,005 to 2,427 s with eight runs at
   once in the CI run of commit 32ca361, and follow 2,835 to 3,083 s at slow and typical,
   against the plan's 20 minutes for the slow Convert run on one core. The keeper-latch
   sequencer, with 298 MOSFETs of logic against 477, did not shorten the runs: 197,980 to
   225,008 points against 194,101 to 216,678, because the switching events, not the device
   count, set most steps. Attempts to make the runs cheaper at settings that pass
   ``make convergence``: device bypass off ("Production settings not converged with the
   keeper-latch sequencer": 1.4 to 1.6 times the wall time), steps set by the error control
   with the cap raised to 20 ns, and a 4 ns cap with bypass off ("Error-controlled steps
   lost the sequence"). None passed the check. In the CI run of commit
   1e0f7e1 every Convert run and follow ended within its minutes.
   Looser tolerances were tried on copies of the typical convert_pos deck of the CI run of
   commit 5df3056, stopped at 20 us, six to eight at once on 8 cores of a 2 GHz AMD EPYC
   (2026-12-24), each compared with the production run of its own batch by the functions of
   ``nenro.convergence``. reltol 2e-3, chgtol 1e-13, vntol 1e-5 and abstol 1e-10 together
   cut the time points (accepted and rejected) from 14,618 to 10,577, the iterations from
   61,587 to 44,859 and the wall time from 424 to 244 s, but moved the sampled TM by 0.0016
   and left one cycle without one transfer of each channel; chgtol 1e-13 alone moved the
   sampled TM by 0.0005 and the y1 residual by 0.27 mV, reltol 2e-3 alone the residual by
   0.39 mV, and vntol with abstol the channels' skew by 0.26 ns, each beyond the check's
   limit between two settings. With the four together, caps of 3, 4, 10 and 20 ns cut the
   points to 7,557, 6,079, 3,907 and 3,586 but needed 45,027, 45,920, 56,024 and 71,484
   iterations, and each run took longer than at 2 ns. With pd held high, so that nothing
   switched, the run still took 196 s against 311 s for the looser tolerances in the same
   batch: the 2 ns cap, with every device loaded at least once a point, sets about two
   thirds of the time by this comparison. No setting was found that halves the run, which CI
   on that machine needs.
   Where the time goes, from the same typical 20 us copy run alone on that machine
   (2026-12-24): 225 s of analysis against 293 to 428 s in the batches of eight, of which 143 s
   loading the devices and 51 s factoring, over 61,371 iterations. Of the 12,795 accepted
   points 9,037 (71 %) sit at the 2 ns cap. After 5 us each 1 us cycle has about 680 points,
   440 of them at the cap and about 240 in groups at its events, 90 of those between the end of
   channel 2's transfer and channel 1's retrack (decision, strobe, integrator2's transfer and
   the chopper). With pd held high the run needed 2.0 iterations a point, so by that comparison
   the points at the cap take about 18,000 iterations and the event groups, with the 1,823
   rejected points, the other two thirds of the iterations (the pd-high comparison above
   weighs time, not iterations). Run as a pair, the sparse solver in place of
   KLU took 276 s of analysis (factoring 90 s) against 213 s (46 s) for KLU, so KLU stays. A
   cheaper run therefore needs both fewer or simpler event groups and a cap that only the
   events need.
   With the rows of convert_pos90 and convert_edge, CI holds 13 whole-circuit runs. With eight
   jobs, ``signoff`` started follow at fast only once a Convert run had ended, so the longest
   chain was a Convert run and then follow, and the CI run of commit 5df3056 did not finish
   within 7,200 s. ``make test`` now runs the sign-off with nine jobs, so that all three follow
   runs start first with the six locked Convert runs (the README's Simulation time gives the CI
   run of commit bf9e40c). The run time of each run is unchanged.

detector_skew
   Attempts: a smaller decision stage with a third preamplifier ("Detector decision stage
   slow and slope-dependent"), and on the branch ``det2`` bleed currents, a high-threshold
   inverter and a sixth preamplifier, which cut the fast corner's skew from 3.4 to 2.1 ns in
   a diagnostic deck but raised the ratio error at slow to 0.0074.
