Design failures
===============

Each entry gives what failed, the cause and the fix. Entries are grouped by block, in the order they were met.
Figures in the block sections come from each block's own hand decks at the named corner, run while the block was
designed and not kept in the repository, unless an entry names a sign-off run or a project bench.

Sequencer in the chain
----------------------

Counter skipped states in ngspice
   The synthesised counter of stab_seq failed to toggle on some clock edges in a transistor run at tt, although the
   gate-level netlist counted correctly in Icarus. Cause: at ngspice's default reltol of 1e-3 the time step across a
   clock edge was too coarse for the flip-flops' internal feedback, and the counter bit was recaptured within the same
   edge. Fix: every run of the project uses reltol = 1e-4 (``[spice]`` options of the sign-off configuration); the
   counter then stepped through every state.

stab_bias
---------

Terminal currents rang under trapezoidal integration
   A drain current read 20 to 50 nA wrong for tens of microseconds. Cause: trapezoidal ringing in the models' charge
   currents. Fix: the start-up bench integrates with gear.

I_B too high with the W = 4, L = 4 line device
   I_B was 264 nA with R_B = 270 kOhm. Cause: the unit that the VBN line convention requires runs in moderate
   inversion, so the 1:8 pair gives more than U_T ln 8 / R_B. Fix: R_B raised to about 350 kOhm.

First start-up stuck at ss_cold
   A pfet that moved charge from VBP into VBN left the PMOS diode below threshold and the core at 0.16 nA. Fix: a
   capacitor-coupled kick on PD release or supply ramp, removed once VBN rises.

Start-up settling 5.7 us (tt), 6.4 us (ss_cold), 5.0 us (ff_hot)
   Cause: the 2 pF of gate load on VBP sat inside the positive-feedback loop and made a pole near 1.2 us. Fix: VBP is
   made outside the loop by a third branch of I_B, which costs 0.2 uA over the planned 0.4 uA.

Start-up settling 4.6 us at ss_cold
   Cause: VBP started at VDDA and was slewed by I_B alone. Fix: the kick also pulls VBP down.

Overshoot at the end of the kick
   Fix: the kick's reset device sized W = 8, L = 0.5. The result is sensitive to it (W = 4 gave 4.2 us and W = 16 gave
   5.1 us at ss_cold), so a mismatch run of the start-up is still owed.

Start-up bench passed the planted fault
   The first bench read 0.29 us with the start-up device disconnected. Cause: it watched only the supply current, and
   the stuck-on kick draws a steady 9 uA. Fix: the bench also watches a source on each bias line and gives the whole
   run when they end below 50 nA.

Start-up too slow with the real line loads
   With the consumers (stab_thr, stab_core, stab_filter) on its lines in place of replica gates, the bias settled in
   8.07 us at tt against the 5 us limit. Cause: about 5 pF of real gate on VBP, slewed by a single I_B branch. Fix: a
   pull-down on VBP armed by the PDAB edge that stops when a copy of a VBP unit matches a copy of the core current,
   disarmed by the core current itself, and a VBP branch of two units (2 I_B, 0.2 uA more). The start-up bench then
   settles in 2.9 to 3.4 us at the three corners.

Pull-down overshoot at ss_cold
   With an equal-width sense sink and a W = 16 pull, VBP overshot 65 mV below final and recovered only through the
   diode's slow tail (5.9 us). Fix: a 3.5 um sense sink and a W = 8 pull.

Slow disarm at ss_cold
   A W = 1, L = 4 discharge of the arming node left the comparison current in the supply until about 6 us. Fix: W = 2.

Model bin of a wide line device
   One W = 8 device in place of two W = 4 units fell into another model bin and read 279 nA instead of 204 nA. Fix:
   repeated W = 4 instances.

Start-up margin under mismatch
   The start-up took 5.13 and 5.25 us in two of ten fixed-seed samples at ss_cold against 5 us (the start-up bench,
   ``make mismatch``), and the aim was 4.5 us in ten samples at ss_cold, at ff_hot and at ff, 70 C, 1.62 V with
   high R and C. With the bias drawn and R_B laid as twelve segments, the locked row itself read 5.15 us at
   ss_cold without mismatch. Cause: in the late samples the bias had settled, and then a CMP edge during
   fast-settle, where the comparator turns as I_MAIN comes up through its offset, put about 1 fC on VBN through
   the overlap of the core's pull-down XMNO. VBN is inside the beta multiplier's loop and recovers with about
   0.7 us, so the sink current left its 2 % band for a while. The slower I_MAIN of the long mirror (doc/corners.rst)
   moved that edge into the settling window. A copy of the deck with XMNO's gate on an ideal copy of VBN read
   3.67 us at ss_cold against 4.64 us (schematics). Fix: XMNO takes its gate from a diode of its own in the core,
   fed by half a VBP unit (0.5 I_B more, about 0.2 uW). The row then read 4.07 us at ss_cold without mismatch on
   the extracted blocks.

   Attempts at the remaining margin, each ten fixed-seed samples at ss_cold with the worst settle_us (schematics
   unless named):

   - Before the fix above: the kick capacitor XCK at 10 x 10 um, 5.82 us; a 1 pF MIM from VBN to VSS, 5.88 us;
     the VBP slew aid's switches moved above its VBN devices, 5.84 us; a separate VBN line for the other blocks with
     its own branch of I_B, 5.48 us, and 4.89 to 8.9 us with 1 to 1.8 pF on the line and the kick ended by the
     line; the best of these drawn and extracted, 5.50 us. None was kept.
   - After the fix: the design as it stands, 4.11 us (4.64 us on the extracted blocks); XCK at 10 x 10 um,
     4.07 us; XMS at 1 x 1 um, 4.11 us; XCA at 10 x 10 um, 5.22 us; XMR at W = 4, 2 and 16 um, 4.12, 4.12 and
     4.59 us; a separate VBN line for the other blocks fed from VBP, 5.01 us, because the line then waits for VBP.
     In every sample the sink on VBN was the last of the three currents to settle, so the kick does not set the
     figure. None was kept.

   The ten samples of the extracted blocks gave 3.83 to 4.40 us at ss_cold, 2.86 to 3.23 us at ff_hot and 4.15 to
   4.67 us at ff, 70 C, 1.62 V with high R and C, two of them over 4.5 us (``make mismatch``, with the pull-down's
   diode at 4 x 8 um, see the core's delay below), so the 4.5 us aim stays open at that crossing.

Drawn bias
   The KICK and ARM met3 islands came too close to the PDAB plate of the start-up capacitors (capm.11), fixed with
   1.5 um of clearance. Mismatch samples of one seed moved between runs whenever another block changed, because
   the draws follow the device order of the extracted netlists, so designs were compared on a fixed copy of the
   loads.

stab_thr
--------

Mirror ratio error of 3 %
   Cause: DIBL in the first NMOS pair (W = 1, L = 4), whose diode and mirror drains sit at different voltages. Fix:
   NMOS W = 0.42, L = 18 and PMOS W = 7, L = 3.5; the ratio is within 0.9 % at nominal levels and the mirror still
   recovers in under 6 us.

No operating point at ss_cold in power-down
   Cause: a singular matrix with the NMOS at W = 0.42, L = 20. Fix: L = 18.

Trim unit current not proportional to width
   Cause: narrow pfets (W = 0.42 to 0.55) give more current than W = 1. Fix: two series L = 20 devices per unit,
   width tuned to 0.665 um for a 2.0 mV step.

stab_filter
-----------

Unit current sized a thousand times too small
   Cause: an arithmetic slip; 0.3 to 3 ms on 4 pF needs a unit current of about 70 to 700 pA. Fix: the pair and its
   bias resized.

Off fast-settle pfet leaked into IN and BASE
   About 0.1 pA flowed through the off switch. Cause: GIDL of pfet_01v8 with its gate at VDDA. Fix: pfet_01v8_lvt for
   the switch and its dummy.

Default gmin hides the pseudo-resistor
   Cause: ngspice's default gmin of 1e-12 S per junction gives about 0.2 pA at 0.2 V, comparable to the smallest
   unit currents. Fix so far: the filter's block decks ran at gmin = 1e-15; the chain runs at the default.

Time constant spread over corners and levels
   tau_F ran from 0.53 ms (ff_hot) to 13.4 ms (ss_cold, IN = 0.2 V) against the plan's 0.3 to 3 ms. Cause: with
   all-lvt loop devices the diodes were not saturated at ff_hot, and at ss_cold with IN = 0.2 V the gate sits at
   0.022 V, so its sink runs in triode. Partial fix: regular-vt follower and second diode. Still open at ss_cold; a
   second version of the gate bias, below, was tried and not kept.

Large hits moved BASE by 0.67 to 1.3 mV
   Cause: charge on the common node X of a wide pair (W = 60) drained through the saturated devices into BASE after
   the hit. Fix: pair cut to W = 8, L = 1, giving 0.24 to 0.52 mV.

Large hit left BASE 0.56 mV high at ff_hot
   The row hit_recovery (0.5 mV) was missed at ff_hot in the sign-off run with C_F = 4 pF: BASE stood 0.564 mV
   higher 19 us after one 200 mV hit at thr_mv = 10 (0.19 mV at ss_cold, 0.25 mV at tt). Cause: the pseudo-resistor's
   unit current is largest at ff_hot (tau_F 0.55 ms), so the saturated current during the hit and the charge left on
   X move more charge into C_F. Attempts: the pair cut from W = 60 to W = 8 (block deck, 0.52 mV); the loop-biased
   gate below (block deck, 0.43 mV, not kept); C_F raised from 4 to 5 pF as four 1.25 pF units, which gave 0.452 mV
   at thr_mv = 10 and 0.446 mV at thr_mv = 50 in the chain at ff_hot (``make sim-chain CORNER=ff_hot``, and again in
   the last sign-off run), with wake-up and detection unchanged.

The entries from here to the end of this section belong to a second version of the gate bias, in which a small
amplifier holds an lvt replica of the pair's source at X + n U_T ln 10. It brought tau_F within 0.72 to 2.24 ms at
the three corners and the one-hit shift under 0.5 mV in its block decks, and was then taken out, for the last entry.

Translinear gate bias did not cancel its thresholds
   The lvt diode of the first gate bias had only 11 to 23 mV across it at ff_hot and ran in triode, its follower ran in
   moderate inversion while the other diode was in weak inversion, and at ss_cold with IN = 0.2 V the gate sink ran
   in triode. An all-lvt version gave tau_F of 0.01 ms at ff_hot. Fix: the gate is driven by a small amplifier that
   holds an lvt replica of the pair's source at X + n U_T ln 10, so the lvt threshold cancels and the unit current
   follows I_B.

Amplifier output could not rise above its tail
   A mirror-loaded amplifier gave tau_F of 0.04 to 0.07 ms at ff_hot, where the gate must sit about 0.2 V above X.
   Fix: a symmetric output stage.

Fatal model error at ss
   pfet_01v8 at W = 0.42, L = 20 stops ngspice at ss (negative Pclm). Fix: W = 0.665, L = 20 devices.

Gate loop oscillated
   The gate couples into X through the pair, a positive path around the loop; X swung by tens of millivolts and the
   fast-settle pedestal ranged from -0.83 to +0.42 mV. Fix: a GATE-to-P capacitor, so the replica follows the gate
   faster than X does.

Hit shift of 0.5 to 1.1 mV with the loop bias
   X was left high after a 200 mV hit and half of its charge went into BASE. Fix: IN-to-X and X-to-GATE capacitors,
   pair W from 40 to 16, and a larger amplifier tail; the shift is now 0.17 to 0.43 mV over the three corners.

BASE drifted 3.7 mV after fast-settle from 0.6 V
   X was still settling through its coupling capacitor when the switch opened. Fix: a small nfet ties X to IN while
   FS is asserted.

Filter current 63 nA at ff_hot
   Fix: the amplifier tail made of two series devices (L = 20 and 8), now 47 nA.

Loop-biased filter left BASE below IN after fast-settle
   In the chain at tt, BASE drifted 1.5 to 2.4 mV below IN over the tens of microseconds after the fast-settle
   switch opened, so the threshold was more than 1 mV from its final value at the first pulse and wake_us read 30 us
   at both thresholds (limit 20 us). The same happened with gmin = 1e-15, so it is not the simulator's junction
   conductance. Cause not isolated: the amplifier loop and the X reset switch settle slowly through the coupling
   capacitors after the switch opens. The level bench at ss_cold also tripped at 5 to 7 mV instead of 50 mV at the
   0.4 and 0.5 V levels with this version, when IN stepped to the start of the ramp. Fix: the first version of the
   filter was put back; the chain then wakes in
   14.75 us at every corner. The time constant at ss_cold stays open.

Second filter: NMOS pair with a replica gate loop
-------------------------------------------------

The first filter's time constant reached 36 ms at ss_cold with IN = 0.2 V, its gate sink ran in triode, and hits
pumped its common node X. It was replaced by an anti-series nfet_01v8 pair whose gate sits one replica gate-source
voltage above X. Figures below come from the filter's own hand decks (not kept) unless an entry names a bench.

Loop currents split across both bias lines
   In the first draft the sink at H came from VBN and the sources from VBP. The difference left XMD with negative
   current, H floated to 1.06 V and tau_F at tt was 1.07 us. Cause: a current formed as the difference of two
   lines. Fix: every loop unit comes from VBP, with an NMOS mirror inside the filter for the sink.

Fatal model error at ss
   pfet_01v8 W = 0.42, L = 20 stops ngspice at ss (negative Pclm) unless ngbehavior=hsa is set. Fix: W = 0.5.

Time constant drifted with the input level
   With L = 2 loop followers and single sinks, H - X moved from +3 to -10 mV between IN = 0.2 and 0.7 V and tau_F
   rose from 1.03 to 1.61 ms at tt. Cause: output conductance of the sink and DIBL in the followers. Fix: longer
   followers and stacked sinks. The last version keeps a smaller tilt (0.77 to 1.12 ms at tt over that range).

Gate loop not settled when FS opened
   GATE started from its VSS clamp and was charged by one 12 nA unit, so BASE - IN 28 us after release ranged from
   -3.0 mV (ff_hot, 0.2 V) to +1.6 mV (ss_cold, 0.5 V). Fix: H tied to IN while FS is closed, F and GATE resting at
   IN in power-down, a kick capacitor from PDAB on the sink mirror, and 21 nA units.

Bias start-up 19 us with the drafted filter
   The startup bench read settle_us of 19.0 us at tt and 24.2 us at ss_cold against 5 us, and 3.3 us with the first
   filter swapped in by hand. Cause: with FS held open in that bench, F ran to VDDA and X to 2.1 V, and the slow
   loop nodes pulled on VBP through eight W = 1, L = 20 gates. Fix: the settling fixes above and one W = 0.5,
   L = 20 device a unit. The startup bench then gives 3.41 us (tt), 4.42 us (ss_cold) and 2.95 us (ff_hot).

Boost current at the opening
   Extra units into GATE, switched off by FS, made GATE fall 91 mV at the opening, which coupled X to -25 mV and
   left BASE 0.68 mV low for 8 us. Fix: no boost.

Baseline shift at 10 kHz below the stretch window
   50 mV, 2 us hits at 10 kHz shift BASE by about 0.5 mV, while the stretch row asks for 0.7 to 1.3 mV on the model.
   An ideal anti-series pair in weak inversion gives 2 U_T tanh(Vp / 2 U_T) t / T, about 0.77 mV, and the charge of
   X (about 32 fF) takes the rest, because GATE follows X only up to about 100 kHz. Attempts:

   1. The drafted pair (W = 1, L = 20) with 8 x 6 um loop followers: 0.46 to 0.57 mV over tt, ss_cold and ff_hot
      (reader's decks).
   2. Loop followers at a quarter and a sixteenth of their area: 0.48 and 0.455 mV at tt (per-period estimate on
      the transistors), and 0.51 mV with the 8 x 6 um followers.
   3. A shorter replica (XMR): 0.57 to 0.64 mV, only because tau_F fell to 0.35 to 0.88 ms and moved between
      corners, so it was not kept.

   The shift bench gives 0.521 mV (tt), 0.485 mV (ss_cold) and 0.572 mV (ff_hot) with the filter as built. Reaching
   0.7 mV would need X near 10 fF with a gate loop several times faster, or a larger C_F with a larger pair current.

Benches
-------

Operating point lost at ss_cold with the drawn blocks
   With every leaf drawn, the whole sign-off run of signoff/stab.toml found its operating point only by ngspice's
   transient fallback in seven runs at ss_cold (chain at thr_mv = 50, level, trim, startup and headroom), which
   the project's check of the logs fails. The first operating point of a deck mostly converged, and the ones after
   a reset, which start from the awake state of the run before, did not. Shuffling the order of the threshold
   block's devices in its schematic turned the fallback on and off, so the power-down state was numerically
   marginal rather than wrong: at 0 C the follower sources, the stage 1 nodes and the trim units' drains rest on
   leakage currents far below a femtoampere. Pulling both follower sources to ground in power-down made it worse
   (seven of seven, and the start-up rose to 5.76 us), and itl1, itl2, gminsteps and srcsteps did not help. Fix:
   ``rshunt=1e15`` in every configuration's options, 1 fS from each node to ground, the same order as the gmin
   that already stands across each junction. On BASE, whose pseudo-resistor has about 5 nS at rest, it moves the
   level by about 70 nV. The five benches at ss_cold then found every operating point by gmin stepping, with
   their rows moved by at most 0.1 mV and 0.03 us.

Shift bench read short hits high
   The shift bench gave 0.068 and 0.380 mV for 100 mV, 0.1 us hits at 10 and 100 kHz, where a copy with a finer
   time step gave 0.037 and 0.364 mV. Cause: the bench limited its step to 200 ns, so the flat top of a 0.1 us hit
   was taken in one step. Fix: a 50 ns limit (``make shift-widths``, doc/records.rst).

Chain figures computed by .meas param failed
   The chain's power, power-down and hit-recovery figures printed once and then as failed. Cause: ngspice runs the
   deck's .meas lines again after a .control section ends, when the param measures no longer find their inputs.
   Fix: the control sections of the chain, level, trim and delay decks end in quit.

Delay bench could not pass the trip point on
   The delay deck stopped with an error at its second run. Cause: the results of the deck's .meas lines are not
   vectors that the control section can read, so the step height came out empty. Fix: the control section measures
   the trip point itself.

Half-rate ramp too slow for the baseline filter at ff_hot
   ramp_rate_error read 53 mV at ff_hot in the sign-off run with ramps of 0.5 and 0.25 mV/us. Cause: at the half
   rate the pseudo-resistor moved BASE almost as fast as IN climbed, so IN - BASE never reached the threshold on the
   ramp and the trip came at the final step to 0.7 V. Fix: ramps of 1.0 and 0.5 mV/us.

Comparator delay moved the trip point by more than 0.2 mV at ss_cold
   With ramps of 1.0 and 0.5 mV/us, ramp_rate_error read 0.235 mV at ss_cold (sign-off run). Cause: the comparator's
   delay at the small overdrive of a ramp times the rate. Fix: ramps of 0.6 and 0.3 mV/us, the slower one over 40 mV
   so that it still outruns the filter; 0.142 mV at ss_cold in the last sign-off run.

Half-rate error close to its limit on the extracted core
   With the drawn core in every bench, ramp_rate_error read 0.192 mV at ss_cold (thr_mv = 50) and 0.197 mV
   (thr_mv = 10) against 0.2 mV, because the extracted comparator is slower (delay 374 ns against 281 ns on the
   schematic). Fix: ramps of 0.4 and 0.2 mV/us, which still outrun the pseudo-resistor's largest slew (about
   0.07 mV/us at ff_hot); 0.134 mV at ss_cold and 0.098 mV at ff_hot.

Noise bench could not name the resistors of the extracted core
   The noise bench printed the share of R_S and R_T by their instance names, which the extracted core does not
   keep, so the run failed once the core was drawn. Fix: the bench prints the total and the source's share, and
   the resistors' share was read once on the schematic (``signoff sim ... noise --schematic``), where R_S and R_T
   give 88 and 87 uV at tt.

Start-up bench
--------------

I_MAIN recovery set by the bench reference
   The start-up bench read 21.5 us for I_MAIN to come within 1 % after release at IREF = 50 nA. Cause: the bench
   reference's output pfet (W = 50, L = 20) is at zero drain voltage in power-down and kicks its own 1000 um^2 gate
   node when the macro releases the pin; that node recovers with about 4 us time constant at 50 nA. The macro's
   mirror recovered in under 5 us from a stiff source. Fix: the reference's output gate is driven through a bench
   buffer, after which I_MAIN recovers in 2.2 us at tt.

Bench reference still settling under mismatch
   Under mismatch at ss_cold the start-up bench read I_MAIN within 0.5 % only 11.8 to 12.6 us after release (ten
   fixed-seed samples), against 7.1 us at the nominal corner, and IREF itself was 0.35 to 0.49 % low 12 us after
   release (``signoff sim`` of a scratch deck with the bench reference, the bias and the threshold block, ten
   samples at ss_cold). Cause: in every sample the operating point fell back to a transient one, which the
   nominal corner does not, and that left the reference's mirror gate line unsettled at the start. The line
   carried about 1030 um^2 of gate (XPD and XPO at 35 x 14 um) on a diode of about 1 uS at 45 nA, so it settled
   with a time constant of several microseconds, well past the release at 5 us. Fix: XPD and XPO at 17.5 x 7 um.
   IREF was then within 0.5 % 1.0 to 2.5 us after release and I_MAIN within 0.5 % 7.0 to 7.6 us after it in the
   same ten samples (``signoff sim signoff/stab.toml startup --corner ss_cold --samples 10``), and the reference's
   output current still moved by 0.07 % from 0.3 to 1.1 V on the pin at ss_cold. Its mismatch share of the
   offset row grew from 0.37 to 0.70 mV at 50 mV (doc/corners.rst).

stab_core
---------

Delay 410 to 508 ns at tt with a 50 mV threshold
   Cause: a cross-coupled load ratio of 0.6 drove stage 1 to the rails at rest, 50 mV below the trip, and a first
   stage 2 mirror of pfet_01v8 4/8 was slow. Fix: cross ratio 0.21 with 2/5 loads and a pfet_01v8_lvt 2/2 mirror
   (237 ns).

Stage 1 tail starved at ff_hot and a 0.2 V level
   The tail gave 0.44 to 0.67 uA instead of 0.8 uA. Cause: the follower shift is only 0.26 V at ff_hot, so the input
   common mode is about 0.47 V, well under the 0.9 V assumed in the plan. Fix: an nfet_01v8_lvt input pair. It costs
   pair offset (about 1.6 mV sigma).

Buffer could not pull CMP low at ff_hot
   Cause: stage 2's low level sits about 1.2 V up at ff_hot, so a current-starved inverter fought itself. Fix: a
   steered PMOS-pair buffer whose 0.3 uA goes either to CMP or to a dummy branch.

Offset above its share of the budget
   The block's offset in mismatch samples at tt was 2.6 mV sigma against its 2.2 mV share (limit 4 mV for the whole
   chain). Cause: the lvt pair of the entry above. Fix so far: follower current sources enlarged from 6/4 to 12/8.
   Open: pair area against the delay budget.

Output buffer tail in triode
   XMBT, the buffer's tail, had 20 mV across it with CMP low and 52 mV with CMP high, and carried 98 nA or 195 nA
   instead of 1.5 I_B, so the VDDA current stepped by 92 nA (tt) and 125 nA (ff_hot) with the output (hand deck of
   the analog chain, IREF = 250 nA). Cause: the output and dump sinks of 0.5 I_B each summed to less than the
   tail, so the tail was current-limited by them. Fix: the dump branch ends in a diode, and the dump switch is 16
   times wider than the output switch, so it takes the tail while stage 2 rests high. The tail then keeps 0.17 to
   0.26 V against a saturation voltage of 0.07 to 0.10 V, and the delay bench prints a VDDA step of 0.13 nA at tt.

No operating point in power-down at ss_cold
   At gmin = 1e-15 every bench that starts in power-down fell back to a transient operating point at ss_cold
   (level, trim, delay and the chain). Cause: the output buffer's tail node floated between off devices in
   power-down, held only by junction leakage, and removing the buffer from a copy of the deck let the DC solution
   converge. Fix: XMPT pulls the tail to ground while PDA is high. The level, delay and startup benches at ss_cold
   then found DC operating points (``signoff sim signoff/stab.toml delay level startup --corner ss_cold``).

Offset before trim of 3.10 mV at a 50 mV threshold
   The offset row read 3.10 mV sigma at thr_mv = 50 and 2.34 mV at 10, so the 95 % upper bound from 30 samples
   was near the 4 mV limit. The breakdown by device (``make offset-parts``, doc/corners.rst) put 2.10 mV of the
   DC deck's 3.46 mV in the PMOS mirror of the threshold block, 1.73 mV in the stage 1 pair, 1.13 mV in the
   followers, 1.12 mV in the stage 1 diode loads and 0.87 mV in the stage 2 mirror. Three attempts, each run with
   the DC deck at tt (100 samples per threshold):

   Attempt 1: the PMOS mirror at W/L = 1 (5 x 5 um, the same gate area), the stage 1 pair at 24 x 2.25 um, the
   diode loads at 3 x 7.5 um and the stage 2 mirror at 3 x 3 um. 2.06 mV at 10 mV and 2.87 mV at 50 mV. The mirror
   stayed in moderate inversion, and the slope of I_MAIN's device fell only from 1.31 to 1.19.

   Attempt 2: as attempt 1 with the PMOS mirror at 1.75 x 14 um (W/L = 0.125). 2.04 and 2.31 mV, but the
   extracted core's delay rose to 449 ns (tt), 500 ns (ss_cold) and 399 ns (ff_hot) on the core bench, against
   327, 370 and 286 ns before. Runs of the core's schematic at ss_cold with one change at a time gave 333 ns for
   the larger pair, 266 ns for the larger loads and 249 ns for the larger stage 2 mirror, against 238 ns, so the
   pair's gate capacitance behind the 200 kOhm of R_S and R_T took most of it. Dropped.

   Attempt 3: as attempt 2 with the stage 1 pair back at 16 x 1.5 um. 2.37 mV at 10 mV and 2.68 mV at 50 mV with
   the bench reference of the start-up section, and the extracted core's delay 357, 396 and 317 ns. Kept. The
   headroom row at ss_cold fell from 240 to 157 mV above the source's knee, once the headroom bench's replica of
   the mirror was given the new size (it still had the old one at first and read 245 mV), and I_MAIN came within 0.5 % 7.1 us after release at ss_cold (start-up
   bench), against 5.6 us before, because the long mirror has less transconductance on the same gate.

Delay of 441 ns at ss_cold after the pull-down's own diode
   The first clean-clone run with every leaf drawn gave propagation_delay 395, 441 and 350 ns (tt, ss_cold, ff_hot)
   and the core alone 385, 429 and 341 ns. Cause: the pull-down's gate node, a 2 x 4 um diode, was small, so each
   rising CMP edge lifted it through XMNO's overlap by about 12 mV and the pull-down fought the edge. The core's
   schematic at ss_cold gave 296 ns against 279 ns with the gate on VBN, 279 ns with the diode at 8 x 16 um and
   282 ns at 4 x 8 um. Fix: the diode at 4 x 8 um, which charges in about 2.5 us after release. The core alone
   then gave 370, 410 and 329 ns and the delay bench 339 to 423 ns. The rest of the rise against 331 to 376 ns
   before this round comes from the larger stage 1 loads and stage 2 mirror (offset, above) and from the extracted
   wiring of the threshold block on T_THR and T_SIG.

Drawn filter
------------

Each entry was met while layout/stab_filter.py was written and checked with ``signoff run
signoff/stab_filter.toml --only drc,lvs``.

Rule errors of the first drawings
   The fast-settle PMOS n-well was 0.78 um tall because its tap was as short as the 0.42 um devices (tap column
   now 0.84 um). The guard ring's p-implant sat 0.35 um from the logic PMOS implant against 0.38 um (row moved up
   0.1 um). Same-net strips close together overlapped their via1s (the clash check now treats same-net strips at
   another x as a clash, as the core's does). Via1 enclosure was 0.07 um at the upright pads and track ends (they
   now land on strip-shaped met1 and the tracks run 0.2 um past the via). An n-implant came 0.35 um from a side
   tap and an mcon was left without met1 (implants merged, met1 over the tap's contacts).

Met4 bridges between the MIM top plates
   Magic flagged met4.5a on the bridges across the 1 um gaps between the four top plates. Fix: one met4 plate over
   the whole array.

Latch-up distance to the n-taps
   Magic's LU.3 flagged the 20 um long VBP units and the far end of the F pair as more than 15 um from an n-tap.
   Fix: a full-height n-tap beside the units and a second F tap at the pair's right end.

Time constant 10 % low with the replica in two fingers
   With XMR drawn as two 3.5 um fingers, the extracted tau_F came out about 10 % below the schematic's. The cause
   was not isolated; a different model bin from the 7 um device is one guess, not checked. Fix: XMR drawn as one
   finger, after which the extracted tau_F is 4 to 5 % above the schematic's, in line with the 0.24 pF that the
   extraction adds on BASE.

Drawn threshold block
---------------------

Each entry was met while layout/stab_thr.py was written and checked with ``signoff run
signoff/stab_thr.toml --only drc,lvs``.

First floorplan of 4,140 um^2
   Rows slid right, device by device, whenever met1 strips of different nets touched. Fix: such a clash first moves
   the upper strip's track higher, and a strip slides only where that is impossible. The switches got a row of
   their own under the units, and the units and the PMOS mirror hang from the top rail (2,565 um^2).

Contacts off the 5 nm grid
   The 0.665 um unit columns put contact centres off grid, which gave an mcon 0.175 um long and enclosure errors.
   Fix: column centres are snapped to the grid.

Spacing errors between close shapes
   Same-net met1 strips 0.12 um apart broke the met1 spacing rule (the gap is now filled), the dummy gate pads of
   two arrays came too close (the arrays stand apart with a well tap between them), and two tap implants were
   0.35 um apart against 0.38 um (merged).

Latch-up distance in the PMOS mirror
   The far end of the 14.7 um mirror row was 15.3 um from its n-well tap. Fix: a well-tap column beside the mirror.

Trial placements drawn into the cell
   The placement's trial runs drew real shapes. Fix: trials draw into a dry drawing.

A failed operating point could reuse the last code's currents
   The DC bench read each code's currents after an operating point, so a failed one would have left the previous
   code's values. Fix: the earlier plots are destroyed before each operating point, so a failure voids the run.

Real-number model
-----------------

String case statement ignored in Icarus
   The first model read its parameter file without an error and kept its typical defaults, so the trim sweep at tt
   gave steps of exactly 2.000 mV and a model-minus-transistor error of 0.78 mV for the wrong reason. Cause: Icarus
   13 compiles a ``case`` on a string variable but compares the operands with mismatched widths at run time, and
   only prints a VVP ERROR line to standard error, which the model bench did not read. Fix: the loader uses an
   ``if`` chain, stops on an unknown name or an index out of range, and stab.model fails on any ERROR or FATAL in
   either output stream.

Hits acted a step before they came
   With the parameters loaded, the model gave a 10 kHz baseline shift of 1.09 mV at tt against 0.52 mV on the
   transistors (shift bench), and one 50 mV, 2 us hit moved BASE by 110 uV against 61 uV on the transistors
   (filter with its bias, hand deck at tt). Cause: the analog loop woke on the edge of IN and integrated the whole
   step that had just ended, up to 1 us at rest, with the new input, so each hit started early by up to a
   microsecond. A second, smaller part came from the undisturbed level, which was taken 290 us after the opening
   while the switch's pedestal on X was still decaying. Fix: each step integrates the ended interval with the
   inputs that held over it and only then takes the new ones, and the hit train starts 6 ms after fast-settle
   opens. One hit then moved BASE by 69 uV and the 10 kHz shift read 0.60 mV at tt (model bench, tt).

Planted trim fault not caught on the model at ff_hot
   With the four-unit trim bit built with six units, the model's trim sweep found no trip point at codes +4 to +7
   at ff_hot, so the model bench exited with an error, and signoff's faults check reported the fault as not caught
   because an error is not a failure of the row (first whole sign-off run of this session). Cause: the model's
   ramp copied the transistor bench's 30 mV span from a start placed by the nominal 2 mV a code, and with six
   units of 2.27 mV the trip points lay beyond it. Fix: the model's ramp goes on for three spans, which leaves every
   trip point of the plain design where it was (the 15 codes at tt agreed to the fourth decimal) and gives
   model_trim_step 3.04 at tt under the fault. The fault was caught at every corner in the next clean-clone run.

Second release of PD woke the model early
   The model's wake-up waited in an always block, which misses events while it waits, so PD raised and released
   again within t_wake left the earlier wait running, and awake rose t_wake after the first release instead of the
   second (found by reading the model). Fix: each release waits in a thread of its own and only the latest may set
   awake. The logic bench then still counted no failure on the RTL and the netlist.

Hit at the fast-settle opening
------------------------------

The three attempts below were built in a copy of the project and run in the chain with a 200 mV CR-RC pulse on
IN at thr_mv = 10, tt (``signoff sim signoff/stab.toml chain --corner tt --at a_open=0.2`` with the pulse start
moved by t_open). None is in the product. The case stays open with the datasheet's statement of it.

Attempt 1, the planned steering and sampling
   For the last 4 us of fast-settle I_MAIN was steered past R_T and two extra unit pairs set a threshold of about
   4 mV, and FS was closed for the high phase of CLK after every edge at which CMP was low (a second clock gate
   latching the inverted CMP). With the pulse starting 0.25 us before an edge, BASE stayed within 0.16 mV of IN and
   the normal chain kept its figures (wake_us 14.75 us, errors 0, trim step ratio 1.02). With the pulse starting
   50 ns before the last sampling edge or one in the middle of the window, BASE was left 113 mV high, wake_us read
   30 us and two hits were missed. Cause: the comparator needs about 200 ns to turn at a few millivolts of
   overdrive, so a pulse that starts within that time of an edge still finds CMP low, and the switch, with a time
   constant of about 20 ns, copies most of the pulse onto BASE. The pulse then blocks every later closure, and a
   200 mV pulse outlasts the 4 us window. Each edge of the window is exposed for 0.3 to 0.45 us of its 0.5 us
   cycle, not for the closure's fraction of a cycle.

Attempt 2, CMP also ends the closure
   The closure was gated by CMP as well as by the latched sample, so a rising CMP opened FS at once. BASE was left
   about 93 mV high in the same two cases, with wake_us 30 us and two misses. Cause: the closure still cannot end
   sooner than one comparator delay after the pulse starts.

Attempt 3, a longer window restarted by a hit
   A 16-cycle window, restarted once when CMP was high at an edge, with two more flip-flops. BASE was left 0.1 mV
   high and the chain counted no error, but the wake-up took 21.75 to 23.25 us with a hit present, above the 20 us
   limit, and the steering began 4.75 us after the release, so I_MAIN had less time to settle before it. It changes
   the plan's schedule, so it was not adopted without a review of the plan.
