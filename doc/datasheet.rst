STAB hit discriminator
======================

STAB is a hit-discriminator hard macro for SKY130. It reads the shaper output of the silicon-diode channel of a
wearable dosimeter badge and reports every pulse that rises more than a programmed threshold above the input's
resting level. A long-channel pseudo-resistor on a 5 pF MIM capacitor tracks that level (BASE), two matched PMOS
source followers add the threshold to it, and a continuous two-stage comparator drives the HIT output. Drift of
the shaper's output level moves BASE and the threshold together, so the effective threshold holds from a 0.2 V to
a 0.5 V resting level. A beta-multiplier bias with a start-up circuit feeds every block, and a small sequencer on
its own supply gives the macro a power-down pin with a fixed wake-up time.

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
