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

All transistor figures are from the schematic (no layout is drawn yet), in the run of
`signoff run signoff/dsm.toml` that `make test` makes, at tt (1.8 V, 27 C), slow (ss, 1.62 V,
-40 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low). Model figures are from
`make coefficients`. Only `SIGNOFF PASS` is signed off, and this run ends in `SIGNOFF OPEN`:
the rows marked open stand in `signoff/pending` with their reasons.

| Row | Limit | tt | slow | fast | Source | State |
|---|---|---|---|---|---|---|
| S-figure of the chosen set | >= 1 | 1.251 | | | model, design pole at 60 MHz | not yet on the measured GBW (open) |
| Peak SNDR | >= 57 dB | | | | model | model bench not built (open) |
| DC code error, inputs -0.5, 0, +0.5 | ±1 % FS | 0.00, 5.14, 0.14 | 15.0, 9.43, 4.00 | 0.86, 0.00, -0.43 | schematic | missed at tt and slow (open) |
| Longest end-code run, -6 dBFS tone | <= 2 cycles | 4 | | | schematic | missed (open) |
| Power | <= 5 mW | 1.70 mW | 1.14 mW | 2.47 mW | schematic | met |
| First op-amp GBW / PM at its load | >= 60 MHz / 60 deg | 105.6 / 65.1 | 86.7 / 71.3 | 129.0 / 58.1 | schematic | met at slow |
| Input offset, 30 samples | ±5 mV at 3 sigma | 71.3 mV | | | schematic | missed (open) |
| DAC unit sigma, 30 samples | <= 0.25 % | 0.106 % | 0.124 % | 0.113 % | schematic | met; extracted array not drawn |
| Excess loop delay | 2.5 to 7.5 ns | 4.06 | 6.94 | 2.97 | schematic | met |
| Bias start-up | <= 10 us | 0.61 | 0.72 | 0.54 | schematic | met |
| Summing node time constant | <= 1 ns | 0.64 | 0.63 | 0.55 | schematic | met |
| Summing node common mode vs VCM | ±20 mV | -0.73 | -0.07 | -1.51 | schematic | met |

The end-code, DC and offset misses come with isolated all-ones codes in the loop runs, which
a run with a tighter charge tolerance in ngspice did not show in the same window; the
datasheet and the design failures document say what was run and what was not.

![Output code and spectrum at tt](doc/tone_tt.png)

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
resistor-network summing node, a 3-bit flash of StrongARM comparators on a res_high_po
ladder, seven kit flip-flops on a clock delayed by an RC stage, and two NRZ current-steering
DACs of seven thermometer units with PMOS common-mode return sources. The main DAC units are
two L = 12 um devices in series for a 0.11 % unit sigma.

## Commands

Both commands start from a fresh clone on a machine with the SKY130 kit in `$PDK_ROOT`,
ngspice, xschem and the `signoff` tool.

```
make run     # the modulator at typical with a -6 dBFS tone; writes doc/tone_tt.png
make test    # unit tests, signoff run on every configuration, then the open items
```

`signoff` is the project's sign-off tool and is required. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make test` prints at the end.

`make coefficients` repeats the coefficient search (a few minutes) and `make sizes` prints
the circuit values derived from the coefficient file.

## How the design is organised

| Folder | Content |
|---|---|
| `ctdsm/` | Loop model, S-figure search, sizing, and the readout of transistor runs (Python, numpy and scipy) |
| `design/coefficients.toml` | The chosen loop coefficients, written by `make coefficients` |
| `xschem/` | Leaf cells as xschem schematics |
| `spice/` | Hand-written SPICE levels above the leaf cells, up to the top cell `dsm` |
| `benches/` | ngspice testbenches |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `tests/` | Unit tests; `tests/cases` holds the project's own inputs, `tests/faults` the planted faults |
| `doc/` | Design review, design failures and the datasheet |
