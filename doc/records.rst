Long records on the model
=========================

Records too long for CI are run on the real-number model (model/stab_model.sv) in Icarus, with the parameter
file that the model bench writes from the block runs at each corner. ``make records`` runs them and writes
build/records/shift.csv, efficiency.csv and efficiency_bins.csv. Every figure of the records comes from the
model. A run took about 18 minutes on two Icarus jobs.

Testbench
---------

The testbench (model/stab_records_tb.sv) holds PD high from time zero, releases it at 10 us, runs the 2 MHz
clock from the release and keeps the trim at code 0. V(IN) rests at 0.35 V, and pulses from an event list are
added to it. The model is driven directly at IN, so the 10 kOhm source is not part of these records. The
testbench logs READY, every rising HIT edge, BASE and the effective threshold (threshold plus the comparator
offset) at each pulse start, and BASE at a fixed interval.

.. list-table::
   :header-rows: 1

   * - Record
     - Hits
     - Size
   * - Baseline shift
     - Rectangular, 2 us wide with 20 ns edges, or half the period where 2 us does not fit (300 kHz and 1 MHz)
     - A train of 6 ms or 8 periods, whichever is longer, after 8 ms and one period at rest
   * - Detection
     - CR-RC shape peaking 0.8 us after its start, heights uniform from 10 to 100 mV, Poisson arrivals at a
       mean rate of 10 kHz, seed 1
     - 1500 pulses after 8 ms at rest

Baseline shift against hit rate
-------------------------------

The shift is measured by stab.shift.baseline_shift. The undisturbed level is the mean of BASE over the period
before the train, and the shifted level is the mean over the last quarter of the train's whole periods. The
ratio is the shift over height x width x rate, the shift that a linear filter would give.

Below about 30 kHz the shift is proportional to the rate. It is 0.6 times the linear figure for 50 mV hits and
falls towards 0.17 for 200 mV hits, because a large hit drives one device of the pseudo-resistor into
saturation, which limits the current that it draws. At 300 kHz and 1 MHz the hits are half a period wide, so
both rates have a duty cycle of 50 % and nearly the same shift.

The records above 1 kHz have not fully settled. Between the last two quarters of the train the shift still
rose by up to 1.6 % of itself at 10 kHz and 2.7 % at 300 kHz, so those figures read low by about that much.

The stretch row asks for the shift of 50 mV, 2 us hits at 10 kHz to lie within 30 % of 1.0 mV. It reads
0.596 mV at tt, 0.568 mV at ss_cold and 0.645 mV at ff_hot, so the stretch row is not met on the model.

.. image:: shift_rate.png

.. list-table:: Baseline shift at tt
   :header-rows: 1

   * - Rate (Hz)
     - Width (us)
     - 50 mV (mV)
     - Ratio
     - 100 mV (mV)
     - Ratio
     - 200 mV (mV)
     - Ratio
   * - 100
     - 2
     - 0.00596
     - 0.60
     - 0.0068
     - 0.34
     - 0.00697
     - 0.17
   * - 300
     - 2
     - 0.0179
     - 0.60
     - 0.0204
     - 0.34
     - 0.0209
     - 0.17
   * - 1k
     - 2
     - 0.0596
     - 0.60
     - 0.068
     - 0.34
     - 0.0697
     - 0.17
   * - 3k
     - 2
     - 0.178
     - 0.59
     - 0.204
     - 0.34
     - 0.209
     - 0.17
   * - 10k
     - 2
     - 0.596
     - 0.60
     - 0.681
     - 0.34
     - 0.698
     - 0.17
   * - 30k
     - 2
     - 1.8
     - 0.60
     - 2.07
     - 0.34
     - 2.12
     - 0.18
   * - 100k
     - 2
     - 6.21
     - 0.62
     - 7.23
     - 0.36
     - 7.42
     - 0.19
   * - 300k
     - 1.67
     - 16.9
     - 0.68
     - 20.7
     - 0.41
     - 21.3
     - 0.21
   * - 1M
     - 0.5
     - 16.3
     - 0.65
     - 19.7
     - 0.39
     - 20.4
     - 0.20

.. list-table:: Baseline shift at ss_cold
   :header-rows: 1

   * - Rate (Hz)
     - Width (us)
     - 50 mV (mV)
     - Ratio
     - 100 mV (mV)
     - Ratio
     - 200 mV (mV)
     - Ratio
   * - 100
     - 2
     - 0.0057
     - 0.57
     - 0.00639
     - 0.32
     - 0.00653
     - 0.16
   * - 300
     - 2
     - 0.0171
     - 0.57
     - 0.0191
     - 0.32
     - 0.0196
     - 0.16
   * - 1k
     - 2
     - 0.0568
     - 0.57
     - 0.0637
     - 0.32
     - 0.0651
     - 0.16
   * - 3k
     - 2
     - 0.17
     - 0.57
     - 0.191
     - 0.32
     - 0.195
     - 0.16
   * - 10k
     - 2
     - 0.568
     - 0.57
     - 0.637
     - 0.32
     - 0.652
     - 0.16
   * - 30k
     - 2
     - 1.72
     - 0.57
     - 1.94
     - 0.32
     - 1.98
     - 0.16
   * - 100k
     - 2
     - 5.94
     - 0.59
     - 6.78
     - 0.34
     - 6.94
     - 0.17
   * - 300k
     - 1.67
     - 16.3
     - 0.65
     - 19.4
     - 0.39
     - 20
     - 0.20
   * - 1M
     - 0.5
     - 15.7
     - 0.63
     - 18.5
     - 0.37
     - 19
     - 0.19

.. list-table:: Baseline shift at ff_hot
   :header-rows: 1

   * - Rate (Hz)
     - Width (us)
     - 50 mV (mV)
     - Ratio
     - 100 mV (mV)
     - Ratio
     - 200 mV (mV)
     - Ratio
   * - 100
     - 2
     - 0.00611
     - 0.61
     - 0.00724
     - 0.36
     - 0.00746
     - 0.19
   * - 300
     - 2
     - 0.0183
     - 0.61
     - 0.0217
     - 0.36
     - 0.0224
     - 0.19
   * - 1k
     - 2
     - 0.0618
     - 0.62
     - 0.0734
     - 0.37
     - 0.0756
     - 0.19
   * - 3k
     - 2
     - 0.191
     - 0.64
     - 0.226
     - 0.38
     - 0.233
     - 0.19
   * - 10k
     - 2
     - 0.644
     - 0.64
     - 0.763
     - 0.38
     - 0.786
     - 0.20
   * - 30k
     - 2
     - 1.95
     - 0.65
     - 2.32
     - 0.39
     - 2.39
     - 0.20
   * - 100k
     - 2
     - 6.71
     - 0.67
     - 8.13
     - 0.41
     - 8.39
     - 0.21
   * - 300k
     - 1.67
     - 17.9
     - 0.72
     - 23
     - 0.46
     - 23.9
     - 0.24
   * - 1M
     - 0.5
     - 17.3
     - 0.69
     - 21.8
     - 0.44
     - 22.7
     - 0.23

Detection over random trains
----------------------------

Pulses closer than 6.4 us (eight shaping times) to the one before are grouped as piled up. Each group's
expected hits are the upward crossings of the effective threshold by its summed waveform over BASE, taken on
a 10 ns grid with BASE and the threshold logged at the group's first pulse. HIT edges are counted from the
group's first pulse to 8 us after its last pulse, or to the next group's start if that is sooner. A group
with a crossing and no HIT edge is missed. A HIT edge in a group with no crossing, or outside every group, is
false. An extra edge in a group that expected one is double. A HIT edge that covers two crossings of piled-up
pulses is counted as merged, since the comparator cannot separate excursions closer than its response time.
Groups whose largest overdrive lies within 2 mV of the threshold are counted apart.

.. list-table:: Random trains
   :header-rows: 1

   * - Corner
     - Groups
     - Piled up
     - Missed
     - False
     - Double
     - Merged
     - Within 2 mV
     - Of which miscounted
     - Threshold (mV)
   * - tt
     - 1402
     - 89
     - 0
     - 0
     - 0
     - 1
     - 62
     - 31
     - 50.55
   * - ss_cold
     - 1402
     - 89
     - 5
     - 0
     - 2
     - 5
     - 60
     - 32
     - 50.24
   * - ff_hot
     - 1402
     - 89
     - 0
     - 0
     - 2
     - 2
     - 61
     - 23
     - 50.88

.. list-table:: Detected groups by largest overdrive
   :header-rows: 1

   * - Overdrive (mV)
     - tt
     - ss_cold
     - ff_hot
   * - below -10
     - 0 of 484
     - 0 of 482
     - 0 of 491
   * - -10 to -5
     - 0 of 74
     - 0 of 68
     - 0 of 72
   * - -5 to -2
     - 0 of 43
     - 0 of 45
     - 0 of 41
   * - -2 to -1
     - 0 of 9
     - 0 of 12
     - 0 of 11
   * - -1 to 0
     - 0 of 16
     - 0 of 15
     - 0 of 19
   * - 0 to 1
     - 0 of 21
     - 0 of 18
     - 1 of 17
   * - 1 to 2
     - 7 of 16
     - 1 of 15
     - 12 of 14
   * - 2 to 5
     - 46 of 46
     - 45 of 50
     - 48 of 48
   * - 5 to 10
     - 83 of 83
     - 81 of 81
     - 88 of 88
   * - above 10
     - 610 of 610
     - 616 of 616
     - 601 of 601

The detection record fails at ss_cold (7 errors) and ff_hot (2 errors), and every error lies at an overdrive
between 2.0 and 2.4 mV, just outside the band that is counted apart. The five misses at ss_cold are pulses whose
peak is too brief for the comparator's front end (time constant 240 ns at ss_cold) to cross. The four double hits
are pairs of HIT edges 20 to 300 ns apart, made by the model's input noise (0.22 mV rms) while a pulse top sits
near the threshold, since the comparator has no hysteresis. No group more than 2.4 mV from the threshold was
miscounted at any corner. The table of detected groups shows the transition. On the model alone, a CR-RC pulse
needs about 1 to 2.5 mV above the static threshold to be detected reliably at every corner. The transistors were
run at tt only (chatter bench, given in the datasheet's Detection near the threshold): there a noiseless pulse of
this shape trips the comparator once it peaks 0.63 mV (10 mV threshold) or 1.38 mV (50 mV threshold) above the
static trip point, about twice as much at 50 mV as at 10 mV, and with noise of the .noise estimate pulses within
0.47 mV of that height still tripped only 14 and 13 times of 20.

Curves
------

``make curves`` draws the datasheet curves with scripts/curves.py. Matplotlib is not installed, so the
curves are drawn as KLayout shapes and rendered by klayout.lay.

.. list-table::
   :header-rows: 1

   * - Curve
     - Source
   * - shift_rate.png
     - The baseline-shift record above
   * - trip_trim.png
     - ``signoff sim signoff/stab.toml trim --corner tt``, transistors with the extracted core, at thr_mv = 50
       and 10
   * - delay_overdrive.png
     - The delay block runs of ``signoff sim signoff/stab.toml model`` at each corner (extracted core), with the
       model's fitted delay against overdrive
   * - wakeup.png
     - ``signoff sim signoff/stab.toml chain --corner tt``, transistors with the extracted core, at thr_mv = 50

.. image:: trip_trim.png

.. image:: delay_overdrive.png

.. image:: wakeup.png

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Date
     - Source
   * - Records
     - ``python3 -m stab.records --params build/work/records/params --out build/work/records/run2``
     - 2026-12-24
     - Parameter files written by ``signoff sim signoff/stab.toml model`` at each corner on 2026-12-24,
       copied unchanged into build/work/records/params
   * - Trim curve
     - ``signoff sim signoff/stab.toml trim --corner tt --out build/work/records/trim``
     - 2026-12-24
     - Transistors, extracted core
   * - Wake-up curve
     - ``signoff sim signoff/stab.toml chain --corner tt --out build/work/records/chain``
     - 2026-12-24
     - Transistors, extracted core (wake_us 14.75 us, errors 0 at thr_mv = 50)

Baseline shift against hit width
--------------------------------

The model's filter carries the gate loop of the pseudo-resistor pair as well as its device table. Each edge of
IN couples charge through the channel of XMA into GATE and, to a lesser degree, into X and BASE. The loop
runs on units of about 20 nA and takes close to a microsecond to pull GATE back, and it sees X only through
the follower node H, which lags X by about another microsecond. X shares about half of its capacitance with
GATE, so X follows GATE while it recovers. A short hit therefore leaves GATE low after its falling edge, and
X rises with GATE's return and hands part of that charge to BASE. During a long hit the loop lags X as X
charges, so the pair's gate-source voltage falls and less charge reaches BASE than a device table taken with
a settled loop gives. The first effect dominates hits below about 0.3 us, and the second dominates hits of
1 us and more.

Single 100 mV hits on the filter at tt show both effects. Over the rising edge GATE moves up by about 11 mV
and X by 1.5 mV, over the falling edge both come back down, and GATE then recovers over 2 to 3 us. With the
edge charge drawn off GATE and X by two controlled sources (13.9 fF and -3.25 fF times the slope of IN),
BASE moves 1.8 uV after a 0.1 us hit instead of 3.3 uV, and 50.8 uV after a 2 us hit instead of 55.5 uV.
Tying GATE to X through an ideal source does not give a usable fast loop, because the pair's channel charge
then drives X far below VSS on the falling edge.

Model parameters
~~~~~~~~~~~~~~~~

Every parameter comes from the filter's block runs (benches/model/filter_blocks.sp) at the corner. The
steps are 2 ns long, and the shares and couplings are read 3 ns after a step ends, before the pair's current
has moved any node. The tt values are those of the run that made the table below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - tt
   * - c_x
     - Current into X at 1 MHz with GATE held at its settled level
     - 58.0 fF
   * - x_gate_share
     - dV(X) / dV(GATE) for a 10 mV step of GATE, X free
     - 0.455
   * - gate_x_share, h_x_share
     - dV(GATE) / dV(X) and dV(H) / dV(X) for a 10 mV step of X, GATE free
     - 0.400, 0.313
   * - tau_follow
     - Time for H to cover 1 - 1/e of the rest of that step
     - 1.19 us
   * - tau_loop
     - Time for GATE to fall back to 1/e of its kick after a 50 mV step of IN, X and BASE held
     - 0.844 us
   * - gate_gain
     - d ln(I) / dV(GATE) of one device 50 mV above X, from its current with GATE settled and 10 mV higher
     - 24.1 /V
   * - x_coupling, gate_coupling
     - dV(X) / dV(IN) and dV(GATE) / dV(IN) for a 50 mV step of IN through 10 kOhm, all nodes free
     - 0.0044, 0.153
   * - base_coupling
     - dV(BASE) / dV(IN) for the same step, scaled by C_F over C_F plus the core's follower gate
     - 0.00130

The model carries GATE as its excess over V(X) plus one replica gate-source voltage, and H as its lag behind
X. The pair's current is the device table times exp(gate_gain times the excess). Over each time step the
loop pulls the excess towards the lag by (1 - exp(-dt / tau_loop)), the lag decays by
(1 - exp(-dt / tau_follow)), and X and GATE move together through their shared capacitance. Each step of IN
adds x_coupling, gate_coupling and base_coupling times the step to X, GATE and BASE.

The coupling is linear in the step. Steps from -200 to +200 mV were also measured. A rising step of 100 mV
from rest moves GATE by 11.9 mV, not the 15.3 mV of the linear coupling, and a falling step of 100 mV moves
it by 15.7 mV. A model that used that table read the 0.1 and 0.3 us hits 10 to 24 % low, because in the
transistors the falling edge of a hit couples more than the table gives while GATE is still raised by the
rising one. The linear coupling was kept.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

``make shift-widths`` runs the transistor shift bench with 100 mV hits on the 0.3 V level at tt, the model
bench at tt, and the model (model/shift_run.sv) under the same hits with the parameter file of that run.
stab/widths.py reads both and writes the table. The transistors use the extracted filter. The bench averages
BASE over the last 100 us of an 8 ms run against an undisturbed twin. The model's shift is taken by
stab.shift.baseline_shift over the last quarter of a 10 ms train.

.. list-table:: Baseline shift of 100 mV hits at tt
   :header-rows: 1

   * - Rate (kHz)
     - Width (us)
     - Linear (mV)
     - Transistors (mV)
     - Model (mV)
     - Model / transistors
   * - 10
     - 0.1
     - 0.1
     - 0.0359
     - 0.0361
     - 1.005
   * - 10
     - 0.3
     - 0.3
     - 0.0997
     - 0.1043
     - 1.046
   * - 10
     - 1
     - 1
     - 0.3107
     - 0.3241
     - 1.043
   * - 10
     - 2
     - 2
     - 0.6156
     - 0.6265
     - 1.018
   * - 100
     - 0.1
     - 1
     - 0.3538
     - 0.3479
     - 0.983
   * - 100
     - 0.3
     - 3
     - 0.993
     - 1.019
     - 1.026
   * - 100
     - 1
     - 10
     - 3.087
     - 3.265
     - 1.058
   * - 100
     - 2
     - 20
     - 6.088
     - 6.438
     - 1.058

The 50 mV, 2 us hits of the stretch rows at 10 kHz were run at each corner on both, with the shift bench still at
its 200 ns step limit, which moved the 2 us figures of the table above by under 1 %.

.. list-table:: Baseline shift of 50 mV, 2 us hits at 10 kHz
   :header-rows: 1

   * - Corner
     - Transistors (mV)
     - Model (mV)
     - Model / transistors
   * - tt
     - 0.530
     - 0.542
     - 1.02
   * - ss_cold
     - 0.503
     - 0.512
     - 1.02
   * - ff_hot
     - 0.573
     - 0.582
     - 1.02

The model lies within 6 % of the transistors at every width and rate, and reads 4 to 6 % high on 100 mV hits of
0.3 to 2 us. The shift bench limits its time step to 50 ns. With the 200 ns limit that it had before, the flat top
of a 0.1 us hit was taken in one step, and the bench read 0.068 and 0.380 mV for the 0.1 us hits, 1.9 and 1.1
times the figures above.

The records of the sections above were made before the model carried the gate loop and have not been run
again.

.. list-table:: Runs
   :header-rows: 1

   * - Run
     - Command
     - Date
   * - Table, tt parameters
     - ``make shift-widths``
     - 2026-12-24
   * - Stretch-row hits, transistors
     - ``signoff sim signoff/stab.toml shift --corner tt,ss_cold,ff_hot -j 2 --out build/d4_work/final/shift_50mv``
     - 2026-12-24
   * - Stretch-row hits, model
     - The model bench of the table at tt, and ``signoff sim signoff/stab.toml model --corner ss_cold --out
       build/d4_work/final/model_ss_cold``, likewise for ff_hot
     - 2026-12-24
   * - Single hits and edge steps
     - ngspice on scratch decks, not kept, with the extracted filter of an earlier shift run
     - 2026-12-24
