STAB hit discriminator
======================

STAB is a hit-discriminator hard macro for SKY130. It reads the shaper output of the silicon-diode channel of a
wearable dosimeter badge and reports pulses that rise above the input's resting level by more than a programmed
threshold. Its detection figures hold for CR-RC pulses that peak 0.8 us after their start, 5 mV above a 10 mV
threshold or 12.5 mV above a 50 mV one. A pulse that peaks within a few mV of the threshold, or a shorter one, can
be missed (Detection near the threshold, below). A long-channel pseudo-resistor on a 5 pF MIM capacitor tracks that
level (BASE), two matched PMOS source followers add the threshold to it, and a continuous two-stage comparator
drives the HIT output. Drift of the shaper's output level moves BASE and the threshold together, so the effective
threshold holds from a 0.2 V to a 0.5 V resting level. A beta-multiplier bias with a start-up circuit feeds every
block, and a small sequencer on its own supply gives the macro a power-down pin with a fixed wake-up time.

Block diagram
-------------

::

                 +-- pseudo-R --+-- BASE --[MFA]-- S_THR --R_T-- T_THR --+
     IN --10k-->-+   (FS switch)|  C_F (MIM)                    ^        |  stage 1 -> stage 2 -> buffer -> CMP
                 +---------------------------[MFS]-- S_SIG --R_S-- T_SIG -+                                 |
                                                                 ^                                          v
     IREF ----> stab_thr: I_MAIN, I_BAL, 7 trim unit pairs ------+                 stab_seq: HIT, READY, FS, PD_A
     stab_bias: beta multiplier, start-up, PD cut ----> every block          CLK, PD ---^

The threshold above BASE is

.. math::

   V_{TH} = (I_{MAIN} + s\,k\,I_U)\,R_T

with the trim magnitude k = 0 to 7 (TRIM[2:0]), s = -1 when TRIM_NEG is high and +1 otherwise, I_MAIN mirrored
1:1 from IREF and R_T = R_S = 200 kOhm. Both followers carry the same current at every code, so their gate-source
voltages cancel. A set trim bit routes its unit pair through the resistor on the side that TRIM_NEG selects and
past the resistor on the other side.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 70

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDDA
     - supply
     -
     - Analog supply, 1.62 to 1.98 V
   * - VDDD
     - supply
     -
     - Sequencer and output supply, 1.62 to 1.98 V, independent of VDDA
   * - VSS
     - ground
     -
     - Common ground
   * - IN
     - input
     - VDDA
     - Shaper output, resting at 0.2 to 0.5 V, positive pulses up to 200 mV, from a 10 kOhm source
   * - IREF
     - input
     - VDDA
     - Threshold reference current sunk by the macro, 40 to 300 nA (10 to 50 mV over R_T at every resistor
       corner). Opened by the macro in power-down.
   * - TRIM[2:0]
     - input
     - VDDD
     - Trim magnitude, about 2.0 mV a step at 27 C, static
   * - TRIM_NEG
     - input
     - VDDD
     - Trim polarity, high lowers the threshold, static
   * - PD
     - input
     - VDDD
     - Power-down, asynchronous, high powers down
   * - CLK
     - input
     - VDDD
     - 2 MHz sequencer clock
   * - HIT
     - output
     - VDDD
     - High while the input is above the threshold, held low until READY
   * - READY
     - output
     - VDDD
     - High once the wake-up sequence has ended

Rules of use
------------

* PD must be high while either supply rises and until both are within range. The sequencer's registers are cleared
  only by PD, so a release of PD with a supply still rising can leave READY high with the analog chain unsettled.
* CLK must be held low while PD is high, and must run from the release of PD until READY. The clock is gated inside
  the macro after READY, so it may keep running or stop.
* IREF is best made as a voltage across a res_high_po laid like R_T (w = 0.69 um, four segments of 105 um), so the
  threshold equals that voltage at every process and resistor corner. A 50 mV threshold then needs about 295 nA at
  the low-resistor corner. The source must settle within 0.5 % of its final value before fast-settle ends (about
  13 us after the release of PD), keep IREF within 0.3 % over the pin's voltage range, and change its value only
  while PD is high. In power-down the macro opens the pin, so the source's output rests at its own rail.
* TRIM[2:0] and TRIM_NEG are static and should be set before PD is released. The benches change them only in
  power-down.
* At a 10 mV threshold, codes -6 and -7 give a negative threshold (about -2 and -4 mV at 27 C). HIT then rests high.
  Code -5 gives about 0 mV and must be avoided as well, since noise then toggles HIT.
* HIT is CMP gated by READY in one VDDD cell. A pulse already above the threshold when READY rises is reported from
  that moment, with its leading part cut off.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA, VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - IN resting level
     - 0.2
     -
     - 0.5
     - V
   * - Pulse height above the resting level
     -
     -
     - 200
     - mV
   * - Threshold above BASE, code 0
     - 10
     -
     - 50
     - mV
   * - IREF
     - 40
     -
     - 300
     - nA
   * - CLK frequency
     -
     - 2
     -
     - MHz

Electrical characteristics
--------------------------

Every figure below comes from one whole sign-off run, the continuous-integration script (``.ci/run``) in a fresh
clone of commit 38df4dd on 2026-12-25, which ran ``signoff run`` on every configuration in signoff/ and ended each
in SIGNOFF PASS, unless its line names another run. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R
and C) and ff_hot (1.98 V, 70 C, low R and C), with VDDD equal to VDDA. "Extracted" means that all four analog
leaves (bias, filter, threshold block and core) were simulated from their capacitance extraction, with the
sequencer from its synthesised netlist, and "model" that the figure comes from the real-number model built from
block runs at the same corner. Where a row runs at both thresholds (10 and 50 mV), the value is the worse of the
two.

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 10 10 18

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Active power, VDDA + VDDD + IREF, thr 50 mV (uW)
     - 16
     - 7.55
     - 5.68
     - 10.53
     - chain, extracted
   * - Power-down current, VDDA + VDDD (nA)
     - 50 at ff_hot
     -
     -
     - 1.41
     - chain, extracted
   * - Wake-up, PD release to threshold within 1 mV and READY (us)
     - 20
     - 14.75
     - 14.75
     - 14.75
     - chain, extracted
   * - Propagation delay, 10 mV overdrive (ns)
     - 500
     - 380.8
     - 423.2
     - 339.4
     - delay, extracted
   * - Threshold spread over a 0.2 to 0.5 V level (mV)
     - 2
     - 0.10
     - 0.14
     - 0.08
     - level, extracted
   * - Threshold offset before trim, sigma of 30 samples (mV)
     - 4
     - 2.38
     -
     -
     - offset, extracted
   * - Largest trim step over the nominal 2 mV
     - 1.4
     - 1.01
     - 0.92
     - 1.13
     - trim, extracted
   * - Trim range, code +7 and code -7 from code 0 (mV)
     - 12
     - 14.1
     - 12.9
     - 15.8
     - trim, extracted
   * - Missed plus false hits over the pulse train: CR-RC pulses peaking 0.8 us after their start, two at 5 mV
       (10 mV threshold) or 12.5 mV (50 mV) above the programmed threshold, one at 0.6 of the threshold, one of
       200 mV
     - 0
     - 0
     - 0
     - 0
     - chain, extracted
   * - Bias start-up from PD release and from a supply ramp (us)
     - 5
     - 3.51
     - 4.03
     - 3.01
     - startup, extracted
   * - Baseline filter time constant, IN at 0.2 V (ms); the constant is longer at a 0.5 V level, not given here
       because the quoted run's log is no longer kept
     - 0.3 to 3
     - 0.82
     - 0.86
     - 0.74
     - filter, extracted
   * - Move of BASE 19 us after one 200 mV hit (mV)
     - 0.5
     - 0.16
     - 0.14
     - 0.19
     - chain, extracted
   * - Trip point moved by halving the ramp rate (mV)
     - 0.2
     - 0.15
     - 0.16
     - 0.13
     - level, extracted
   * - IREF source headroom at 300 nA, code +7 (mV)
     - above 0
     - 460
     - 158
     - 783
     - headroom, extracted
   * - Baseline shift, 50 mV 2 us hits at 10 kHz (mV)
     - 0.7 to 1.3 (stretch)
     - 0.54
     - 0.51
     - 0.58
     - model
   * - Model minus transistor effective threshold, codes -7 to +7 (mV)
     - 1
     - 0.26
     -
     -
     - model bench
   * - Input-referred noise, 1 kHz to 100 MHz (uV rms)
     -
     - 203
     - 205
     - 205
     - noise, extracted, .noise estimate

Each drawn leaf has no DRC violation in the kit's KLayout deck and in Magic's full rules and matches LVS in its
own configuration. The core alone gives a delay of 369.7, 409.7 and 329.3 ns at tt, ss_cold and ff_hot on its
extraction (core bench, limit 500 ns).

The offset before trim reads 2.10 mV sigma at a 10 mV threshold and 2.38 mV at 50 mV. Its parts by device are
given in doc/corners.rst.

The baseline-shift stretch goal (1.0 mV within 30 %) is not met. The pseudo-resistor saturates during a hit, so it
draws less charge than a linear resistor would. On the transistors the same hits give 0.53, 0.50 and 0.57 mV
(shift bench, extracted filter, ``signoff sim``), and the model reads about 2 % high (doc/records.rst).

Threshold and trim
------------------

.. image:: trip_trim.png

The trip point above BASE steps by about 2.02 mV a code at tt and thr_mv = 50, and by 1.84 mV (ss_cold) to
2.26 mV (ff_hot) at the least (sign-off run), because the trim unit current follows the bias while R_T follows its
own corner. The curve is the trim bench at tt (``signoff sim signoff/stab.toml trim --corner tt``) of an earlier
run in which only the core was drawn, and it was not drawn again. With IREF made across a
resistor laid like R_T, the code-0 threshold itself follows the IREF source's voltage at every corner.

Delay against overdrive
-----------------------

.. image:: delay_overdrive.png

The delay from a step of IN (20 ns edge) to CMP crossing VDDA / 2, from the rest to the trip point plus the
overdrive, is a block run of the model bench at each corner (comparator with its followers and the threshold
currents, extracted). The curve is from an earlier run in which only the core was drawn, where it fell from about
600 ns at 2 mV to 130 ns at 100 mV at tt. In the sign-off run above the model fits it as a fixed delay of 115 ns
and a first-order front end of 225 ns limited at 22 mV (tt).

Wake-up
-------

.. image:: wakeup.png

The sequencer synchronises the release of PD with two flip-flops, holds the fast-settle switch closed for 24
cycles (12 us) while the bias and the reference mirror start, opens it for 4 settle cycles (2 us) and then sets
READY, which unmasks HIT. The threshold is within 1 mV of its final value before READY at every corner, so the
wake-up time is set by READY at 14.75 us from the release of PD. The bias settles within 2 % in 3.0 to 4.0 us
and I_MAIN within 0.5 % in 6.2 to 8.0 us at IREF = 50 nA (startup bench), against the opening of the switch at
12.75 us. After READY the
sequencer's clock is gated off, and raising PD at any time drops READY, HIT and FS and powers the analog chain down
at once. The curve is the chain at tt and thr_mv = 50 (``signoff sim signoff/stab.toml chain --corner tt``) of an
earlier run in which only the core was drawn.

Noise
-----

ngspice's devices are silent in transient, so the input-referred noise is an estimate from a small-signal .noise
analysis of the analog chain at rest, with stage 1 balanced at its trip point, integrated from 1 kHz to 100 MHz at
the stage 1 output and referred to IN by the gain at 100 kHz. It reads 203 to 205 uV rms over the three corners
with the extracted leaves (noise bench, run by the model bench at each corner). Twenty marginal pulses at tt with
seeded noise of that size at IN gave no double CMP edge (chatter bench), so the comparator has no hysteresis.

Detection near the threshold
----------------------------

The pulses of the detection row clear the threshold by 5 mV (10 mV threshold) and 12.5 mV (50 mV threshold). A
pulse that only just clears it stays above the threshold for less time than the comparator's delay at that
overdrive (Delay against overdrive), so it can be missed, and a shorter pulse needs more height for the same
reason; no shorter pulse was run. On the transistors at tt (chatter bench, extracted leaves, ``signoff sim
signoff/stab.toml chatter --corner tt --at thr_mv=10,50`` on commit bd8e882 on 2026-12-25, whose circuits are those
of the sign-off run), a noiseless CR-RC pulse peaking 0.8 us after its start trips the comparator once it peaks
0.63 mV (10 mV threshold) or 1.38 mV (50 mV threshold) above the static trip point that a slow ramp finds (the
height is read from a ladder of pulses 0.25 mV apart). Twenty such pulses, spread from 0.47 mV below to 0.47 mV
above that height and with seeded noise at IN (the bench's estimate from the .noise analysis), tripped it 14 and 13
times. The other corners were not run on the transistors. On the model over random trains at a 50 mV threshold
(doc/records.rst, Detection over random trains, made with an earlier model), pulse groups peaking 1 to 2 mV above
the model's effective threshold were detected 7 times of 16 (tt), 1 of 15 (ss_cold) and 12 of 14 (ff_hot), and
groups 2 to 5 mV above it 46 of 46, 45 of 50 and 48 of 48.

Hit at the fast-settle opening
------------------------------

The wake-up figures assume IN at rest while the fast-settle switch opens. A hit on IN at that moment is sampled
onto BASE, and the pseudo-resistor then brings BASE back only at its slew rate. A 200 mV hit peaking at the
opening leaves BASE about 199 mV high, and BASE returns within 1 mV of IN 6.2 ms (tt), 6.9 ms (ss_cold) and
5.1 ms (ff_hot) after the release of PD (``make fs-opening``, model). Until then the threshold is raised by BASE's
excess, so hits are missed. At a hit rate of 10 kHz a pulse, about 7 us long from its start until it is back within
1 mV of the level, lies on IN at the opening in about 7 % of wake-ups (10 kHz times 7 us), and a smaller or
earlier pulse leaves less on BASE. No detection of this case is built, and it stands on the open list. A
mitigation that samples IN only on clocks where the comparator is low was tried in a copy of the design and still
let a pulse that starts within about 200 ns of a sampling edge onto BASE (doc/failures.rst), so it is not in the
macro.

Model
-----

The real-number model (model/stab_model.sv, Icarus) is built from block runs at each corner by the model bench
(``python3 -m stab.model`` under signoff). The block runs give the current of one pseudo-resistor device against
V(drain) - V(X) from -200 to +200 mV at three levels, X's and BASE's capacitance, the fast-settle switch's
resistance and the charge it leaves at opening, the gate loop's shares, time constants and edge couplings
(doc/records.rst), I_MAIN, each trim bit's current on either side, R_T and R_S, the
comparator's offset and its delay against overdrive, the input-referred noise and the wake-up of I_MAIN. The
threshold is composed from them and never fitted to the chain's trip points.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - I_MAIN at thr_mv = 50 (nA)
     - 249.4
     - 223.7
     - 282.3
   * - Trim unit current (nA)
     - 10.06
     - 8.29
     - 12.70
   * - R_T (kOhm)
     - 199.9
     - 221.2
     - 177.3
   * - Comparator offset, followers included (mV)
     - 0.57
     - 0.59
     - 0.61
   * - Comparator front-end time constant (ns)
     - 225
     - 277
     - 183
   * - Filter time constant at rest, 0.35 V (ms)
     - 0.92
     - 0.99
     - 0.80

The parameters above are those of the sign-off run. Long records on the model (baseline shift against hit rate, detection over Poisson trains of random heights) are
kept in doc/records.rst.

.. image:: shift_rate.png

Layout
------

Each analog leaf is drawn by its own klayout.db script in layout/ from the kit primitives of layout/primitives.py.
The sizes and areas are those of the sign-off run above. The pictures are made from the built GDS by
scripts/layout_png.py (``make layout-png``).

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Area (um2)
     - Matching and coupling
   * - stab_core
     - 89.1 x 113.0
     - 10,062
     - Follower pair, follower current sources, stage 1 pair and R_T with R_S in common-centroid form with
       dummies at the ends, each follower unit in an n-well tied to its own source
   * - stab_filter
     - 66.3 x 54.2
     - 3,590
     - XMA and XMB side by side in one orientation with dummies, the F pair and the H sinks with their reference
       as matched groups, C_F's four MIM units over the devices with BASE on the top plate, inside a p-tap guard
   * - stab_thr
     - 58.9 x 43.6
     - 2,565
     - IREF diode and copy side by side with dummies at one edge, the PMOS mirror in common-centroid form, the
       fourteen trim units in one array with each bit symmetric about its centre and dummies at both ends
   * - stab_bias
     - 64.4 x 77.1
     - 4,965
     - The 1:8 pair as a 3 x 3 common-centroid array with the single device in the centre, R_B's twelve segments
       side by side with dummies, the start-up capacitors over the nodes they kick

.. image:: stab_core_layout.png

.. image:: stab_filter_layout.png

.. image:: stab_thr_layout.png

.. image:: stab_bias_layout.png

The leaves are not yet placed in a macro, so the macro's area and pin places are not given here. The bias and the
filter exceed their planned areas of about 3,000 and 3,500 um2, and the core its 6,000 um2 until R_S and R_T are
folded.

Sequencer
---------

stab_seq (rtl/stab_seq.sv) has seven flip-flops and one sky130_fd_sc_hd__dlclkp clock gate. Its self-checking
Icarus testbench around the model (logic bench) reports no failure on the RTL and on the synthesised netlist, the
reset test finds no unknown output after PD on either, and the stock OpenROAD flow routes it on sky130hd at 2 MHz
with no DRC or antenna violation (flow/run.sh). Its worst slacks with a 5 % derate are 298.6 ns setup and 0.57 ns
hold at the slow corner, and 299.3 ns setup and 0.10 ns hold at the fast corner. The chain simulates the netlist
from the project's own synthesis (syn/stab_seq.tcl). The routed block adds the flow's clock and hold buffers, which
that netlist does not have.
