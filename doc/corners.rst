Corners, crossings and mismatch
===============================

The sign-off corners are tt, ss_cold and ff_hot. Each block's shortest bench was also run once at the crossings
that the ranges allow, from corners/crossings.toml (``make crossings``), which CI does not run. Every bench
simulated the extracted core. Fixed-seed mismatch of the start-up and the chain is run by ``make mismatch``.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA, VDDD (V)
     - Temperature (C)
     - R and C
   * - ss_hot_low
     - ss
     - 1.62
     - 70
     - typical
   * - ff_cold_high
     - ff
     - 1.98
     - 0
     - typical
   * - ff_hot_low
     - ff
     - 1.62
     - 70
     - typical
   * - sf_cold, sf_hot, fs_cold, fs_hot
     - sf, fs
     - 1.8
     - 0, 70
     - typical
   * - ff_hot_rchigh_low, ff_hot_rchigh_high
     - ff
     - 1.62, 1.98
     - 70
     - high
   * - ss_cold_rclow_low, ss_cold_rclow_high
     - ss
     - 1.62, 1.98
     - 0
     - low
   * - ss_cold_rchigh_high
     - ss
     - 1.98
     - 0
     - high

The filter, delay and trim benches ran at all twelve crossings on 2026-12-24
(``signoff sim signoff/crossings.toml filter delay trim --corner ...``, with the core of commit 3aa8d3c and the
transistor bench reference as it then stood in the working tree). Every row held:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the crossings
     - Where
   * - filter_tau
     - 0.3 to 3 ms
     - 0.495 and 1.705 ms
     - sf_cold, ss_hot_low
   * - propagation_delay
     - 500 ns
     - 376.8 ns
     - ff_hot_rchigh_low
   * - trim_step
     - 1.4
     - 1.230
     - ff_hot_rchigh_high
   * - trim_range_positive
     - 12 mV
     - 12.17 mV
     - ss_cold_rclow_low
   * - trim_range_negative
     - 12 mV
     - 12.18 mV
     - ss_cold_rclow_low
   * - trim_monotonic
     - 0 mV
     - 1.735 mV
     - ss_cold_rclow_low

The trim range at ss, 1.62 V, 0 C with low R and C keeps only 0.17 mV over its 12 mV, the least margin of any
row at the crossings. Its cause was not isolated.

Mismatch
--------

``make mismatch`` ran on 2026-12-24 with the core drawn and extracted: the startup bench with ten fixed-seed samples
at ss_cold and ff_hot, and the chain with five samples at ff_hot and three at ss_cold, each sample at thr_mv = 50
beside the nominal runs at thr_mv = 10 and 50. The startup figures below are from its second run, with FS closed
during the start-up as in use.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - startup.settle_us (limit 5 us at the nominal corner)
     - 3.90 to 5.25 us, two samples of ten over 5 us
     - 2.83 to 3.30 us
   * - I_MAIN within 0.5 % after release, IREF = 50 nA
     - 11.6 to 12.4 us
     - 3.7 to 4.0 us
   * - chain.wake_us
     - 14.75 us in every sample
     - 14.75 us in every sample
   * - chain.errors
     - 0 in every sample
     - 0 in every sample
   * - chain.base_shift_mv (row hit_recovery, 0.5 mV)
     - 0.142 to 0.171 mV
     - 0.175 to 0.270 mV

The bias start-up misses its 5 us in two of ten samples at ss_cold, so the case stands on signoff/pending. Under
mismatch at ss_cold I_MAIN takes about 12 us to come within 0.5 %, against 5.6 us at the nominal corner, which
leaves about 1 us before fast-settle ends. The chain samples still woke with the threshold within 1 mV.

With every leaf drawn and extracted, the start-up lines of ``make mismatch`` ran again on 2026-12-25 on the design
of commit 803cfef, now with ten samples at ff, 70 C, 1.62 V and high R and C as well. The chain's samples were not
run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ff, 70 C, 1.62 V, high R and C
   * - startup.settle_us (aim 4.5 us, limit 5 us)
     - 3.83 to 4.40 us
     - 2.86 to 3.23 us
     - 4.15 to 4.67 us, two samples over 4.5 us
   * - I_MAIN within 0.5 % after release, IREF = 50 nA
     - 7.5 to 8.3 us
     - 5.9 to 6.4 us
     - 7.5 to 8.2 us

Offset before trim by device
----------------------------

``make offset-parts`` splits the offset before trim into its devices. A DC deck (benches/offset_parts.sp) holds
BASE at 0.35 V and sets IN at the trip point with a loop around the comparator. A nominal run moves the threshold
voltage of each device that sets the trip point by 2 mV either way and prints the trip point's slope, and 100
fixed-seed samples at tt give the spread of each device's threshold and of the trip point. A device's share is its
slope times its spread, and the shares add as squares. The deck runs the schematics of the bias, the threshold
block and the core with the bench reference. It leaves out the filter, which the offset bench includes, and the
slopes of the 26 trim units that it does not list are each below 0.01.

The table gives the shares in mV, grouped by matched set, for the design of commit c736554 and for the present one.
Both columns were run on 2026-12-24 with the same deck and seeds. The before column of the bench reference is its
35 x 14 um mirror, and the after column its 17.5 x 7 um one (see the start-up section below).

.. list-table::
   :header-rows: 1

   * - Matched set
     - Before, 10 mV
     - Before, 50 mV
     - Now, 10 mV
     - Now, 50 mV
   * - Stage 1 pair M1S, M1T (nfet_01v8_lvt 16 / 1.5)
     - 1.73
     - 1.72
     - 1.73
     - 1.73
   * - Followers MFS, MFA
     - 1.14
     - 1.13
     - 1.14
     - 1.13
   * - Stage 1 diode loads LDS, LDT
     - 1.12
     - 1.11
     - 0.76
     - 0.75
   * - PMOS mirror MP0, MP1, MP2
     - 0.51
     - 2.10
     - 0.40
     - 0.97
   * - Stage 2 mirror P2M, P2O
     - 0.87
     - 0.87
     - 0.57
     - 0.57
   * - IREF diode and copy MN0, MN1
     - 0.34
     - 0.78
     - 0.34
     - 0.78
   * - Bench reference (its mirror, amplifier and loads)
     - 0.17
     - 0.37
     - 0.21
     - 0.70
   * - Stage 1 cross loads LXS, LXT
     - 0.53
     - 0.52
     - 0.55
     - 0.54
   * - Follower sources MIS, MIT
     - 0.43
     - 0.28
     - 0.43
     - 0.28
   * - Stage 2 pair M2S, M2T
     - 0.42
     - 0.42
     - 0.42
     - 0.42
   * - Root sum of the shares
     - 2.71
     - 3.45
     - 2.48
     - 2.78
   * - Sigma of the 100 samples' trip points
     - 2.62
     - 3.46
     - 2.37
     - 2.68

The part that grows with the threshold came from the PMOS mirror, which ran in moderate inversion at W/L = 2, so
its current followed its threshold voltage with a gm/I near 26 /V. At the same gate area and W/L = 0.125
(1.75 x 14 um) the slope of I_MAIN's device fell from 1.31 to 0.61 at 50 mV, and the mirror's gate charge did not
grow, so no slew aid was needed. The stage 1 diode loads and the stage 2 mirror were enlarged 2.25 times at the
same W/L. The stage 1 pair is now the largest share, and enlarging it was tried and dropped (doc/failures.rst),
because R_S and R_T drive its gates. The aim of 2.5 mV is met at 10 mV and missed by about 0.2 mV at 50 mV in this
deck; the offset row of the sign-off run gives the figure that counts.
