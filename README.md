# Second-order 3-bit continuous-time delta-sigma modulator (SKY130)

This is the analog macro of the fast sensor and audio channel of a SKY130 microcontroller.
It samples at 20 MHz with an oversampling ratio of 16, so its signal band is 625 kHz, and
delivers a 7-bit thermometer code every cycle. Its loop coefficients were chosen in the
continuous-time domain by S-figure selection, so that the loop keeps its stability and its
peak SNDR over the whole RC spread and excess loop delay without trim.

```
 u ──┬──────────────────────────── b ──────────────────────────────┐
     │               ┌─────────── -g ◄────────────┐                 │
     │               ▼                            │                 ▼
     └─────────────► (+) ─► c1/(s Ts) ─┬─► c2/(s Ts) ─┴─► a2 ─► (+) ─► Q3 ─┬─► T[7:1]
                      ▲                └────────────── a1 ──────► ▲         │
                      │ -1                                    -d  │         │
                      └────── main DAC ◄──── delay ──────► ELD DAC          │
                                                ▲                           │
                                                └───────────────────────────┘
```

## Results

Figures marked model come from the error model, with block parameters that its own decks
simulated at the same corner and mismatch sample; all others are from transistors: the
schematic of every block, with the main DAC's unit array as its extracted layout (capacitance
only). They come from the `signoff run` of each configuration that `make test` makes, here the
CI run (`.ci/run`) of a clean clone of commit 3655e5e on 2026-12-23, at tt (1.8 V, 27 C), slow
(ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low), and for
the model rows also at the RC extremes slow_hot (ss, 1.62 V, 85 C, high) and fast_cold (ff,
1.98 V, -40 C, low). Only `SIGNOFF PASS` is signed off. That run ended in `SIGNOFF PASS` for
the modulator and for the drawn array, and `signoff/pending` is empty.

| Row | Limit | tt | slow | fast | State |
|---|---|---|---|---|---|
| Peak SNDR, worst of five samples (no mismatch), model | >= 57 dB | 60.32 (62.81) | 59.10 (63.11) | 60.23 (63.34) | met; 57.48 (62.70) at slow_hot, 59.14 (63.31) at fast_cold |
| S-figure at the measured GBW and delay, model | >= 1 | 1.131 | 1.101 | 1.026 | met; 1.107 at slow_hot, 1.010 at fast_cold |
| Model against transistors, quantizer-input rms of the -6 dBFS tone | ±1.5 dB | +0.11 | | | met |
| Replay of the transistors' codes, model against transistors (own row) | <= -18 dB | -21.24 | | | met |
| DC code error at -0.5, 0, +0.5 of full scale | ±1 % FS | 0.57, 0.00, -0.71 | 0.43, 0.00, -0.43 | 0.71, 0.00, -0.57 | met |
| Decision errors in the dc runs | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | met |
| Code error, first 60 cycles at +0.5 after a 100 us supply ramp (own row) | ±1 % FS | -0.95 | -0.48 | -0.48 (-0.48 at 1.62 V) | met |
| Settled code error at +0.5 after 1 us at -1.5 / +1.5 of full scale (own row) | ±1 % FS | | | -0.01 / +0.17 | met |
| Longest end-code run, -6 dBFS tone | <= 2 cycles | 0 (no decision error) | | | met |
| Input offset, 30 samples, mean ± 3 sigma | ±5 mV | -0.41 ± 4.24 mV (no decision error) | | | met |
| Power | <= 5 mW | 2.29 mW | | | met |
| First op-amp GBW / PM at its load | >= 60 MHz / 60 deg | | 86.6 / 71.3 | | met at slow |
| DAC unit sigma, 30 samples, extracted array | <= 0.25 % | 0.130 % | 0.157 % | 0.114 % | met |
| Output logic: testbench mismatches / unknown outputs after reset | 0 / 0 | 0 / 0 | | | met |
| Output logic, routed: setup / hold slack (ns) and violations | >= 0, 0 | slow Liberty 35.37 / 0.89, fast Liberty 39.34 / 0.28, 0 violations | | | met |
| Worst threshold error, no mismatch (own row) | ±5.7 mV | +0.20 | +1.26 | -1.08 | met |
| Ready after power-up (own row) | <= 2 us | 1.13 | 1.65 | 0.95 | met |
| Excess loop delay (own row) | 2.5 to 7.5 ns | 4.27 | 7.11 | 3.12 | met |
| Summing node time constant (own row) | <= 1 ns | 0.68 | 0.76 | 0.59 | met |
| VCM against VDD/2 in the running loop, worst of three inputs (own row) | ±10 mV | -1.41 | 0.28 | -3.17 | met |
| Ladder cascode margin / centre (own rows) | >= 100 mV / ±3 mV | 600 / -0.14 | 345 / -0.24 | 744 / -0.02 | met |
| Comparator offset sigma at the node, 30 samples (own row) | <= 5.71 mV | 3.34 mV | | | met |
| First op-amp offset sigma, 30 samples (own row) | <= 0.8 mV | 0.66 mV | | | met |

Every other row of `signoff/dsm.toml` (stability of each loop, start-up, tail margins, node
common mode, the DAC unit drain during updates) is met at every corner it names, and each of the
four planted faults is caught (`int2_sink_undersized` by a tail margin, `delay_cap_oversized`
by the S-figure at slow, `code_by_priority_encoder` by the logic testbench, and
`sref_line_on_unit7` in the drawn array's configuration); their patches are in tests/faults. Of the
stretch rows, the peak SNDR of 60 dB is missed in six of the 25 samples (57.48 dB at worst,
slow_hot) and the S of 1.2 at every corner.

The excess loop delay row measures from the CLK pin to the main DAC's current. The
comparators' preamplifiers add about 0.41 ns (tt) to 0.50 ns (slow) of group delay ahead of the
sampling instant, which that row does not see, so the loop's own delay at slow is near 7.6 ns,
just outside the S-figure box's 7.5 ns. The model takes the row's figure, and this is an open
point of the design (doc/failures.rst).

![SNDR against amplitude, model at tt](doc/sndr_tt.png)

![Output code and spectrum at tt](doc/tone_tt.png)

## Simulation cost

A loop run is a numerical experiment, and its solver settings are part of every loop bench
(`benches/solver.spice`). They come from the convergence study (`make convergence`,
doc/convergence.rst): candidates and a tight reference (gear, reltol 1e-4, chgtol 1e-17, 0.1 ns
step) run the closed loop at tt and slow, inputs 0 and -0.5, over 20 cycles, on the circuit
before the comparators gained their preamplifiers. The kit's
flip-flops held about 1 fC on their internal nodes, under ngspice's default chgtol of 1e-14 C,
so the solver stepped over the delayed clock's edge and stored codes that no comparator had
decided, and only chgtol 1e-16 was clean. The retime is now our own flip-flop with 5 fF on each
storage node. A 200-cycle dc run at tt at the default chgtol still showed decision errors (a
retimed bit crossing in the same time step as the clock's edge), because the clock path's kit
cells and the flop's inverted clock held too little charge. The inverters that drive CLKD are
now drawn from kit transistors, and they and the flop's inverted clock carry about 5 fF of MIM
capacitance each (doc/failures.rst, Clock path). Since then the 200-cycle dc runs at the default
chgtol read no decision error at tt, slow and fast, and the study's candidates agree with the
reference within 0.1 % of full scale, so the loop benches run gear at the default chgtol with a
1 ns step limit. In the study on the circuit of df31987 a clocked cycle costs 3.6 to 4.5 CPU
seconds at that setting against 4.7 to 5.3 at chgtol 1e-15, and the 200-cycle dc runs 861 to
987 CPU seconds in all.

The CI run of 3655e5e on a clean clone took 4,041 s of wall time (67 minutes, over the hour
that CI is allowed) and 482 CPU minutes (`/usr/bin/time` on `.ci/run`): 62 minutes for the
modulator's rows, 4.4 minutes for its planted faults and under a minute for the drawn array's
configuration, with the unit tests (6 minutes) beside the sign-off. A recovery study ran on
the same machine at the lowest priority, so it took about 1.5 % of a core a run while CI ran.
The clean-clone CI of 04a8147, with the same circuit and benches and the same figures, took
3,180 s (53 minutes) and 389 CPU minutes with nothing beside it: the same work took 26 % longer
in the one run than in the other. `make signoff` runs one simulation a core. The table gives
each bench's share of the modulator's rows, in minutes of wall time summed over its runs (each
run had a core of its own, so this is close to its CPU time), read from the run folders of the
CI run of 3655e5e:

| Bench | Runs | Clocked cycles a run | Minutes in all | Started, finished (minutes into the sign-off) |
|---|---|---|---|---|
| dc | 9 (three inputs at three corners), each after a 100 us supply ramp | 208.5 | 195 | 0, 41 |
| tone (transistors, block decks and model) | 1 at tt | 140.5 | 18 | 20, 38 |
| model (block decks, then 8192-cycle model runs) | 5 corners, and 5 mismatch samples at each | none | 123 | 22, 44 |
| offset | 30 mismatch samples at tt | 22.5 | 91 | 40, 55 |
| overload | 2 at fast | 73.5 | 16 | 54, 62 |
| powerup_ramp | 1 (fast, 1.62 V) | 68.5 | 8 | 54, 62 |
| power | 1 at tt | 26.5 | 4 | 53, 57 |
| cmp_offset | 30 mismatch samples at tt | | 9 | 55, 58 |
| threshold_error, eld, dac_step, powerup | 3 each | | 19 | 58, 62 |
| every other bench | | | 11 | |

The runs add up to 493 minutes, about 62 minutes on eight cores, so the rows' wall time is set by
their CPU; the loop benches (dc, tone, offset, overload, powerup_ramp, power) take 332 of them.
A loop cycle costs about 6.6 CPU seconds in this run (about 5.5 in the CI run of 3e8260d). A
scratch dc run of 17 cycles at tt with ngspice's accounting (not in CI) took 4.1 Newton
iterations a time point, with a fifth of its time points rejected by the truncation error and
77 % of its CPU in loading the devices, so the cost lies in evaluating the loop's 863
transistors rather than in the step limit; a larger iteration limit left every count the same. The overload and power-up rows start only after the locked rows' runs, so the
last eight minutes hold those three loop runs beside the short block decks.

`python3 -m ctdsm.devices CELLS` counts the devices that each block puts into a loop run, from a
loop bench's cells file (here the dc run at tt of the CI run of 3655e5e):

| Instance | Cell | Transistors | Resistors | Capacitors |
|---|---|---|---|---|
| xbias | bias | 11 | 14 | 4 |
| xiref | iref | 31 | 17 | 1 |
| xboost | dac_boost | 25 | 0 | 0 |
| xint1 | int1 | 27 | 46 | 10 |
| xint2 | int2 | 30 | 38 | 10 |
| xsum | summer | 0 | 8 | 0 |
| xdac | main_dac | 185 | 14 | 118 |
| xeld | eld_dac | 127 | 9 | 2 |
| xclk | clkgen | 50 | 2 | 4 |
| xq | quantizer | 209 | 45 | 10 |
| xrt | retime | 168 | 0 | 35 |
| - | top-level wiring | 0 | 0 | 8 |
| all | dsm | 863 | 193 | 202 |

The two DACs' switches and drivers hold 240 of the 863 transistors (dac_switch 113, eld_dac 127),
the comparators 203 with their preamplifiers, and the retime 168. Of the extracted unit array's
72 transistors, 40 are dummies with every terminal on VSS, which the simulator evaluates like any
other.

## How it was designed

The loop coefficients come first. `ctdsm/` holds the continuous-time loop in state-space form
and its exact sampled-data NTF, with an NRZ DAC that switches tau after the sampling edge, a
parasitic pole on each integrator, the resonator g, the direct path d and the input
feed-forward b = 1 + d. From the NTF it estimates the in-band noise, the maximum stable
amplitude and the peak SNR (De Vuyst, Rombouts and Gielen, "A Rigorous Approach to the Robust
Design of Continuous-Time Sigma-Delta Modulators", section III-C). The S-figure is the
distance along the worst corner diagonal of the normalised variation cube (RC product within
±20 %, excess delay Ts/10 within ±50 %, integrator pole at 60 MHz within ±20 %) at which the
loop first breaks one of its requirements: stable NTF poles, the guaranteed peak SNR, an MSA
of at least 1/sqrt(2) and |NTF(1)| <= 0.02. A differential-evolution search with a fixed seed
picks the set with the highest guaranteed SNR whose S is at least 1.25. The chosen set is

| c1 | c2 | g | d | b | S | guaranteed SNR | nominal SNR | MSA | NTF(1) |
|---|---|---|---|---|---|---|---|---|---|
| 0.8622 | 0.9858 | 0.02028 | 0.4050 | 1.4050 | 1.251 | 62.25 dB | 65.84 dB | 0.816 | 0.0197 |

(model, `design/coefficients.toml`). The search is close to the second-order example of the
reference paper, section V-A, and the tests reproduce its third-order example of section
III-D.

`make sizes` turns the coefficients into the circuit: R1 = 20 kOhm of res_high_po, the DAC
unit I_u = VREF/(3.5 R1) = 7.14 uA, integrator outputs scaled to 1.75 and 2 V per unit of
state, C1 = 1.657 pF, C2 = 0.555 pF, R_g = 1.97 MOhm, and a passive summing node of 2.43 kOhm
at alpha = 0.2 V per unit with ELD units of 2/3 I_u. Every schematic cites these values.

The circuit is two active-RC integrators on Miller two-stage op-amps with resistive CMFB, a
resistor-network summing node, a 3-bit flash of comparators on a res_high_po ladder of equal
steps fed by lvt mirrors, seven flip-flops of our own on a clock delayed by an RC stage, and two
NRZ current-steering DACs of seven thermometer units with PMOS common-mode return sources. Each
comparator is a static preamplifier (about 23 uA a pair into 20 kOhm loads) in front of a
StrongARM, so no clocked gate sits on the summing node or on a ladder tap. The flip-flop
(`xschem/dff.sch`) is a static master-slave pair of clocked-inverter latches with a 5 fF MIM
capacitor on each storage node, which lets the solver run at a looser charge tolerance than the
kit's flip-flops allowed. The main DAC units are two L = 12 um devices in series for a 0.11 %
unit sigma, drawn as a common-centroid array with a ring of dummies (`layout/dac_array.tcl`,
doc/dac_array.png) and simulated from its extracted layout in every loop run. A fast-charge
cell (`dac_boost`) brings the DAC's bias nodes up while RST is high, so the modulator is ready
2 us after power-up. The op-amps hold their outputs' common mode at CMREF, a divider of their own
in the bias cell that only their sense pairs' gates load, rather than at the VCM pin, which the
summing node's resistors load. With the outputs at ground the reference side of each sense pair
is then off and the whole CMFB current pulls the outputs up, so the loop has no second state
with its integrators dead (doc/failures.rst).

The error model (`ctdsm/model.py`) judges what a transistor run of CI's length can't: the
peak SNDR over the declared box with 8192-cycle tones, and the S-figure at the measured GBW. At
each corner and mismatch sample it first runs its own short decks (R and C, op-amp GBW, loop
crossover, DC gain and output range, excess loop delay, the seven DAC unit currents, the seven
quantizer thresholds, the first integrator's in-band noise from .noise, and the summing node's
gain from the input and both integrators with each ELD unit's step), then the loop with every
one of those errors. The node's a1, a2, b and d, its volts a unit and the ELD units' mismatch
all come from the summing-node deck. The tone bench runs the transistor loop and the model on
the same -6 dBFS tone from the same instant and compares their quantizer-input rms. It also
replays the transistors' own codes and input through the model's loop filter, restarted from the
transistors' state every 32 cycles, and compares the two y cycle by cycle (`replay_error_db`).

Building the model found two faults of the circuit and one of the readout. The comparators read
the outer ladder taps 10 to 20 % wide, because the StrongARMs' input gates drew the summing
node's common mode down during each decision; the preamplifiers cut that path. The retime's
kit flip-flops held about 1 fC, which forced a solver setting that doubled the cost of a loop
cycle. And the tone comparison read the node inside the comparators' kickback, 0.12 ns into
CLKB's edge, which made the model look 1.13 dB off; the node is now read 0.5 ns ahead of the
edge (doc/failures.rst).

The sign-off corners pair res_high_po high with -40 C and low with 85 C, but its resistance
rises with temperature, so the RC product's extremes lie elsewhere: +31 % at ss, 1.62 V, 85 C
with resistors and capacitors high, and -26 % at ff, 1.98 V, -40 C with them low, against +23 %
and -22 % at slow and fast (rc deck, schematic). `make crossings` runs the error model at both
(doc/crossings.rst, section RC extremes, circuit of b80d0eb). The worst peak SNDR of that
run without mismatch and five samples is 59.16 dB at the high extreme and 61.07 dB at the low
one, S is 1.10 and 1.01,
and the MSA at the low extreme is 0.713, just over 1/sqrt(2). Each integrator's swing at that
MSA is at most 52 % of its op-amp's output range at its load (the second integrator at the low
extreme, 0.75 V against 1.44 V). A coefficient search over a box of RC within
32 % finds c1 = 0.682, c2 = 0.799, g = 0.0204 and d = 0.411 with S = 1.251 and a guaranteed
55.00 dB, 7.25 dB under today's set, and is recorded but not adopted. These are model figures.
The two extremes are now sign-off corners (slow_hot and fast_cold) of the peak SNDR and
S-figure rows and of every row that names no corner; in the CI run of 3655e5e the model reads
57.48 and 59.14 dB at worst over five samples, and S 1.107 and 1.010.

A small logic block (`rtl/dsm_digital.sv`) counts the ones of T into CODE[2:0] and flags an
end code held for three cycles or more (OVL). Its testbench plays code records of the loop
model, and the stock OpenROAD flow routes it on sky130hd with slack at both Liberty corners.

The offset bench reads the input-referred offset of the closed loop at zero input from a short
window. The window's mean code is corrected for the first integrator's change of state, for the
resonator's share (g times the mean of x2, which can hold an offset while the code idles in a
two-level pattern) and for the quantizer-side offset, which reaches the output through NTF(1).
The unit tests check the estimate on the model loop with known offsets at the first integrator
and at the quantizer. `make offset-check` does the same on the transistor loop, with sources
planted in copies of the top cell, and writes doc/offset_check.rst.

## Commands

Both commands start from a fresh clone on a machine with the SKY130 kit in `$PDK_ROOT`,
ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD-flow-scripts in `$FLOW_HOME` and the
`signoff` tool.

```
make run     # the modulator at typical with a -6 dBFS tone; writes doc/tone_tt.png
make test    # unit tests, signoff run on every configuration, then the open items
```

`signoff` is the project's sign-off tool and is required. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make test` prints at the end.

Other targets, none of which CI runs:

| Target | What it does |
|---|---|
| `make coefficients` | Repeats the coefficient search (a few minutes) |
| `make sizes` | Prints the circuit values derived from the coefficient file |
| `make convergence` | The solver-setting study of the loop benches, doc/convergence.rst (about 40 minutes on three cores) |
| `make crossings` | Each block's shortest benches at the crossings of the ranges, the error model at the two RC extremes, and a coefficient search over the box that holds them, doc/crossings.rst |
| `make recovery` | The start from supply ramps of 3 us to 1 ms and the recovery from overloads of 1.5 of full scale, at the sign-off corners and beyond them, doc/recovery.rst |
| `make offset-check` | Known offsets planted in the transistor loop and read back, doc/offset_check.rst |
| `make layout`, `make picture` | The main DAC array's GDS in build/layout, and doc/dac_array.png |
| `make model`, `make curves` | The error model at tt with its block decks, then doc/sndr_tt.png and doc/ntf_box.png from that run |
| `make logic`, `make flow` | The output logic's testbench and reset test in Icarus; the logic through the stock OpenROAD flow |
| `make records` | Rewrites the model's code records in tests/cases that the logic testbench plays |

## How the design is organised

| Folder | Content |
|---|---|
| `ctdsm/` | Loop model, S-figure search, sizing, the error model and its block-deck runner, and the readout of transistor runs (Python, numpy and scipy) |
| `rtl/`, `tb/` | The output logic (SystemVerilog) and its testbench and reset test |
| `flow/` | The output logic's OpenROAD flow configuration, constraints and script |
| `design/coefficients.toml` | The chosen loop coefficients, written by `make coefficients` |
| `xschem/` | Leaf cells as xschem schematics |
| `spice/` | Hand-written SPICE levels above the leaf cells, up to the top cell `dsm` |
| `benches/` | ngspice testbenches |
| `layout/` | The Magic script that draws the main DAC array, and its picture script |
| `signoff/` | Sign-off configurations (the modulator, and the drawn array), the locked limits and the open items |
| `tests/` | Unit tests; `tests/cases` holds the project's own inputs, `tests/faults` the planted faults |
| `doc/` | Datasheet, design review, design failures, and the generated convergence and crossings records |
