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

RESULTS_TABLE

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
