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
CI run (`.ci/run`) of a clean clone of commit 85f725f on 2026-12-21, at tt (1.8 V, 27 C), slow
(ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low). Only
`SIGNOFF PASS` is signed off, and that run ended in `SIGNOFF PASS` for both configurations with
`signoff/pending` empty.

| Row | Limit | tt | slow | fast | State |
|---|---|---|---|---|---|
| Peak SNDR, worst of five samples (no mismatch), model | >= 57 dB | 59.9 (63.8) | 58.7 (63.5) | 58.9 (63.2) | met |
| S-figure at the measured GBW and delay, model | >= 1 | 1.131 | 1.102 | 1.026 | met |
| Model against transistors, quantizer-input rms of the -6 dBFS tone | ±1.5 dB | -1.13 | | | met |
| DC code error at -0.5, 0, +0.5 of full scale | ±1 % FS | 0.43, 0.00, -0.43 | 0.43, 0.00, -0.29 | 0.57, 0.00, -0.57 | met |
| Decision errors in the dc runs | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | met |
| Longest end-code run, -6 dBFS tone | <= 2 cycles | 0 (no decision error) | | | met |
| Input offset, 30 samples, mean ± 3 sigma | ±5 mV | -0.29 ± 4.41 mV (no decision error) | | | met |
| Power | <= 5 mW | 1.70 mW | 1.15 mW | 2.47 mW | met |
| First op-amp GBW / PM at its load | >= 60 MHz / 60 deg | 105.6 / 65.1 | 86.6 / 71.3 | 129.0 / 58.1 | met at slow |
| DAC unit sigma, 30 samples, extracted array | <= 0.25 % | 0.130 % | 0.157 % | 0.114 % | met |
| Output logic: testbench mismatches / unknown outputs after reset | 0 / 0 | 0 / 0 | | | met |
| Output logic, routed: setup / hold slack (ns) and violations | >= 0, 0 | slow Liberty 35.37 / 0.89, fast Liberty 39.34 / 0.28, 0 violations | | | met |
| Ready after power-up (own row) | <= 2 us | 1.13 | 1.65 | 0.95 | met |
| Excess loop delay (own row) | 2.5 to 7.5 ns | 4.09 | 6.86 | 2.98 | met |
| Summing node time constant (own row) | <= 1 ns | 0.86 | 0.96 | 0.75 | met |
| VCM against VDD/2 in the running loop (own row) | ±10 mV | -2.4 | 0.6 | -5.5 | met |
| Ladder cascode margin / centre (own rows) | >= 100 mV / ±3 mV | 600 / -0.13 | 345 / -0.22 | 744 / -0.03 | met |
| Comparator offset sigma at the node, 30 samples (own row) | <= 5.71 mV | 3.69 mV | | | met |
| First op-amp offset sigma, 30 samples (own row) | <= 0.8 mV | 0.77 mV | | | met |

Every other row of `signoff/dsm.toml` (stability of each loop, start-up, tail margins, node
common mode, the DAC unit drain during updates) is met at all three corners, and each of the
four planted faults is caught (`int2_sink_undersized` by a tail margin, `delay_cap_oversized`
by the S-figure, `code_by_priority_encoder` by the logic testbench, and `sref_line_on_unit7` in
the drawn array's configuration); the datasheet lists them. The stretch rows (peak SNDR of
60 dB, S of 1.2) are printed and missed.

![SNDR against amplitude, model at tt](doc/sndr_tt.png)

![Output code and spectrum at tt](doc/tone_tt.png)

## Simulation cost

A loop run is a numerical experiment. The kit's flip-flops hold less charge than ngspice's
default chgtol of 1e-14 C, so with the default step control the solver stepped over the delayed
clock's edges and stored codes that no comparator had decided. Every loop bench includes
`benches/solver.spice` (gear, chgtol = 1e-16), the only setting that agreed (within 0.2 % of
full scale, no decision error) with a reference of reltol 1e-4, chgtol 1e-17 and a 0.1 ns step limit in the convergence
study (`make convergence`, doc/convergence.rst). The readout counts a cycle as a decision error
where a retimed bit moves anywhere but just after the delayed clock's edge, or where the code
differs from the level that the summing node selected; own rows hold that count at zero in
every loop run. The price is about 5.4 CPU seconds a clocked cycle with eight runs in parallel:
profile runs of the dc deck with a 20-cycle window (the 1.75 us start-up and 32 clocked
cycles), at the three corners and three inputs, took 158 to 240 CPU seconds and 13,700 to
16,100 time points each, and the start-up alone took 24 CPU seconds (1,933 time points). So the
loop benches run no more cycles than their rows need:

| Bench | Runs | Clocked cycles a run | Minutes a run in CI |
|---|---|---|---|
| dc | 9 (three inputs at three corners) | 207 | 45 to 52 |
| offset | 30 mismatch samples at tt | 21 | 7 to 9 |
| tone (and its model) | 1 at tt | 135 | 38 |
| power | 3 | 25 | 7 to 9 |
| model | 3 corners, and 5 mismatch samples at each | none: block decks, then 8192-cycle model runs | 4 to 6 |

Minutes are wall time of each run in the CI run of 85f725f, with 12 simulations at a time on
this 8-core machine while other simulations of about 40 CPU minutes ran beside it. signoff
starts the benches in the order of the rows that name them, and the model's rows come first, so
the dc runs started 30 minutes in and the whole `.ci/run` took 5,189 s (86 minutes; the spec
check 4,908 s, the faults 160 s). That is over CI's limit of 60 minutes. `make signoff` now
runs 20 simulations at a time, so that the dc runs start behind the model and offset runs
instead of after them; a loop run holds about 0.6 GB, so twenty stay within the machine's
memory. The earlier circuit, before the model and the logic, took 46 to 48 minutes on an
otherwise idle machine. The run of e0b27f3, with nothing else on the machine and the unit tests
beside the sign-off under a parallel make, started its dc runs 22 minutes in and took 4,100 s
(68 minutes), also over the limit. In it the flow failed, because the parallel make's flags
reached the stock flow's own make; the flow script now clears them, and the unit tests run
before the sign-off again.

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
resistor-network summing node, a 3-bit flash of preamplified StrongARM comparators on a res_high_po
ladder fed by lvt mirrors, seven kit flip-flops on a clock delayed by an RC stage, and two NRZ
current-steering DACs of seven thermometer units with PMOS common-mode return sources. The main
DAC units are two L = 12 um devices in series for a 0.11 % unit sigma, drawn as a
common-centroid array with a ring of dummies (`layout/dac_array.tcl`, doc/dac_array.png) and
simulated from its extracted layout in every loop run. A fast-charge cell (`dac_boost`) brings
the DAC's bias nodes up while RST is high, so the modulator is ready 2 us after power-up.

The error model (`ctdsm/model.py`) judges what a transistor run of CI's length can't: the
peak SNDR over the declared box with 8192-cycle tones, and the S-figure at the measured GBW. At
each corner and mismatch sample it first runs its own short decks (R and C, op-amp GBW, loop
crossover and DC gain, excess loop delay, the seven DAC unit currents, the seven quantizer
thresholds, and the first integrator's in-band noise from .noise), then the loop with every
one of those errors. The tone bench runs the transistor loop and the model on the same -6 dBFS
tone from the same instant, and compares their quantizer-input rms. Building the model found
that the comparators read the outer ladder taps 10 to 20 % wide, which cost the peak SNDR 3 to
6 dB. The cause was the StrongARMs' kickback into the summing node's common mode, so each
comparator now has a static preamplifier in front of its StrongARM and the ladder has equal
steps (doc/failures.rst).

A small logic block (`rtl/dsm_digital.sv`) counts the ones of T into CODE[2:0] and flags an
end code held for three cycles or more (OVL). Its testbench plays code records of the loop
model, and the stock OpenROAD flow routes it on sky130hd with slack at both Liberty corners.

The offset bench reads the input-referred offset of the closed loop at zero input from a short
window. The window's mean code is corrected for the first integrator's change of state, for the
resonator's share (g times the mean of x2, which can hold an offset while the code idles in a
two-level pattern) and for the quantizer-side offset, which reaches the output through NTF(1).
The unit tests check the estimate on the model loop with known offsets at the first integrator
and at the quantizer. `make offset-check` does the same on the transistor loop, with sources
planted in copies of the top cell, and writes doc/offset_check.rst; it has not been run yet.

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
| `make convergence` | The solver-setting study of the loop benches, doc/convergence.rst (about an hour on 8 cores) |
| `make crossings` | Each block's shortest benches at the crossings of the ranges, doc/crossings.rst |
| `make offset-check` | Known offsets planted in the transistor loop and read back, doc/offset_check.rst (not run yet) |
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
