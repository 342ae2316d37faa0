Design review
=============

The plan was reviewed before any design work by reading it against the specification, its locked limits and the
kit. A second review of the plan followed later, also by reading only. This table keeps every case that held for the
plan, its severity, the fix or the reason for none, and the test or run that covers it. Results name the sign-off
run that made them; "schematic" means the blocks were simulated from their SPICE netlists with estimated wire loads.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The wake-up figure subtracted the baseline error, so a pedestal left on C_F by the fast-settle switch passed,
       and a shaped pulse's lag set the figure late.
     - serious
     - wake_us is judged only while IN rests, from PD release to the first pulse. The running value is
       V(T_THR) - V(T_SIG); the final value is the same less V(BASE) - V(IN) at the end of the run.
     - ``stab.chain`` computes it, with known-answer tests in ``tests/test_chain.py`` (2 mV pedestal reads 30 us,
       later pulses move nothing, a missing node fails). Chain at every corner: 14.75 us at tt, ss_cold and ff_hot at both thresholds, set by READY (sign-off run of 2026-12-24).
   * - R2
     - Trip points on a slow ramp included the filter's tracking of the ramp, and negative trip points were found
       with CMP already high.
     - serious
     - A trip point is V(IN) - V(BASE) at the CMP crossing plus the resting V(BASE) - V(IN); the ramp starts 20 mV
       below the expected trip point; the delay step starts from rest.
     - Trim bench on all 15 codes with the row trim_monotonic, and the half-rate ramp (row ramp_rate_error):
       monotonic at every corner at thr_mv = 50 (smallest step 1.87 mV, ss_cold) and at tt and ff_hot at thr_mv = 10 through trip points down to -4.6 mV (smallest step 2.04 mV); half-rate error at most 0.14 mV (sign-off run of 2026-12-24).
   * - R3
     - The IREF mirror could not recover from power-down at 50 nA before READY.
     - serious
     - Mirror gate charge kept small, fast-settle 24 cycles, READY about 15 us after release.
     - Chain at thr_mv = 10 at every corner (wake_us), and imain_us printed by the startup bench: wake_us 14.75 us at thr_mv = 10 at every corner; I_MAIN within 1 % in 2.19 us (tt), 2.91 us (ss_cold) and 1.61 us (ff_hot) (sign-off run of 2026-12-24).
   * - R4
     - The followers left no headroom at ss, 1.62 V and 0 C.
     - serious
     - Followers at W/L about 9, pfet_01v8_lvt stage 1 loads, output sources with small saturation voltage.
     - Level bench at ss_cold, 0.5 V level, thr_mv = 50, code +7 prints head_thr_mv (VDDA - V(T_THR) at the trip)
       and head_sig_mv (VDDA - V(S_SIG) at IN = 0.7 V): 490 mV and 353 mV at ss_cold, so neither estimate of the review held: the followers keep their sources well inside the supply (sign-off run of 2026-12-24).
   * - R5
     - A single PMOS pseudo-resistor followed large hits, so a just-above pulse after a 200 mV hit was missed.
     - serious
     - Two PMOS in anti-series with their gate bias referred to their common source.
     - Chain prints base_shift_mv, the move of BASE 19 us after one 200 mV hit (row hit_recovery, 0.5 mV), and
       its pulse train holds a just-above pulse 20 us after the 200 mV one: 0.20 mV (tt), 0.15 mV (ss_cold) and 0.45 mV (ff_hot) with C_F = 5 pF, and no error in the pulse train at any corner (sign-off run of 2026-12-24). With C_F = 4 pF it was 0.56 mV at ff_hot, see the failure log.
   * - R6
     - The threshold moved with the resistor corner while the chain's pulses did not.
     - serious
     - Every bench makes IREF as thr_mv across a res_high_po laid like R_T, mirrored out by a pfet.
     - Chain at ss_cold and ff_hot, and the level bench prints the absolute trip points (trip_min_mv,
       trip_max_mv): no error at ss_cold or ff_hot; trip points 48.7 to 51.7 mV at thr_mv = 50 and 10.9 to 11.4 mV at thr_mv = 10 over the three corners (sign-off run of 2026-12-24).
   * - R7
     - Sequencer current against both power budgets.
     - minor
     - Seven flip-flops, clock stopped after READY and in power-down by one dlclkp, long-channel VDDA rebuffers.
     - Chain prints VDDA and VDDD currents apart, awake (idda_ua, iddd_ua) and in power-down (idda_pd_na,
       iddd_pd_na): awake at thr_mv = 50, tt: 3.60 uA on VDDA and 0.028 uA on VDDD (6.97 uW with IREF); power-down at ff_hot: 0.31 nA on VDDA and 1.54 nA on VDDD (sign-off run of 2026-12-24).
   * - R8
     - The trim range had no margin at 0 C.
     - minor
     - I_U sized from the simulated I_B for a 2.0 mV step at 27 C.
     - Trim bench at ss_cold prints span_mv (codes -7 to +7) and the rows trim_range_positive and
       trim_range_negative hold each side to 12 mV: 26.1 mV at ss_cold, 13.06 mV above and 13.07 mV below code 0 (sign-off run of 2026-12-24).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - A hit at the top of its pulse when the fast-settle switch opens leaves BASE up to 200 mV high, and the
       pseudo-resistor takes milliseconds to bring it back while READY unmasks HIT.
     - serious
     - None yet. The suggested fix, testing BASE against IN before READY and closing the switch again, needs a
       sequencer state and a comparator mode, which were tried later and are not in the product (see below).
     - The chain with a 200 mV pulse peaking as FS opens (``make sim-chain ARGS="--at a_open=0.2"``, tt): BASE
       rested 195 mV above IN, wake_us read 30 us and three hits were missed at each threshold, so the case holds.
       Open on the pending list as fs_opening_hit. On the model (``make fs-opening``), a 200 mV hit peaking at the
       opening leaves BASE 199 mV high, and BASE is back within 1 mV of IN 6.2 ms (tt), 6.9 ms (ss_cold) and 5.1 ms
       (ff_hot) after the release of PD. The datasheet states the case with its chance of about 7 % at 10 kHz.
       The planned mitigation (steering I_MAIN past R_T and sampling IN on clocks where CMP is low) was built in a
       copy and left a pulse that starts within one comparator delay (about 200 ns) of a sampling edge on BASE,
       113 mV high at tt. Three attempts are recorded in doc/failures.rst, and none is in the product.
   * - S2
     - If VDDD rises with PD low, the registers start in any state and the sequencer can hold READY high with the
       bias off.
     - serious
     - The port table states that PD must be high while the supplies rise and until both are in range.
     - An Icarus run of rtl/stab_seq.sv with the kit's cell models, the synchroniser started at 00 and the counter
       at 28 with PD low, by hand and not kept as a test: after 20 us READY was still high with PD_A high and the
       clock stopped, so the case holds. It is a rule of use. The reset test (reset bench, Icarus) now starts every
       register unknown and raises PD, and found no unknown output on the RTL or the synthesised netlist (sign-off
       run of 1e5d458).
   * - S3
     - With CLK running in power-down, the clocked flip-flops draw more than the 50 nA limit.
     - serious
     - The clock gate's enable is low while PD is high, so the registers see no clock in power-down, and the port
       table states that CLK must be held low while PD is high.
     - The chain at ff_hot with CLK running through power-down (``make sim-chain CORNER=ff_hot
       ARGS="--at clk_in_pd=1"``): 53.1 nA, of which 52.8 nA on VDDD, against 1.85 nA with CLK stopped. The case
       fails the 50 nA limit, because the clock gate's own inverters still toggle, and only the rule of use (CLK
       held low while PD is high) covers it. The sign-off chain stops CLK in power-down, as the row requires.
       Gating CLK with PD ahead of the clock gate comes with the assembled macro (M3 below).
   * - S4
     - The trim figure divided the largest step by the mean step of the same sweep, so a wrong step size or range
       passed.
     - serious
     - trim.step_ratio divides by a fixed 2.0 mV at every corner, and the rows trim_range_positive and
       trim_range_negative need 12 mV from code 0 to each end.
     - ``stab.trips`` with tests in ``tests/test_trips.py`` (steps of 4 mV read 2.0, steps of 1.2 mV give an
       8.4 mV range); trim bench at every corner: largest step ratio 1.149 (ff_hot), each side at least 13.06 mV (sign-off run of 2026-12-24).

Reading of the baseline filter
------------------------------

The replacement filter (long-channel NMOS pair with a replica gate loop) was read as a drafted netlist before it
went into any bench, by a reader who had only the specification, the plan and the filter's netlist. The reader ran
small decks of the filter alone with a stand-in bias. Results are from the filter, startup, shift and chain
benches on the schematic, run one bench and corner at a time with ``signoff sim`` on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - F1
     - The gate loop had not settled when FS opened. GATE started from its VSS clamp and was charged by one 12 nA
       unit, so BASE - IN 28 us after release was -3.0 mV (ff_hot, 0.2 V) to +1.6 mV (ss_cold, 0.5 V).
     - serious
     - H is tied to IN while FS is closed, as X is. F and GATE rest at IN in power-down, a small capacitor from PDAB
       starts the sink mirror, and each loop unit carries about 21 nA.
     - Chain at thr_mv = 10 and 50 at tt, ss_cold and ff_hot: wake_us 14.75 us in every case, set by READY. A
       wake-up deck of the filter with its loads gave BASE - IN within -0.05 to -0.26 mV from 2 us after the opening.
   * - F2
     - 50 mV, 2 us hits at 10 kHz shifted BASE by 0.46 to 0.57 mV against the 0.7 to 1.3 mV of the stretch row.
     - minor
     - None found. The ideal anti-series pair gives about 0.77 mV, and the charge of X takes the rest. Smaller loop
       devices on X made it worse (see the failure log).
     - Shift bench: 0.521 mV (tt), 0.485 mV (ss_cold), 0.572 mV (ff_hot). The stretch row is judged on the model,
       which gives 0.599, 0.572 and 0.645 mV (model bench, sign-off run of 1e5d458), so it is missed there too.
   * - F3
     - A -200 mV hit moved BASE by -1.4 to -2.4 mV, because X follows IN down.
     - minor
     - None needed for the specified positive pulses. The figure goes into the datasheet.
     - Hand deck of the mended filter, 19 us after a 2 us hit: -0.61 to -1.12 mV; +200 mV gives +0.05 to +0.08 mV.
   * - F4
     - Under mismatch tau_F reached 3.04 ms at ss_cold, IN = 0.7 V (20 samples).
     - minor
     - Replica W/L raised to 140 times the pair's, which centres tau_F near 1 ms.
     - Filter bench: 0.78 / 0.98 ms (tt), 0.82 / 1.08 ms (ss_cold), 0.69 / 0.83 ms (ff_hot) at 0.2 / 0.5 V, and
       0.50 to 1.71 ms at the twelve crossings. With 20 mismatch samples, 0.43 to 1.85 ms (ss_cold) and 0.40 to
       1.30 ms (ff_hot). A hand deck at 0.7 V over 20 samples at ss, 1.62 V, 70 C gave 0.86 to 2.46 ms.

Review of the first closure
---------------------------

The first transistor closure was read as netlists and benches and run at more corners, split supplies, power-down
sequences and mismatch. Each case below names the run that closes it. "Sign-off run" is the whole
``signoff run`` of signoff/stab.toml and signoff/stab_core.toml in a fresh clone on 2026-12-24, with the core
drawn and extracted in every bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - At ngspice's default gmin BASE rested 1.8 to 3 mV above IN and drifted, which the 119 us chain hid.
     - serious
     - Every bench runs at gmin = 1e-15 (``[spice]`` options of both configurations). The buffer tail of the core
       is pulled to ground in power-down, because it floated between off devices and the operating point fell
       back to a transient one at ss_cold.
     - ``scripts/op_check.py`` reads every log of the sign-off run in CI and fails on a fallback: 96 of 96 logs found a DC operating point.
   * - C2
     - The bench reference's behavioural loop started about 23 us after release at ss_cold and gmin = 1e-15,
       which stepped S_THR and left BASE high.
     - serious
     - benches/iref.spice is a transistor circuit: a two-stage amplifier forces 4 thr_mv across sixteen
       res_high_po segments through an NMOS, a cascoded PMOS mirror drives the pin, a clamp holds the mirror while
       the macro opens its pin, and a start-up pulls the mirror gate until the reference runs. The README's port
       table states what the IREF source must do.
     - Chain at every corner prints main_settle_us, iref_settle_us and fs_open_us: I_MAIN within 0.5 % 2.4 to 6.4 us after release against FS opening at 12.75 us, at both thresholds. Startup bench:
       I_MAIN within 0.5 % in 4.7 us (tt), 5.6 us (ss_cold) and 3.8 us (ff_hot).
   * - C3
     - The pseudo-resistor was a short PMOS pair, its time constant spread ninety-fold and its gate sink ran in
       triode at low input levels.
     - serious
     - An anti-series nfet_01v8 pair (L = 16.8 um) with its gate held above X by a replica loop, read before it was
       built (see the reading of the baseline filter above).
     - Row filter_tau (0.3 to 3 ms) at every corner: 0.69 to 1.08 ms (sign-off run). Twelve crossings: 0.495 to 1.705 ms.
       hit_recovery: 0.14 to 0.21 mV at every corner (sign-off run), 0.27 mV worst in the mismatch samples (doc/corners.rst).
   * - C4
     - Each hit lifted X, which pumped BASE above the linear shift at high hit rates.
     - serious
     - The NMOS pair of C3. X now stays about 20 mV above BASE during a positive hit and is not pumped.
     - Shift bench (50 mV, 2 us hits at 10 kHz) at every corner: 0.521 mV (tt), 0.485 mV (ss_cold), 0.572 mV (ff_hot), ``signoff sim``. It lies below the linear 1.0 mV, see F2
       above. The model, which keeps X's charge, gives 0.599, 0.572 and 0.645 mV for the same hits (model bench,
       sign-off run of 2026-12-24), about 15 % above the transistors.
   * - C5
     - X floated up to about 1 V while FS was closed.
     - minor
     - X, and the loop's copy of it, are tied to IN while FS is closed and in power-down.
     - Chain wake_us at every corner: 14.75 us at every corner and threshold (sign-off run).
   * - C6
     - The output buffer's tail ran in triode, so the VDDA current stepped with CMP.
     - serious
     - The dump branch ends in a diode and the dump switch is 16 times wider than the output switch.
     - Delay bench prints idd_step_na: 1.9 nA (tt), 2.9 nA (ss_cold), 2.0 nA (ff_hot) in the sign-off run, against 92 and 125 nA before the fix.
   * - C7
     - A tiny level span at ff, 1.62 V, 70 C read as a figure missing its unit prefix.
     - minor
     - ``as_printed = ["span_mv"]`` on the level bench.
     - Level bench at every corner in the sign-off run.
   * - C8
     - A 50 mV threshold needs about 295 nA at the low-resistor corners, above the stated range.
     - minor
     - The port table gives about 40 to 300 nA over the resistor corners.
     - Row iref_headroom (own): the I_MAIN source keeps 240 mV at ss_cold, 548 mV at tt and 878 mV at ff_hot (sign-off run) above its saturation knee at IREF = 300 nA,
       code +7, 0.5 V level.
   * - C9
     - No noise figure, and no hysteresis in stage 1.
     - to be shown
     - None needed. The chain's noise is estimated by .noise (sparse solver), and a seeded noise source sized from
       it drives twenty marginal pulses.
     - Noise bench: 234, 235 and 243 uV rms at tt, ss_cold and ff_hot on the schematic core, 215 uV at tt on the extracted core (``signoff sim``). On the schematic at tt, R_S and R_T give 88 and 87 uV each and the total falls from
       234 to 199 uV without them, so the poly resistors do make noise (``signoff sim ... noise --schematic``).
       Row chatter_double_edges (own, tt): no pulse of twenty gave a second edge (sign-off run), so stage 1 keeps no hysteresis. The estimate exceeds the plan's 0.2 mV budget.
   * - C10
     - The trim range at ss, 1.62 V, 0 C, low R and C was +12.19 mV against 12 mV.
     - minor
     - None. The case is one of the crossings.
     - Trim bench at the twelve crossings (doc/corners.rst): 12.17 mV above and 12.18 mV below code 0 at ss,
       1.62 V, 0 C, low R and C, which holds with 0.17 mV to spare.

Review of the drawn core
------------------------

The first drawn core was reviewed by reading its netlists, benches, sign-off configurations and the layout
script, and by runs at the crossings and under mismatch. Each case below names the run that closes it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - D1
     - The bias start-up took 5.13 and 5.25 us in two of ten fixed-seed samples at ss_cold, against 5 us, and
       4.35 us without mismatch at ff, 70 C, 1.62 V with high R and C.
     - serious
     - The kick was found not to set the figure. In the late samples the bias had settled when a CMP edge during
       fast-settle put about 1 fC on VBN through the core's pull-down, inside the bias loop. The pull-down now has
       a diode of its own. Stronger kicks, a separate VBN line and line capacitors were tried and not kept
       (doc/failures.rst).
     - ``make mismatch``, start-up bench with every leaf extracted, ten fixed-seed samples each: 3.83 to 4.40 us at
       ss_cold, 2.86 to 3.23 us at ff_hot and 4.15 to 4.67 us at ff, 70 C, 1.62 V, high R and C, two samples there
       over 4.5 us. The 5 us row holds in every sample, and the 4.5 us aim is missed at that crossing, so the case
       stays on signoff/pending as startup_mismatch.
   * - D2
     - The offset before trim was 3.10 mV sigma at thr_mv = 50 and 2.34 mV at 10 (30 samples, tt), so the 95 %
       upper bound of sigma from 30 samples was about 3.97 mV, at the 4 mV limit.
     - serious
     - A breakdown by device (``make offset-parts``, doc/corners.rst) put the threshold-proportional part in the
       PMOS mirror of stab_thr, which ran in moderate inversion. The mirror went to 1.75 x 14 um at the same gate
       area, so it needs no slew aid, and the stage 1 diode loads and the stage 2 mirror grew 2.25 times at the
       same W/L. A larger stage 1 pair was tried and dropped for its delay (doc/failures.rst).
     - Row threshold_offset_sigma in the clean-clone sign-off run of commit 38df4dd (30 samples, tt, every leaf
       extracted): 2.10 mV at thr_mv = 10 and 2.38 mV at 50, against 2.34 and 3.10 mV before. The DC breakdown
       (100 samples, schematics) gives 2.37 and 2.68 mV. The larger loads cost delay: propagation_delay 380.8,
       423.2 and 339.4 ns in the same run (doc/failures.rst).
   * - D3
     - benches/shift.sp printed linear_mv = 1 whatever its height, width and period.
     - minor
     - The deck carries height x width / period as a node voltage and prints it.
     - ``signoff sim signoff/stab.toml shift --corner tt --at height=0.1 --at width=0.1u,0.3u,1u,2u --at
       period=100u,10u``: linear_mv 0.1, 0.3, 1 and 2 mV at 10 kHz and 1, 3, 10 and 20 mV at 100 kHz.
   * - D4
     - On pulses much shorter than 2 us the model's baseline shift and the transistors' parted by a large
       factor, and on 2 us pulses the model read 15 to 20 % high.
     - serious
     - The mechanism is in the gate loop: each edge of IN couples through XMA's channel into GATE (about 15 % of
       the step at tt), and the loop, which sees X only through H, takes about 0.8 and 1.2 us to answer. The model
       now carries GATE's excess over X and H's lag behind it, with shares, time constants and edge couplings that
       new block runs of benches/model/filter_blocks.sp measure at each corner (doc/records.rst). The shift
       bench's step limit went from 200 to 50 ns, because its 0.1 us figures were set by the step.
     - ``make shift-widths`` (tt, 100 mV hits, extracted filter): model over transistors 1.005, 1.046, 1.043 and
       1.018 at 0.1, 0.3, 1 and 2 us at 10 kHz, and 0.983, 1.026, 1.058 and 1.058 at 100 kHz. For the stretch
       row's hits the model reads 2 % high at every corner, against about 18 % before.
   * - D5
     - The crossings' configuration sat in signoff/, where CI must run every configuration whole.
     - serious
     - It moved to corners/crossings.toml, and ``make crossings`` runs it from there.
     - CI runs every configuration in signoff/ with no exception (.ci/run).
   * - D6
     - Case S3 above called the running-clock case held at 53.1 nA, against the 50 nA limit.
     - minor
     - S3 now says that the case fails the limit and that only the rule of use covers it. Gating CLK with PD
       ahead of the clock gate comes with the assembled macro.
     - Reading of case S3.
   * - D7
     - The comments of stab_bias used ';' where every other block uses '$'.
     - minor
     - One style, '$', in every block.
     - Reading of spice/stab_bias.spice.
   * - D8
     - Under mismatch at ss_cold, I_MAIN came within 0.5 % only 11.6 to 12.4 us after release, against 5.6 us
       nominal, and the bench reference's IREF was still 1.9 % low at 12 us in one sample.
     - serious, the bench
     - The operating point fell back to a transient one in every mismatch sample at ss_cold, which left the
       bench reference's 1030 um^2 mirror gate line unsettled, and that line settles over several microseconds.
       Its mirror went to 17.5 x 7 um (doc/failures.rst).
     - Start-up bench, ten fixed-seed samples at ss_cold (``signoff sim signoff/stab.toml startup --corner
       ss_cold --samples 10``): IREF within 0.5 % 1.0 to 2.5 us after release, I_MAIN within 0.5 % 7.0 to 7.6 us
       after it, against the fast-settle opening at 12.75 us.The chain in the
       clean-clone sign-off run of commit 38df4dd found every operating point by gmin stepping (115 of 115 logs).

Review of the drawn-macro plan
------------------------------

The plan's section on the drawn macro was read by one reviewer before it was built (five findings, M1 to M5). The
cases are listed here as their parts are built. M1 to M3 belong to the assembled macro, and M4 to the
multi-channel macro, none of which is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - M5
     - Every new configuration was expected to fail the lock check, CI took 1530 s against about 30 minutes, and
       the crossings' configuration sat in signoff/, where CI runs every configuration whole.
     - partly wrong, partly serious
     - The leaves' configurations carry rows of their own at the lock's three corners and pass the lock check.
       The crossings moved to corners/crossings.toml. The six-unit trim fault and the start-up fault aim at the
       leaves' own rows, and .ci/run prints the wall time of each stage and configuration.
     - ``.ci/run`` in a clean clone of commit 38df4dd with an empty HOME on 2026-12-25: 1056 s on 8 cores, every
       configuration in signoff/ ended in SIGNOFF PASS (4 to 12 s for each leaf, 1013 s for signoff/stab.toml),
       and the lock check passed with stab_macro.limits.toml copied and not yet included.
