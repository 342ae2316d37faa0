# STAB

STAB is a hit-discriminator hard macro for SKY130 that reads the shaper output of the silicon-diode channel of a
wearable dosimeter badge. A baseline filter extracts the input's resting level, the threshold is added to that
level, and a continuous comparator reports the pulses that rise above it. The detection rows hold for CR-RC pulses
that peak 0.8 us after their start, 5 mV above a 10 mV threshold or 12.5 mV above a 50 mV one; a pulse that peaks
within a few mV of the threshold, or a shorter one, can be missed (datasheet, Detection near the threshold). The
threshold is placed by two matched PMOS source followers, one on the input and one on the tracked baseline, that
carry equal currents at every trim code, so their gate-source voltages cancel and drift of the shaper's output
level moves the baseline and the threshold together. A beta-multiplier bias, a power-down pin and a small sequencer
give the macro a guaranteed wake-up time, and the whole macro draws 7.55 uW at the typical corner with a 50 mV
threshold (sign-off run below).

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
| stab_bias | spice/stab_bias.spice, layout/stab_bias.py | weak-inversion beta multiplier, capacitor-kicked start-up, power-down cut, VDDA rebuffer of PD |
| stab_filter | spice/stab_filter.spice, layout/stab_filter.py | anti-series long-channel NMOS pseudo-resistor whose gate a replica loop holds above the common source X, 5 pF MIM C_F over the devices, fast-settle switch that also ties X to IN |
| stab_thr | spice/stab_thr.spice, layout/stab_thr.py | IREF mirror to I_MAIN and I_BAL, seven steered trim unit pairs, static control rebuffers |
| stab_core | spice/stab_core.spice, layout/stab_core.py | followers MFS and MFA, R_S and R_T, two-stage comparator with a current-steered output buffer |
| stab_seq | rtl/stab_seq.sv | wake-up sequencer, synthesised to sky130_fd_sc_hd by syn/stab_seq.tcl |
| stab_analog, stab | spice/stab_analog.spice, spice/stab.spice | hierarchy |
| model | model/stab_model.sv, stab/model.py | real-number model of the macro with the sequencer's RTL, built from block runs at each corner (benches/model) |
| flow | flow/run.sh, flow/stab_seq | stock OpenROAD-flow-scripts run of stab_seq on sky130hd |

## Results

The figures below come from one whole sign-off run, `.ci/run` in a fresh clone of commit 38df4dd on 2026-12-25, in
which `signoff run` ended in SIGNOFF PASS on every configuration in signoff/ (stab, stab_core, stab_filter,
stab_thr and stab_bias). Every row of the specification and of the project passed, all five planted faults were
caught, and only the baseline-shift stretch row, which gates nothing, was missed. All four analog leaves (bias,
filter, threshold block and core) were drawn by their scripts in layout/ and simulated from their extraction
(capacitance only) in every transistor bench. The sequencer was simulated from its synthesised sky130_fd_sc_hd
netlist, and the comparator's next-stage load and the sequencer are kit cells given as netlists, which is why
signoff's netlist column reads schematic for most transistor rows and configured where the bench holds no kit cell.
The model rows come from the real-number model built from block runs at the same corner, the logic rows from
Icarus on the RTL and the gate netlist, and the flow rows from the routed sequencer. The table was written by
scripts/results_table.py from that run's spec/values.csv. Each cell is the worst value at that corner over both
thresholds (10 and 50 mV) where the row runs at both. The rows after hold_slack_fast are the project's own.

| row | limit | tt | ss_cold | ff_hot | from | status |
|---|---|---|---|---|---|---|
| active_power | max 16 uW | 7.547 |  |  | schematic | met |
| active_power_stretch | max 8 uW (stretch) | 7.547 |  |  | schematic | met |
| powerdown_current | max 50 nA |  |  | 1.406 | schematic | met |
| wakeup_time | max 20 us | 14.75 | 14.75 | 14.75 | schematic | met |
| propagation_delay | max 500 ns | 380.8 | 423.2 | 339.4 | schematic | met |
| threshold_vs_level | max 2 mV | 0.1011 | 0.1352 | 0.0784 | schematic | met |
| threshold_offset_sigma | max 4 mV | 2.382 (sigma of 30) |  |  | schematic | met |
| trim_step | max 1.4 | 1.01 | 0.922 | 1.132 | schematic | met |
| detect_typical | max 0 | 0 |  |  | schematic | met |
| detect | max 0 | 0 | 0 | 0 | schematic | met |
| bias_startup | max 5 us | 3.51 | 4.031 | 3.009 | configured | met |
| model_agreement | max 1 mV | 0.2553 |  |  | model | met |
| baseline_shift_stretch_low | min 0.7 mV (stretch) | 0.542 | 0.5118 | 0.5823 | model | missed |
| baseline_shift_stretch_high | max 1.3 mV (stretch) | 0.542 | 0.5118 | 0.5823 | model | met |
| logic_bench | max 0 | 0 |  |  | RTL and gate netlist | met |
| logic_reset | max 0 | 0 |  |  | RTL and gate netlist | met |
| flow_violations | max 0 | 0 |  |  | routed layout | met |
| setup_slack_slow | min 0 ns | 298.6 |  |  | routed layout | met |
| hold_slack_slow | min 0 ns | 0.5727 |  |  | routed layout | met |
| setup_slack_fast | min 0 ns | 299.3 |  |  | routed layout | met |
| hold_slack_fast | min 0 ns | 0.1046 |  |  | routed layout | met |
| model_trim_step | max 1.4 | 1.006 | 0.9181 | 1.127 | model | met |
| trim_range_positive | min 12 mV | 14.14 | 12.9 | 15.84 | schematic | met |
| trim_range_negative | min 12 mV | 14.14 | 12.9 | 15.84 | schematic | met |
| trim_monotonic | min 0 mV | 2.018 | 1.841 | 2.26 | schematic | met |
| trim_monotonic_through_zero | min 0 mV | 2.014 |  | 2.254 | schematic | met |
| ramp_rate_error | max 0.2 mV | 0.1463 | 0.1609 | 0.1305 | schematic | met |
| hit_recovery | max 0.5 mV | 0.1564 | 0.1373 | 0.1919 | schematic | met |
| filter_tau | min 0.3 and max 3 ms | 0.8213 | 0.8575 | 0.7435 | configured | met |
| iref_headroom | min 0 mV | 460.3 | 158.1 | 783.2 | schematic | met |
| chatter_double_edges | max 0 | 0 |  |  | schematic | met |

Each drawn leaf passed DRC in the kit's KLayout deck and Magic's full rules and matched LVS in its own
configuration, in the same run, with one row of its own on a short bench of the leaf alone:

| leaf | size (um) | area (um2) | own row | tt | ss_cold | ff_hot | planted fault |
|---|---|---|---|---|---|---|---|
| stab_core | 89.1 x 113.0 | 10,062 | core_delay, max 500 ns | 369.7 | 409.7 | 329.3 | follower n-well on VDDA, caught by LVS |
| stab_filter | 66.3 x 54.2 | 3,590 | filter_tau, 0.3 to 3 ms | 0.821 | 0.857 | 0.744 | |
| stab_thr | 58.9 x 43.6 | 2,565 | thr_trim_step, max 1.4 | 1.000 | 1.000 | 1.000 | bit 2 with six units, caught by thr_trim_step (2.33) and by model_trim_step |
| stab_bias | 64.4 x 77.1 | 4,965 | bias_settle, max 5 us | 3.10 | 3.81 | 2.59 | start-up drain open, caught by bias_settle |

The same sign-off run printed these figures, which are held to no limit of the specification:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| power-down current VDDA / VDDD (chain, nA) | 0.015 / 0.093 | 0.004 / 0.025 | 0.146 / 1.260 |
| active power at thr_mv = 50 (chain, uW) | 7.55 | 5.68 | 10.53 |
| I_MAIN within 0.5 % after release at IREF = 50 nA, FS opening at 12.75 us (startup, us) | 7.05 | 7.95 | 6.16 |
| VDDA current with CMP low less with CMP high (delay, nA) | -5.9 | -6.2 | -3.6 |
| input-referred noise, .noise estimate (model bench, uV rms) | 203 | 205 | 205 |

The offset before trim read 2.10 mV sigma at thr_mv = 10 and 2.38 mV at 50 (30 samples, tt), against 2.34 and
3.10 mV before the mirror and the comparator's loads were resized (doc/corners.rst). The shift bench has no row, so
the sign-off run does not run it. `make shift-widths` compares the model with the transistors over hit widths of
0.1 to 2 us (doc/records.rst), and both stay below the linear 1.0 mV of the stretch row (doc/failures.rst).

The datasheet is doc/datasheet.rst, and the long records on the model are kept in doc/records.rst.

## Ports

| pin | direction | domain | description |
|---|---|---|---|
| VDDA | supply | | analog supply, 1.62 to 1.98 V |
| VDDD | supply | | sequencer and output supply, 1.62 to 1.98 V |
| VSS | ground | | common ground |
| IN | input | VDDA | shaper output, resting at 0.2 to 0.5 V, positive pulses up to 200 mV, from 10 kOhm |
| IREF | input | VDDA | threshold reference current sunk by the macro, about 40 to 300 nA over the resistor corners (10 to 50 mV over R_T, 200 kOhm at typical); cut by the macro in power-down |
| TRIM[2:0] | input | VDDD | local trim magnitude, about 2.0 mV a step, static |
| TRIM_NEG | input | VDDD | trim polarity, high lowers the threshold, static |
| PD | input | VDDD | power-down, asynchronous, high powers down; must be high while the supplies rise and until both are in range |
| CLK | input | VDDD | 2 MHz sequencer clock; must be held low while PD is high and must run from the release of PD until READY |
| HIT | output | VDDD | high while the input is above threshold, low until READY |
| READY | output | VDDD | high once the wake-up sequence has ended, 14.75 us after the release of PD at every corner in the sign-off run below |

IREF is best made as a voltage across a res_high_po laid like R_T (w = 0.69 um, four segments of 105 um), so the
threshold equals that voltage at every process and resistor corner. A 50 mV threshold then needs about 295 nA at the
low-resistor corners. The IREF source must meet these rules:

| rule | value |
|---|---|
| level in power-down | the macro opens its IREF input, so the source's output rests at its own rail |
| step at PD release | the source sees its output pulled from that rail to the macro's mirror level |
| settling after PD release | within 0.5 % of its final value before fast-settle ends, about 13 us after release at 2 MHz |
| output resistance | IREF within 0.3 % over the pin's voltage range |
| changes of IREF | only while PD is high |

At a 10 mV threshold the trim codes below -5 with TRIM_NEG give a negative threshold, and HIT then rests high.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, besides yosys, ngspice, Icarus
Verilog, OpenROAD with its OpenSTA and OpenROAD-flow-scripts, Magic, Netgen, KLayout and python3 with numpy, scipy,
pytest and the klayout module. Only a run whose last line is SIGNOFF
PASS is signed off.

On a fresh machine, the chain at the typical corner, printing its figures:

    make sim-chain

and the tests:

    make test

`make layout` draws the four analog leaves into build/gds/ (layout/primitives.py holds the kit primitives that
their scripts share), and every bench then simulates their extraction.
`make sim-BENCH CORNER=ss_cold` runs one bench (chain, delay, level, offset, trim, startup, filter, shift) at one
corner (`ARGS="--at NAME=VALUE"` sets a deck parameter, such as the review cases a_open and clk_in_pd of the chain),
`make signoff` the whole sign-off of every configuration in signoff/, `make crossings` the blocks'
shortest benches at the crossings of the ranges, `make mismatch` the fixed-seed mismatch of the start-up and the
chain, and `make ci` the continuous-integration script. The crossings and the mismatch run outside CI, and their
results are kept in doc/corners.rst. `make logic`, `make reset` and `make flow` run the sequencer's logic bench,
its reset test and its OpenROAD flow. `make records` builds the model's parameter files at the three corners
(build/model) and runs the long records on the model, whose results are kept in doc/records.rst, `make
fs-opening` the hit at the fast-settle opening on the model, `make shift-widths` the baseline shift against hit
width on the model and the transistors, `make offset-parts` the offset before trim by device, `make curves`
the datasheet's curves and `make layout-png` the pictures of the drawn leaves. Open items stand in signoff/pending. Design failures and their fixes are kept in
doc/failures.rst, and the reviews of the plan and of the circuits in doc/design_review.rst.

The continuous-integration script took 1056 s on 8 cores in a fresh clone of commit 38df4dd with an empty HOME on
2026-12-25, 1045 s of it in the five sign-off runs (1013 s for signoff/stab.toml, with its rows and its two planted
faults, and 4 to 12 s for each leaf's configuration). It prints the wall time of each stage and configuration.
The longest single simulation is the chain, about 4 minutes for one corner and threshold on one thread, and the
trim sweep (15 ramps) takes about 3 minutes a corner.
