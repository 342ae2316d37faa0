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
