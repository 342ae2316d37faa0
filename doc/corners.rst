Corners, crossings and mismatch
===============================

The sign-off corners are tt, ss_cold and ff_hot. Each block's shortest bench was also run once at the crossings
that the ranges allow, from signoff/crossings.toml (``make crossings``), which CI does not run. Every bench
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
