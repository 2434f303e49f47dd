# Tupref

Tupref is a trimmed, low-noise 1.2 V reference hard macro for the ADC and comparators of a SKY130
microcontroller. A Kuijk bandgap core with a 6-bit trim sets VREF, a two-stage Miller amplifier
closes its loop, and a 1 MΩ res_high_po resistor feeds a resistor-enhanced current-mode capacitor
multiplier, which turns 50 pF of MIM into a filter pole near 12 Hz with no external part. The
filtered node is the output pin VOUT. A trim-mode pin shorts the filter so that a tester sees the
core directly during the production trim.

```
 TRIM[5:0] ──► core: Q1 │ 8×Q, R1a R1b R2, trim string R0 ◄──── VREF ─────┐
                  va, vb ───────────────────────────────► amplifier ──────┘
 start-up ──► kicks the amplifier's bias, tilts va until the core conducts │
 bias ◄── reference currents from VREF ──► amplifier, P1, P2, cascodes     │
                                                                           │
 VREF ──[ divider ]── 1.200 V ──[ R 1 MΩ ]──┬── VOUT (≤ 2 pF)              │
                      TRIM_MODE ─[TG]───────┤
                                            └── multiplier: Cs from VOUT to G2, Rm from G2 to G1,
                                                M1 cascoded diode fed by P1, M2 cascoded at VOUT
                                                fed by P2, TRIM_MODE shorts Rm and the bias filters
 power-up hold ──► closes the same bypass for 2 to 4 ms after the supply comes up
```

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| VOUT | output | filtered 1.200 V, high-impedance loads of at most 2 pF |
| TRIM[5:0] | input | trim code, 32 is the mid code, code up moves VOUT up |
| TRIM_MODE | input | high shorts the filter resistor, Rm and the bias-line filters for the production trim |

The bandgap core, its trim string and the error amplifier are one drawn cell, tupref_core
(layout/tupref_core.tcl, about 220 by 260 µm, 56,689 µm²). The other blocks are schematics.

![Drawn core](doc/tupref_core.png)


## Results

The rows below come from the CI run of commit bcddf72 (`.ci/run` in a fresh clone with an empty HOME, 36 minutes on 8 cores, with a long run sharing the machine for its first half). The core is simulated as its extracted layout (capacitance only)
in every row; the start-up, bias, filter and hold are schematics with estimated wire loads.
Verdicts: `signoff/tupref.toml` SIGNOFF OPEN (only the model and sequencer rows open),
`signoff/tupref_core.toml` SIGNOFF PASS, `signoff/crossings.toml` SIGNOFF PASS.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| VOUT, mid code, after power-up (function_typ, function) | 1.176 to 1.224 V at tt, 1.14 to 1.26 V | 1.2005 V | 1.1962 V | 1.2008 V |
| Supply current (idd) | at most 20 µA at tt | 9.86 µA | | |
| Core settling after the supply crosses 1.62 V, 1 µs / 1 ms ramp (settle) | at most 200 µs | 48.3 / 0 µs | 45.6 / 0 µs | 44.2 / 0 µs |
| Core settling, 30 mismatch samples, 1 µs ramp (settle_mismatch) | at most 200 µs | | 58.8 µs worst | |
| VOUT within 1 mV after power-up in normal mode, 1 µs / 1 ms ramp (ready) | at most 10 ms | 0.45 / 0.24 ms | 0.58 / 0.42 ms | 0.37 / 0.15 ms |
| Phase margin, normal / trim mode (pm) | at least 45° | 83.3° / 80.4° | 84.6° / 82.5° | 81.1° / 77.4° |
| Gain margin, normal / trim mode (gain_margin) | at least 10 dB | 16.1 / 17.9 dB | 18.1 / 19.6 dB | 13.6 / 15.9 dB |
| Error after the production trim, 30 seeds (trimmed) | at most 3 mV | 1.09 mV worst | | |
| Trim search converges, 30 seeds (converged) | every seed | 30 of 30 | | |
| Untrimmed error at mid code, 3σ about the mean (untrimmed) | printed | −17.6 to +16.8 mV | | |
| Largest step between adjacent codes (lsb) | at most 4 mV | 2.31 mV | 1.76 mV | 2.93 mV |
| Box-method drift, trimmed at 27 C (drift, trim_temperature) | at most 60 ppm/C, stretch 30 | 26.6 ppm/C | 22.3 ppm/C | 30.4 ppm/C |
| Output noise, 10 Hz to 100 kHz (noise) | at most 60 µV, stretch 30 at tt | 29.4 µV | 23.3 µV | 37.2 µV |
| Filter −3 dB frequency (f3db) | at most 25 Hz | 10.5 Hz | 6.0 Hz | 19.6 Hz |
| PSRR at 1 kHz at VOUT (psrr) | at least 60 dB | 89.1 dB | 84.0 dB | 82.8 dB |
| Model against transistors (model) | at most 1 mV | not built | | |
| Sequencer bench, reset test, slack and routing (seq_*) | see the limits | not built | | |

The drawn core on its own (`signoff/tupref_core.toml`, same run) passes DRC in the kit's KLayout
deck and in Magic, matches its schematic in Netgen, and gives a largest step of 2.31, 1.76 and 2.93 mV at tt, slow
and fast on the extracted netlist. Its planted fault (an emitter contact left out of the PNP array)
is caught by LVS, and the macro's (the Rm switch driven by the inverted trim signal) by the f3db
row.

The drift stretch goal is missed at the fast corner by 0.4 ppm/C. The behavioural model, the trim
sequencer with its OpenROAD flow and the planted faults in the model and the logic are not built
yet; they stand in signoff/pending.

### Longer runs

These run outside CI, on the extracted core as CI's rows do, and their records are in doc/runs/.

| Run | Command | Result |
|---|---|---|
| Production trim, 200 seeds at tt | `make trim-seeds` | 200 of 200 converge and none misses: worst 1.13 mV after trim, σ(δ) 0.561 mV (mean +0.006 mV, −1.31 to +1.44 mV), untrimmed σ 5.83 mV about a mean of +0.37 mV (doc/runs/trim-seeds.txt) |
| Trimmed drift, 30 seeds at tt, slow and fast | `make drift-seeds` | not rerun on this design (about 8 minutes a seed on the extracted core); doc/runs/drift-seeds.txt is the first design's record, 24.7 to 49.4 ppm/C at tt |
| Short benches at ten crossings of process, supply, temperature and passives | `make crossings` | codes, psrr, filter and noise at all ten crossings, and drift at sf and fs, by the target; stability in both modes and settle with the 1 µs ramp at all ten, as separate commands. Every figure within the specification's limits (PSRR at least 70.5 dB, largest step at most 2.94 mV, −3 dB at most 19.6 Hz, noise at most 37.3 µV, settling at most 70.3 µs, phase margin at least 77.1°, gain margin at least 13.5 dB; doc/runs/crossings.txt) |

signoff/crossings.toml keeps as CI rows the crossings where a block failed in the first design:
PSRR at three low-supply crossings, drift at sf and fs, and gain margin at five crossings.

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | device lists of the leaf cells (`*.net`) and the hand-written macro `tupref.sp` |
| xschem/ | schematics and symbols, generated from design/ by tools/net2sch.py |
| layout/ | the Magic script that draws tupref_core |
| tools/ | schematic generator, Rm simulation netlist writer, measurement code, seed summaries, layout plot |
| benches/ | ngspice decks of every bench and the production trim |
| signoff/ | sign-off configurations, the locked limits and the list of open items |
| tests/ | measurement, seed-summary and Rm tests with their cases, and the planted faults |
| doc/ | design notes, the design review (design_review.rst), recorded long runs, the layout plot |

## Setting up and running

A fresh machine needs ngspice 45, xschem, Magic, Netgen, KLayout, Python 3, make, the sky130A kit
under `$PDK_ROOT` and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on the list in
signoff/pending.

The whole chain at typical, from power-up, printing VOUT and the supply current:

    make chain

The tests: the measurement, seed-summary and Rm tests, then `signoff run` on each configuration
in signoff/ (about 35 minutes on 8 cores):

    make check

`make layout` draws the core into build/layout/tupref_core.gds, and `make layout-plot` redraws
doc/tupref_core.png from it. `make trim-seeds`, `make drift-seeds` and `make crossings` are the
longer runs above.
