# STAB

STAB is a hit-discriminator hard macro for SKY130 that reads the shaper output of the silicon-diode channel of a
wearable dosimeter badge. A baseline filter extracts the input's resting level, the threshold is added to that
level, and a continuous comparator reports every pulse that rises above it. The threshold is placed by two matched
PMOS source followers, one on the input and one on the tracked baseline, that carry equal currents at every trim
code, so their gate-source voltages cancel and drift of the shaper's output level moves the baseline and the
threshold together. A beta-multiplier bias, a power-down pin and a small sequencer give the macro a guaranteed
wake-up time, and the whole macro draws about 6 uW at 1.8 V.

```
             +-- pseudo-R --+-- BASE --[MFA]-- S_THR --R_T-- T_THR --+
 IN --10k-->-+   (FS switch)|  C_F (MIM)                    ^        |  stage 1 -> stage 2 -> buffer -> CMP
             +---------------------------[MFS]-- S_SIG --R_S-- T_SIG -+                                 |
                                                             ^                                          v
 IREF ----> stab_thr: I_MAIN, I_BAL, 7 trim unit pairs ------+                 stab_seq: HIT, READY, FS, PD_A
 stab_bias: beta multiplier, start-up, PD cut ----> every block          CLK, PD ---^
```

| block | file | contents |
|---|---|---|
| stab_bias | spice/stab_bias.spice | weak-inversion beta multiplier, capacitor-kicked start-up, power-down cut, VDDA rebuffer of PD |
| stab_filter | spice/stab_filter.spice | anti-series PMOS pseudo-resistor with translinear gate bias, 4 pF MIM C_F, fast-settle switch |
| stab_thr | spice/stab_thr.spice | IREF mirror to I_MAIN and I_BAL, seven steered trim unit pairs, static control rebuffers |
| stab_core | spice/stab_core.spice | followers MFS and MFA, R_S and R_T, two-stage comparator with a current-steered output buffer |
| stab_seq | rtl/stab_seq.sv | wake-up sequencer, synthesised to sky130_fd_sc_hd by syn/stab_seq.tcl |
| stab_analog, stab | spice/stab_analog.spice, spice/stab.spice | hierarchy |

## Results

RESULTS_TABLE

## Ports

| pin | direction | domain | description |
|---|---|---|---|
| VDDA | supply | | analog supply, 1.62 to 1.98 V |
| VDDD | supply | | sequencer and output supply, 1.62 to 1.98 V |
| VSS | ground | | common ground |
| IN | input | VDDA | shaper output, resting at 0.2 to 0.5 V, positive pulses up to 200 mV, from 10 kOhm |
| IREF | input | VDDA | threshold reference current sunk by the macro, 50 to 250 nA; the threshold is IREF times R_T (200 kOhm) |
| TRIM[2:0] | input | VDDD | local trim magnitude, about 2.0 mV a step, static |
| TRIM_NEG | input | VDDD | trim polarity, high lowers the threshold, static |
| PD | input | VDDD | power-down, asynchronous, high powers down; must be high while the supplies rise and until both are in range |
| CLK | input | VDDD | 2 MHz sequencer clock; must be held low while PD is high and must run from the release of PD until READY |
| HIT | output | VDDD | high while the input is above threshold, low until READY |
| READY | output | VDDD | high once the wake-up sequence has ended, about 15 us after the release of PD |

IREF is best made as a voltage across a res_high_po laid like R_T (w = 0.69 um, four segments of 105 um), so the
threshold equals that voltage at every process and resistor corner. At a 10 mV threshold the trim codes below -5
with TRIM_NEG give a negative threshold, and HIT then rests high.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, besides yosys, ngspice and
python3 with numpy, scipy and pytest. Only a run whose last line is SIGNOFF PASS is signed off.

On a fresh machine, the chain at the typical corner, printing its figures:

    make sim-chain

and the tests:

    make test

`make sim-BENCH CORNER=ss_cold` runs one bench (chain, delay, level, offset, trim, startup) at one corner,
`make signoff` the whole sign-off, and `make ci` the continuous-integration script. Open items stand in
signoff/pending; design failures and their fixes are kept in doc/failures.rst and the review of the plan in
doc/design_review.rst.

CI_COST
